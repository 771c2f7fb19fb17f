import numpy as np
import pytest

from meas.psrr import rejection_db, tone
from meas.wave import WaveError

RIPPLE = 1e6


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 14e-12, int(stop / 7e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 1e-9]


def supply_like(time, amplitude, phase=0.4):
    return 1.71 + amplitude * np.sin(2 * np.pi * RIPPLE * time + phase)


def test_known_amplitude_on_uneven_steps():
    time = uneven_time(3e-6)
    volts = supply_like(time, 0.02)
    assert tone(time, volts, RIPPLE, 1e-6, 2) == pytest.approx(0.02, rel=1e-3)


def test_ignores_offset_drift_and_oscillator_ripple():
    time = uneven_time(3e-6)
    volts = (1.3 + 3e-4 * np.sin(2 * np.pi * RIPPLE * time - 1.1)
             + 4e3 * (time - 1e-6)  # 4 mV a microsecond of settling
             + 0.01 * np.sin(2 * np.pi * 5.04e9 * time))
    assert tone(time, volts, RIPPLE, 1e-6, 2) == pytest.approx(3e-4, rel=0.02)


def test_amplitude_is_not_peak_to_peak():
    time = uneven_time(2e-6)
    assert tone(time, supply_like(time, 0.01), RIPPLE, 0.0, 2) < 0.011


@pytest.mark.parametrize("other", [2e6, 3e6])
def test_harmonics_are_rejected(other):
    time = uneven_time(3e-6)
    volts = 1.3 + 0.02 * np.sin(2 * np.pi * other * time)
    assert tone(time, volts, RIPPLE, 1e-6, 2) < 1e-5


def test_rejection_of_known_ratio():
    time = uneven_time(3e-6)
    supply = tone(time, supply_like(time, 0.02), RIPPLE, 1e-6, 2)
    output = tone(time, 1.3 + 4e-4 * np.sin(2 * np.pi * RIPPLE * time), RIPPLE, 1e-6, 2)
    assert rejection_db(supply, output) == pytest.approx(33.98, abs=0.05)


def test_rejection_changes_sign_with_argument_order():
    assert rejection_db(0.02, 0.0002) == pytest.approx(40.0)
    assert rejection_db(0.0002, 0.02) == pytest.approx(-40.0)


def test_window_beyond_samples_fails():
    time = uneven_time(2e-6)
    with pytest.raises(WaveError):
        tone(time, supply_like(time, 0.02), RIPPLE, 1e-6, 2)


def test_fractional_cycles_fail():
    time = uneven_time(3e-6)
    with pytest.raises(WaveError):
        tone(time, supply_like(time, 0.02), RIPPLE, 1e-6, 1.5)


def test_sparse_samples_fail():
    time = np.linspace(0, 3e-6, 20)
    with pytest.raises(WaveError):
        tone(time, supply_like(time, 0.02), RIPPLE, 1e-6, 2)


def test_garbled_samples_fail():
    time = uneven_time(3e-6)
    volts = supply_like(time, 0.02)
    volts[500] = np.nan
    with pytest.raises(WaveError):
        tone(time, volts, RIPPLE, 1e-6, 2)
    with pytest.raises(WaveError):
        tone(time[::-1], supply_like(time, 0.02), RIPPLE, 1e-6, 2)
    with pytest.raises(WaveError):
        tone(time, volts[:-3], RIPPLE, 1e-6, 2)


@pytest.mark.parametrize("supply, output", [(0.02, 0.0), (0.0, 0.001), (-0.02, 0.001), (float("nan"), 0.001)])
def test_rejection_needs_positive_amplitudes(supply, output):
    with pytest.raises(WaveError):
        rejection_db(supply, output)
