import numpy as np
import pytest

from meas import tuning
from meas.wave import WaveError

VTUNE = np.round(np.arange(0.4, 1.41, 0.1), 2)


def line(centre, gain_below, gain_above=None, vmid=0.9):
    gain_above = gain_below if gain_above is None else gain_above
    offset = VTUNE - vmid
    return VTUNE.copy(), centre + np.where(offset < 0, gain_below, gain_above) * offset


def bank(step=20e6, gain=100e6, top=2.7e9, count=16):
    return {band: line(top - band * step, gain) for band in range(count)}


# STEP FREQUENCIES
def test_two_frequency_steps_are_found():
    time = np.arange(0, 20e-9, 2e-12)
    rate = np.where(time < 10e-9, 2.5e9, 2.6e9)
    phase = 2 * np.pi * np.cumsum(rate) * 2e-12
    found = tuning.step_frequencies(time, 0.8 * np.sin(phase), [(1e-9, 9e-9), (11e-9, 19e-9)])
    assert found == pytest.approx([2.5e9, 2.6e9], rel=2e-4)


def test_a_stopped_oscillator_fails():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(WaveError):
        tuning.step_frequencies(time, 0.01 * np.sin(2 * np.pi * 2.5e9 * time), [(1e-9, 9e-9)])


# LOAD ADMITTANCE
def test_admittance_of_a_capacitor_and_a_resistor():
    time = np.arange(0, 5e-9, 2e-12)
    rate = 2.5e9
    volts = 1.3 + 0.5 * np.sin(2 * np.pi * rate * time)
    current = 40e-15 * 0.5 * 2 * np.pi * rate * np.cos(2 * np.pi * rate * time) + (volts - 1.3) / 5e3
    found = tuning.admittance(time, volts, current, rate, 1e-9, 8)
    assert found.imag / (2 * np.pi * rate) == pytest.approx(40e-15, rel=1e-3)
    assert found.real == pytest.approx(1 / 5e3, rel=1e-3)


def test_a_current_drawn_from_the_node_reads_as_negative():
    time = np.arange(0, 5e-9, 2e-12)
    volts = 0.5 * np.sin(2 * np.pi * 2e9 * time)
    found = tuning.admittance(time, volts, -volts / 1e3, 2e9, 0.5e-9, 6)
    assert found.real == pytest.approx(-1e-3, rel=1e-3)


def test_a_short_or_flat_record_fails():
    time = np.arange(0, 2e-9, 2e-12)
    volts = 0.5 * np.sin(2 * np.pi * 2e9 * time)
    with pytest.raises(WaveError):
        tuning.admittance(time, volts, volts, 2e9, 0.5e-9, 8)
    with pytest.raises(WaveError):
        tuning.admittance(time, np.zeros_like(time), volts, 2e9, 0.5e-9, 2)


# ONE CURVE
def test_reach_of_an_asymmetric_curve():
    below, above = tuning.reach(*line(2.5e9, 150e6, 60e6), 0.9)
    assert below == pytest.approx(75e6)
    assert above == pytest.approx(30e6)


def test_reach_about_an_off_grid_vmid():
    below, above = tuning.reach(*line(2.5e9, 100e6), 0.85)
    assert below == pytest.approx(45e6)
    assert above == pytest.approx(55e6)


def test_gain_and_its_sign():
    vtune, freq = line(2.5e9, 100e6)
    assert tuning.kvco(vtune, freq) == pytest.approx(np.full(10, 100e6))
    assert tuning.kvco(vtune, 5e9 - freq) == pytest.approx(np.full(10, -100e6))
    assert tuning.gain_at(*line(2.5e9, 150e6, 60e6), 0.9) == pytest.approx(105e6)


def test_garbled_curves_fail():
    vtune, freq = line(2.5e9, 100e6)
    with pytest.raises(WaveError):
        tuning.reach(vtune[::-1], freq[::-1], 0.9)
    with pytest.raises(WaveError):
        tuning.reach(vtune, np.where(vtune > 1, np.nan, freq), 0.9)
    with pytest.raises(WaveError):
        tuning.reach(vtune[2:], freq[2:], 0.9)
    with pytest.raises(WaveError):
        tuning.reach(vtune, freq[:-1], 0.9)
    with pytest.raises(WaveError):
        tuning.frequency_at(vtune, freq, 1.6)


# LOCK POINTS
def test_lock_interval_and_gain_of_a_straight_curve():
    vtune, freq = line(2.5e9, 100e6)
    assert tuning.lock_interval(vtune, freq, 0.9) == pytest.approx((0.6, 1.2))
    assert tuning.lock_gain(vtune, freq, 0.9) == pytest.approx((100e6, 100e6))


