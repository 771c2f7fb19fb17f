import math

import numpy as np
import pytest

from meas import mash, noise
from meas.wave import WaveError
from model import loop_eq

CARRIER = 2.53e9
FREF = 100e6
LPF = loop_eq.Filter(9.2e3, 300e-12, 7.6e-12, 7.4e3, 3.1e-12)
LOOP = loop_eq.Loop(70e-6, 174e6, 25.3, LPF)


# JITTER
def test_white_floor_gives_its_closed_form_jitter():
    # -140 dBc/Hz from 10 kHz to 50 MHz: sqrt(2 * 1e-14 * (50e6 - 1e4)) / (2 pi f0)
    freq = noise.grid()
    density = noise.density_of_dbc(np.full(freq.size, -140.0))
    expected = math.sqrt(2e-14 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter(freq, density, CARRIER) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.0628e-12, rel=0.01)


def test_one_over_f_squared_gives_its_closed_form_jitter():
    freq = noise.grid()
    density = 1e-2 / freq ** 2
    expected = math.sqrt(1e-2 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.jitter(freq, density, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_dbc_and_density_are_inverse():
    assert noise.dbc(noise.density_of_dbc(-123.4)) == pytest.approx(-123.4)
    assert noise.density_of_dbc(-100.0) == pytest.approx(2e-10)


def test_jitter_refuses_a_short_or_garbled_spectrum():
    freq = np.geomspace(1e5, 50e6, 50)
    with pytest.raises(WaveError):
        noise.jitter(freq, np.ones(50) * 1e-14, CARRIER)
    with pytest.raises(WaveError):
        noise.jitter(noise.grid(), np.full(400, np.nan), CARRIER)
    with pytest.raises(WaveError):
        noise.jitter(noise.grid()[::-1], np.ones(400), CARRIER)
    with pytest.raises(WaveError):
        noise.jitter(noise.grid(), -np.ones(400), CARRIER)


def test_largest_in_both_orders():
    assert noise.largest({"pump": 0.9, "vco": 0.4}) == ("pump", 0.9)
    assert noise.largest({"vco": 0.4, "pump": 0.9}) == ("pump", 0.9)
    with pytest.raises(WaveError):
        noise.largest({})


def test_combine_is_root_sum_square():
    assert noise.combine([0.3, 0.4]) == pytest.approx(0.5)
    with pytest.raises(WaveError):
        noise.combine([0.3, -0.4])


# TRANSFERS
def test_reference_transfer_is_n_squared_in_band_and_falls_outside():
    assert noise.reference_transfer(LOOP, 1e3) == pytest.approx(25.3 ** 2, rel=1e-3)
    assert noise.reference_transfer(LOOP, 50e6) < 1e-2 * 25.3 ** 2


def test_pump_transfer_refers_the_current_through_icp():
    ratio = noise.pump_transfer(LOOP, 1e3) / noise.reference_transfer(LOOP, 1e3)
    assert ratio == pytest.approx((2 * math.pi / 70e-6) ** 2)


def test_oscillator_transfer_is_a_high_pass():
    assert noise.oscillator_transfer(LOOP, 1e3) < 1e-4
    assert noise.oscillator_transfer(LOOP, 50e6) == pytest.approx(1.0, abs=0.01)


def test_tuning_transfer_is_kvco_over_f_outside_the_loop():
    assert noise.tuning_transfer(LOOP, 40e6) == pytest.approx((174e6 / 40e6) ** 2, rel=0.02)
    assert noise.tuning_transfer(LOOP, 40e6, gain=87e6) == pytest.approx(noise.tuning_transfer(LOOP, 40e6) / 4)


def test_filter_resistors_against_their_dividers():
    # e1 divides between R1 C1 and the rest of the filter, then R3 and C3 divide again, and at low
    # frequency the capacitors alone divide it. e3 sees C3 against R3 and the pump node.
    s = 2j * math.pi * 2e5
    z1 = LPF.r1 + 1 / (s * LPF.c1)
    z3 = LPF.r3 + 1 / (s * LPF.c3)
    rest = 1 / (s * LPF.c2 + 1 / z3)
    to_vtune = (1 / (s * LPF.c3)) / z3
    pump_node = 1 / (s * LPF.c2 + 1 / z1)
    r1, r3 = noise.filter_resistor_voltages(LPF, [2e5])
    assert r1[0] == pytest.approx(abs(rest / (z1 + rest) * to_vtune) ** 2, rel=1e-9)
    assert r3[0] == pytest.approx(abs((1 / (s * LPF.c3)) / (z3 + pump_node)) ** 2, rel=1e-9)
    low = noise.filter_resistor_voltages(LPF, [1e2])
    assert low[0][0] == pytest.approx((LPF.c1 / (LPF.c1 + LPF.c2 + LPF.c3)) ** 2, rel=1e-3)
    assert low[1][0] == pytest.approx(((LPF.c1 + LPF.c2) / (LPF.c1 + LPF.c2 + LPF.c3)) ** 2, rel=1e-3)


def test_thermal_noise_of_a_kilohm():
    assert noise.thermal(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)


# MODULATOR
def test_mash_walk_matches_its_closed_form():
    n_int, n_frac = mash.fraction_code(25.3)
    ratios = mash.ratios(n_int, n_frac, 1 << 17)
    freq, density = noise.modulator_walk_density(ratios, n_int + n_frac / mash.MODULUS, FREF)
    band = (freq > 5e6) & (freq < 40e6)
    ratio = density[band] / noise.mash_density(freq[band], FREF)
    assert np.median(ratio) == pytest.approx(1.0, rel=0.2)


def test_mash_walk_refuses_a_short_sequence():
    with pytest.raises(WaveError):
        noise.modulator_walk_density([25, 26] * 100, 25.5, FREF)


# IMPULSE SENSITIVITY
def synthetic_kicks(sensitivity, charge, count=30, period=0.4e-9, spacing=5e-9):
    """Crossings of an oscillator whose phase steps by sensitivity(phase) * charge at each kick."""
    reference = np.arange(1, 1 + int((count + 1) * spacing / period)) * period
    kicks = 1e-9 + np.arange(count) * spacing + (np.arange(count) / count) * period
    phases = 2 * math.pi * ((kicks / period) % 1)
    steps = sensitivity(phases) * charge
    kicked = reference.copy()
    for time, step in zip(kicks, steps):
        kicked[reference > time] -= step / (2 * math.pi / period)
    return reference, kicked, kicks, phases


def test_known_isf_from_a_synthetic_kick_series():
    def known(phase):
        return 3e11 * np.sin(phase) + 1e11 * np.cos(2 * phase) + 0.4e11

    reference, kicked, kicks, phases = synthetic_kicks(known, 5e-15)
    shifts = noise.kick_shifts(kicked, reference, kicks, 2e-9, 1 / 0.4e-9)
    assert noise.kick_phases(reference, kicks) == pytest.approx(phases, abs=1e-6)
    assert shifts / 5e-15 == pytest.approx(known(phases), rel=1e-6, abs=1e5)
    coefficients = noise.fit_isf(phases, shifts / 5e-15, harmonics=4)
    assert coefficients[0] == pytest.approx(0.4e11, rel=1e-4)
    assert coefficients[2] == pytest.approx(3e11, rel=1e-4)
    assert coefficients[3] == pytest.approx(1e11, rel=1e-4)


def test_kick_shift_sign_follows_a_later_edge():
    reference, kicked, kicks, _ = synthetic_kicks(lambda phase: np.full(phase.shape, 1e11), 5e-15, count=3)
    assert np.all(noise.kick_shifts(kicked, reference, kicks, 2e-9, 1 / 0.4e-9) > 0)
    assert np.all(noise.kick_shifts(reference, kicked, kicks, 2e-9, 1 / 0.4e-9) < 0)


def test_kick_shifts_refuse_unpaired_crossings():
    reference, kicked, kicks, _ = synthetic_kicks(lambda phase: np.sin(phase) * 1e11, 5e-15, count=4)
    with pytest.raises(WaveError):
        noise.kick_shifts(kicked[:-1], reference, kicks, 2e-9, 1 / 0.4e-9)
    with pytest.raises(WaveError):
        noise.kick_shifts(kicked + 0.2e-9, reference, kicks, 2e-9, 1 / 0.4e-9)
    with pytest.raises(WaveError):
        noise.kick_shifts(kicked, reference, kicks[::-1], 2e-9, 1 / 0.4e-9)


def test_white_current_through_a_constant_sensitivity():
    # h = 1e11 rad/C, 1e-22 A^2/Hz: (1e22 * 1e-22) / (2 pi f)^2
    freq = np.array([1e6, 2e6])
    density = noise.cyclostationary_density(freq, np.full(8, 1e11), np.full(8, 1e-22))
    assert density == pytest.approx(1.0 / (2 * math.pi * freq) ** 2)


def test_a_sensitivity_with_no_mean_drops_the_flicker():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    flicker = np.full((16, 1), 1e-20)
    odd = noise.cyclostationary_density([1e5], 1e11 * np.sin(phases), np.zeros(16), flicker)
    even = noise.cyclostationary_density([1e5], np.full(16, 1e11), np.zeros(16), flicker)
    assert odd[0] == pytest.approx(0.0, abs=1e-30)
    assert even[0] == pytest.approx(1e2 / (2 * math.pi * 1e5) ** 2)


# SPURS
def tone_record(amplitude, tone, count=1 << 14, rate=FREF, seed=3):
    rng = np.random.default_rng(seed)
    time = np.arange(count) / rate
    return amplitude * np.sin(2 * math.pi * tone * time + 0.3) + 1e-7 * rng.standard_normal(count)


def test_tone_level_on_a_bin_and_between_bins():
    # 1 mrad peak: 20 log10(5e-4) = -66.02 dBc
    spacing = FREF / (1 << 14)
    on = noise.tone_levels(tone_record(1e-3, 16 * spacing), FREF, [16 * spacing])[0]
    between = noise.tone_levels(tone_record(1e-3, 16.5 * spacing), FREF, [16.5 * spacing])[0]
    assert on == pytest.approx(-66.02, abs=0.05)
    assert between == pytest.approx(-66.02, abs=0.5)
    assert noise.tone_levels(tone_record(2e-3, 16 * spacing), FREF, [16 * spacing])[0] - on == pytest.approx(6.02, abs=0.05)


def test_absent_tone_reads_the_floor():
    spacing = FREF / (1 << 14)
    assert noise.tone_levels(tone_record(0.0, 16 * spacing), FREF, [16 * spacing])[0] < -120


def two_tones(first, third, count=1 << 15, floor=0.0, seed=5):
    spacing = FREF / 1024
    time = np.arange(count) / FREF
    rng = np.random.default_rng(seed)
    return (first * np.sin(2 * math.pi * spacing * time) + third * np.sin(2 * math.pi * 3 * spacing * time)
            + floor * rng.standard_normal(count)), spacing


def test_fractional_spur_picks_the_larger_tone_in_either_order():
    record, spacing = two_tones(1e-3, 3e-3, floor=1e-6)
    assert noise.fractional_spur(record, FREF, spacing) == (pytest.approx(20 * math.log10(1.5e-3), abs=0.05),
                                                            pytest.approx(3 * spacing), True)
    record, spacing = two_tones(3e-3, 1e-3, floor=1e-6)
    assert noise.fractional_spur(record, FREF, spacing) == (pytest.approx(20 * math.log10(1.5e-3), abs=0.05),
                                                            pytest.approx(spacing), True)


def test_a_small_tone_over_white_noise_still_counts():
    # 1 urad against 2 urad a sample of white noise: the tone's bin stands about 30 dB over its neighbours
    record, spacing = two_tones(1e-6, 0.0, floor=2e-6)
    level, where, found = noise.fractional_spur(record, FREF, spacing)
    assert found and where == pytest.approx(spacing)
    assert level == pytest.approx(20 * math.log10(0.5e-6), abs=0.5)


def test_noise_alone_reads_as_no_spur():
    record, spacing = two_tones(0.0, 0.0, floor=1e-3)
    level, _, found = noise.fractional_spur(record, FREF, spacing)
    assert not found
    assert level < -60


def test_spur_refuses_a_short_or_garbled_record():
    with pytest.raises(WaveError):
        noise.fractional_spur(np.zeros(32), FREF, FREF / 1024)
    with pytest.raises(WaveError):
        noise.fractional_spur(np.full(1 << 12, np.nan), FREF, FREF / 64)
    with pytest.raises(WaveError):
        noise.fractional_spur(np.zeros(1 << 10), FREF, FREF / 1024)


# OUTPUT PHASE FROM DIVIDED EDGES
def divided_edges(n, count, wobble=0.0, tone=FREF / 64):
    """Edges of a divider at n on an oscillator whose excess phase carries a tone of wobble rad."""
    ratios = mash.ratios(*mash.fraction_code(n), count)
    cycles = np.concatenate([[0], np.cumsum(ratios)])
    carrier = n * FREF
    times = cycles / carrier
    # invert phase = 2 pi (cycles - carrier t) for the small tone, twice to converge
    for _ in range(3):
        times = (cycles - wobble * np.sin(2 * math.pi * tone * times) / (2 * math.pi)) / carrier
    return times, ratios


def test_output_phase_recovers_a_known_tone():
    times, ratios = divided_edges(25.3, 1 << 13, wobble=2e-3)
    phase = noise.output_phase(times, ratios, 25.3, FREF)
    level = noise.tone_levels(phase, FREF, [FREF / 64])[0]
    assert level == pytest.approx(20 * math.log10(1e-3), abs=0.1)


def test_output_phase_of_a_clean_oscillator_is_flat():
    times, ratios = divided_edges(25.3, 1 << 12)
    assert np.max(np.abs(noise.output_phase(times, ratios, 25.3, FREF))) < 1e-9


def test_output_phase_refuses_ratios_that_do_not_match():
    times, ratios = divided_edges(25.3, 1 << 10)
    wrong = ratios.copy()
    wrong[100] += 1
    with pytest.raises(WaveError):
        noise.output_phase(times, wrong, 25.3, FREF)
    with pytest.raises(WaveError):
        noise.output_phase(times, ratios[:-1], 25.3, FREF)
