import math

import numpy as np
import pytest

from meas.spur import averaged_tone, cycle_average, reference_spur_dbc, ripple_pp, tone_amplitude, zero_crossing
from meas.wave import WaveError

FREF = 100e6


def record(amplitude, drift=0.0, harmonic=0.0, cycles=12):
    time = np.linspace(0, cycles / FREF, cycles * 400 + 1)
    signal = 0.9 + drift * time + amplitude * np.sin(2 * np.pi * FREF * time + 0.7)
    signal += harmonic * np.sin(4 * np.pi * FREF * time)
    return time, signal


def test_tone_of_known_amplitude():
    time, signal = record(2e-3)
    assert tone_amplitude(time, signal, FREF, 5) == pytest.approx(2e-3, rel=1e-3)


def test_drift_and_harmonic_do_not_leak_into_the_tone():
    time, signal = record(1e-3, drift=2e3, harmonic=3e-3)
    assert tone_amplitude(time, signal, FREF, 5) == pytest.approx(1e-3, rel=1e-3)


def test_ripple_removes_the_drift():
    time, signal = record(1e-3, drift=5e3)
    assert ripple_pp(time, signal, 20e-9, FREF) == pytest.approx(2e-3, rel=5e-3)


def test_spur_formula():
    # 60 MHz/V and 1 mV of ripple: 20 log10(6e4 / 2e8)
    assert reference_spur_dbc(60e6, 1e-3, FREF) == pytest.approx(20 * math.log10(3e-4))
    assert reference_spur_dbc(60e6, 2e-3, FREF) - reference_spur_dbc(60e6, 1e-3, FREF) == pytest.approx(6.0206, abs=1e-3)


def test_zero_crossing_in_either_order():
    assert zero_crossing([-100e-12, 100e-12], [-20e-15, 20e-15]) == pytest.approx(0.0, abs=1e-18)
    assert zero_crossing([100e-12, -100e-12], [10e-15, -30e-15]) == pytest.approx(50e-12, rel=1e-9)
    assert zero_crossing([-100e-12, 100e-12], [30e-15, -10e-15]) == pytest.approx(50e-12, rel=1e-9)


def test_no_sign_change_fails():
    with pytest.raises(WaveError):
        zero_crossing([-100e-12, 100e-12], [5e-15, 20e-15])


def test_garbled_inputs_fail():
    time, signal = record(1e-3, cycles=3)
    with pytest.raises(WaveError):
        tone_amplitude(time, signal, FREF, 5)
    with pytest.raises(WaveError):
        tone_amplitude(time, signal[:-1], FREF, 2)
    with pytest.raises(WaveError):
        reference_spur_dbc(-60e6, 1e-3, FREF)
    with pytest.raises(WaveError):
        reference_spur_dbc(60e6, 0.0, FREF)
    with pytest.raises(WaveError):
        ripple_pp(time, signal, 1.0, FREF)


def carrier_record(amplitude, carrier_amplitude, carrier=2.5e9, cycles=10, drift=0.0):
    # simulator-like record: a few points a carrier cycle, not a multiple of the reference cycle
    time = np.linspace(0, cycles / FREF, int(cycles / FREF * carrier * 37) + 1)
    signal = 0.9 + drift * time + amplitude * np.sin(2 * np.pi * FREF * time + 0.3)
    signal += carrier_amplitude * np.sin(2 * np.pi * carrier * time + 1.1)
    edges = (np.arange(1, int(cycles * carrier / FREF)) - 1.1 / (2 * np.pi)) / carrier
    return time, signal, edges[(edges > time[0]) & (edges < time[-1])]


def test_averaged_fit_ignores_a_carrier_component():
    # 20 uV tone under 2 mV of 2.5 GHz feed-through, a hundred times larger
    time, signal, edges = carrier_record(20e-6, 2e-3, drift=3e3)
    assert averaged_tone(time, signal, FREF, 8, edges) == pytest.approx(20e-6, rel=0.02)
    assert averaged_tone(time, signal, FREF, 8, edges) < 25e-6


def test_averaged_fit_sees_a_doubled_tone():
    time, signal, edges = carrier_record(40e-6, 2e-3)
    assert averaged_tone(time, signal, FREF, 8, edges) == pytest.approx(40e-6, rel=0.02)


def test_plain_fit_is_what_the_carrier_corrupts():
    # the same record through the 64-point resampled fit reads the carrier into the tone
    time, signal, _ = carrier_record(20e-6, 2e-3)
    assert abs(tone_amplitude(time, signal, FREF, 8) - 20e-6) > 2e-6


def test_cycle_average_of_a_known_signal():
    time = np.linspace(0, 1e-9, 1001)
    middle, means = cycle_average(time, 2 * time / 1e-9, [0.0, 0.5e-9, 1e-9])
    assert middle == pytest.approx([0.25e-9, 0.75e-9])
    assert means == pytest.approx([0.5, 1.5])


def test_averaged_fit_refuses_garbled_inputs():
    time, signal, edges = carrier_record(20e-6, 2e-3)
    with pytest.raises(WaveError):
        averaged_tone(time, signal, FREF, 8, edges[::-1])
    with pytest.raises(WaveError):
        averaged_tone(time, signal, FREF, 8, edges[:2])
    with pytest.raises(WaveError):
        averaged_tone(time, signal[:-1], FREF, 8, edges)
    with pytest.raises(WaveError):
        averaged_tone(time, signal, FREF, 12, edges)  # longer than the record
    with pytest.raises(WaveError):
        averaged_tone(time, signal, FREF, 8, edges + 1e-6)  # edges outside the record
    with pytest.raises(WaveError):
        averaged_tone(time, signal, FREF, 8, edges[::20])  # a carrier too slow to average