@pytest.mark.parametrize("below, above, interval", [(150e6, 60e6, (0.7, 1.4)), (60e6, 150e6, (0.4, 1.1))])
def test_lock_gain_of_an_asymmetric_curve_either_way(below, above, interval):
    vtune, freq = line(2.5e9, below, above)
    assert tuning.lock_interval(vtune, freq, 0.9) == pytest.approx(interval)
    assert tuning.lock_gain(vtune, freq, 0.9) == pytest.approx((60e6, 150e6))


def test_lock_interval_about_an_off_grid_vmid():
    vtune, freq = line(2.5e9, 150e6, 60e6)
    assert tuning.lock_interval(vtune, freq, 0.85) == pytest.approx((0.65, 1.275))


def test_lock_gain_leaves_out_the_curve_beyond_the_window():
    vtune, freq = line(2.5e9, 100e6)
    outside = np.clip(vtune - 1.2, 0, None) - np.clip(0.6 - vtune, 0, None)
    steep = freq + 200e6 * outside
    assert tuning.lock_interval(vtune, steep, 0.9) == pytest.approx((0.6, 1.2))
    assert tuning.lock_gain(vtune, steep, 0.9) == pytest.approx((100e6, 100e6))


def test_lock_interval_stops_at_the_pump_range():
    vtune, freq = line(2.5e9, 40e6)
    assert tuning.lock_interval(vtune, freq, 0.9) == pytest.approx((0.4, 1.4))


def test_garbled_lock_inputs_fail():
    vtune, freq = line(2.5e9, 100e6)
    with pytest.raises(WaveError):
        tuning.lock_gain(vtune, freq, 1.5)
    with pytest.raises(WaveError):
        tuning.lock_gain(vtune[::-1], freq[::-1], 0.9)
    with pytest.raises(WaveError):
        tuning.lock_interval(vtune, np.where(vtune > 1, np.inf, freq), 0.9)


# BANDS TOGETHER
def test_bank_figures_of_a_regular_bank():
    figures = tuning.bank_figures(bank(), 0.9)
    assert figures["fmax"] == pytest.approx(2.75e9)
    assert figures["fmin"] == pytest.approx(2.7e9 - 15 * 20e6 - 50e6)
    assert figures["band_step_max"] == pytest.approx(20e6)
    assert figures["overlap_min_pct"] == pytest.approx(400)
    assert figures["reach_below_min"] == pytest.approx(50e6)
    assert figures["kvco_max"] == pytest.approx(100e6)


@pytest.mark.parametrize("weak", [2, 13])
def test_worst_band_is_found_wherever_it_is(weak):
    curves = bank()
    curves[weak] = line(curves[weak][1][5], 150e6, 40e6)
    figures = tuning.bank_figures(curves, 0.9)
    assert figures["reach_above_min"] == pytest.approx(20e6)
    assert figures["reach_below_min"] == pytest.approx(50e6)
    assert figures["kvco_min"] == pytest.approx(40e6)
    assert figures["kvco_max"] == pytest.approx(150e6)
    assert figures["kvco_lock_min"] == pytest.approx(40e6)
    assert figures["kvco_lock_max"] == pytest.approx(150e6)
    assert figures["kvco_vmid_min"] == pytest.approx(95e6)
    assert figures["kvco_vmid_max"] == pytest.approx(100e6)


@pytest.mark.parametrize("wide", [3, 11])
def test_largest_step_and_smallest_overlap(wide):
    curves = bank(gain=30e6)
    for band in range(wide + 1, 16):
        vtune, freq = curves[band]
        curves[band] = (vtune, freq - 5e6)
    figures = tuning.bank_figures(curves, 0.9)
    assert figures["band_step_max"] == pytest.approx(25e6)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (30e6 - 25e6) / 25e6)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    figures = tuning.bank_figures(bank(step=120e6), 0.9)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (100e6 - 120e6) / 120e6)


def test_a_missing_band_fails():
    curves = bank()
    del curves[7]
    with pytest.raises(WaveError):
        tuning.bank_figures(curves, 0.9)


# TEMPERATURE DRIFT
@pytest.mark.parametrize("shift", [10e6, -10e6])
def test_drift_margin_either_way(shift):
    here = bank()
    there = {band: (vtune, freq + shift) for band, (vtune, freq) in here.items()}
    assert tuning.drift_margin(here, there, 0.9) == pytest.approx(10e6)


@pytest.mark.parametrize("moved", [0, 9])
def test_drift_margin_takes_the_worst_band(moved):
    here = bank()
    there = {band: (vtune, freq.copy()) for band, (vtune, freq) in here.items()}
    there[moved] = (there[moved][0], there[moved][1] - 35e6)
    assert tuning.drift_margin(here, there, 0.9) == pytest.approx(-15e6)


def test_drift_margin_needs_the_same_bands():
    here = bank()
    there = bank(count=15)
    with pytest.raises(WaveError):
        tuning.drift_margin(here, there, 0.9)
