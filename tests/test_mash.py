import numpy as np
import pytest

from meas.mash import (codes, fraction_code, latest_change, phase_walk, ratio_of, ratios,
                       sampled_ratios)
from meas.wave import WaveError


# REFERENCE MODULATOR
def test_first_ratios_at_one_half_worked_by_hand():
    # With the first sum seeded at 1 and a fraction of 2^19, all three stages carry on
    # the fourth addition, so y = c1(n-2) + c3(n) = 2 in the fifth cycle.
    assert list(ratios(25, 1 << 19, 5)) == [25, 25, 25, 25, 27]


@pytest.mark.parametrize("n", [25.3, 25.02, 24.8, 25.5, 15.5])
def test_long_run_mean_and_swing(n):
    n_int, n_frac = fraction_code(n)
    sequence = ratios(n_int, n_frac, 1 << 16)
    assert abs(sequence.mean() - (n_int + n_frac / 2 ** 20)) < 1e-4
    assert sequence.min() >= n_int - 3 and sequence.max() <= n_int + 4


@pytest.mark.parametrize("n", [25.3, 24.8])
def test_phase_walk_stays_bounded(n):
    # Second-order shaped phase error stays within a few cycles, a sign slip makes it wander
    n_int, n_frac = fraction_code(n)
    walk = phase_walk(ratios(n_int, n_frac, 1 << 16), n_int + n_frac / 2 ** 20)
    assert np.ptp(walk[100:]) < 4.5


@pytest.mark.parametrize("n", [25.3, 24.8, 25.02])
def test_noise_is_shaped_third_order(n):
    # Power below fs/64 as a share of the whole, against |1 - 1/z|^6 integrated the same way.
    # A first- or second-order leak (a sign slip in the cancellation) raises it 100 times or more.
    n_int, n_frac = fraction_code(n)
    sequence = ratios(n_int, n_frac, 1 << 16)[64:].astype(float)
    error = (sequence - sequence.mean()) * np.hanning(sequence.size)
    power = np.abs(np.fft.rfft(error)) ** 2
    frequency = np.fft.rfftfreq(sequence.size)
    low = (frequency > 0) & (frequency < 1 / 64)
    shaped = (2 * np.sin(np.pi * frequency)) ** 6
    expected = shaped[low].sum() / shaped.sum()
    assert 0.5 < (power[low].sum() / power.sum()) / expected < 2


def test_zero_fraction_without_seed_is_integer():
    assert set(ratios(24, 0, 1000, seed=0)) == {24}


def test_bad_inputs_fail():
    with pytest.raises(WaveError):
        ratios(25, 1 << 20, 10)
    with pytest.raises(WaveError):
        ratios(5, 0, 10)
    with pytest.raises(WaveError):
        ratios(25, 0, 0)


# DIVIDER CODE
def test_codes_and_ratios_agree():
    ratio = np.arange(8, 32)
    p, pext = codes(ratio)
    assert list(p[[0, 7, 8, 13, 23]]) == [8, 15, 0, 5, 15]
    assert list(pext[[0, 7, 8, 23]]) == [1, 1, 0, 0]
    assert np.array_equal(ratio_of(p, pext), ratio)


def test_code_out_of_range_fails():
    with pytest.raises(WaveError):
        codes([7])
    with pytest.raises(WaveError):
        ratio_of([16], [0])
    with pytest.raises(WaveError):
        ratio_of([3], [2])


def test_fraction_code():
    assert fraction_code(25.3) == (25, 314573)
    assert fraction_code(24.8) == (24, 838861)


def test_phase_walk_known_answer():
    assert list(phase_walk([25, 26, 25, 26], 25.5)) == [-0.5, 0.0, -0.5, 0.0]
    with pytest.raises(WaveError):
        phase_walk([], 25)


# WAVEFORM READING
def code_waves(sequence, period=10e-9, delay=0.5e-9, vdd=1.8, step=10e-12):
    time = np.arange(0, len(sequence) * period, step)
    index = np.clip(np.floor((time - delay) / period).astype(int), 0, len(sequence) - 1)
    p, pext = codes(np.asarray(sequence)[index])
    bits = [vdd * ((p >> shift) & 1) for shift in (3, 2, 1, 0)]
    return time, bits, vdd * pext


def test_sampled_ratios_read_back_a_sequence():
    sequence = [25, 21, 29, 12, 16, 31, 8]
    time, bits, pext = code_waves(sequence)
    instants = 10e-9 * np.arange(len(sequence)) + 5e-9
    assert list(sampled_ratios(time, bits, pext, instants, 1.8)) == sequence


def test_sampled_ratios_reject_a_bit_in_transition():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.interp(time, [0, 10e-9], [0, 1.8])
    low = np.zeros_like(time)
    with pytest.raises(WaveError):
        sampled_ratios(time, [low, low, ramp, low], low, [5e-9], 1.8)


def test_sampled_ratios_missing_or_garbled_input_fails():
    time, bits, pext = code_waves([25, 25])
    with pytest.raises(WaveError):
        sampled_ratios(time, bits[:3], pext, [5e-9], 1.8)
    with pytest.raises(WaveError):
        sampled_ratios(time, bits, pext, [30e-9], 1.8)
    with pytest.raises(WaveError):
        sampled_ratios(time, bits, pext[:-1], [5e-9], 1.8)
    with pytest.raises(WaveError):
        sampled_ratios(time, bits, pext, [], 1.8)


def edge_wave(time, changes, vdd=1.8):
    volts = np.zeros_like(time)
    level = 0.0
    for instant in changes:
        level = vdd - level
        volts = np.where(time >= instant, level, volts)
    return volts


def test_latest_change_picks_the_slowest_bit_in_either_order():
    time = np.arange(0, 40e-9, 1e-12)
    clock = [0.0, 10e-9, 20e-9, 30e-9]
    early = edge_wave(time, [10.4e-9, 20.4e-9])
    late = edge_wave(time, [11.7e-9, 31.2e-9])
    assert latest_change(time, [early, late], 0.9, clock) == pytest.approx(1.7e-9, abs=5e-12)
    assert latest_change(time, [late, early], 0.9, clock) == pytest.approx(1.7e-9, abs=5e-12)


def test_latest_change_without_any_change_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(WaveError):
        latest_change(time, [np.zeros_like(time)], 0.9, [0.0, 10e-9])
    with pytest.raises(WaveError):
        latest_change(time, [edge_wave(time, [3e-9])], 0.9, [])
