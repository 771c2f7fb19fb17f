import numpy as np
import pytest

from meas.wave import WaveError
from meas.window import levels, threshold, window

STEP = 0.02


def swept(lead, lag, low=0.9, high=1.3):
    magnitudes = np.round(np.arange(low, high + 1e-9, STEP), 4)
    errors = np.concatenate([magnitudes, -magnitudes])
    inside = np.concatenate([magnitudes < lag, magnitudes < lead])
    return errors, inside


def test_threshold_is_the_midpoint():
    errors = np.array([1.0, 1.02, 1.04, 1.06, 1.08, 1.10])
    assert threshold(errors, errors < 1.05) == pytest.approx(1.05)


def test_window_sides_are_not_swapped():
    lead, lag = window(*swept(lead=1.15, lag=1.05))
    assert lead == pytest.approx(1.15, abs=STEP / 2)
    assert lag == pytest.approx(1.05, abs=STEP / 2)
    lead, lag = window(*swept(lead=1.05, lag=1.15))
    assert lead == pytest.approx(1.05, abs=STEP / 2)
    assert lag == pytest.approx(1.15, abs=STEP / 2)


def test_order_of_results_does_not_matter():
    errors, inside = swept(lead=1.11, lag=1.07)
    order = np.random.default_rng(5).permutation(errors.size)
    assert window(errors[order], inside[order]) == window(errors, inside)


def test_no_transition_fails():
    errors = np.array([0.9, 1.0, 1.1])
    with pytest.raises(WaveError):
        threshold(errors, [True, True, True])
    with pytest.raises(WaveError):
        threshold(errors, [False, False, False])


def test_outside_below_inside_fails():
    with pytest.raises(WaveError):
        threshold([1.0, 1.05, 1.1, 1.15], [True, False, True, False])


def test_one_sign_only_fails():
    with pytest.raises(WaveError):
        window([1.0, 1.1, 1.2], [True, True, False])


def test_garbled_errors_fail():
    with pytest.raises(WaveError):
        threshold([1.0, float("nan"), 1.2], [True, True, False])
    with pytest.raises(WaveError):
        threshold([1.0, 1.1], [True, False, False])


def test_levels_of_a_known_waveform():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    volts = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert list(levels(time, volts, [1.5e-9, 3.5e-9], 1.8)) == [True, False]


def test_level_in_transition_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 1.8, 1.8])
    with pytest.raises(WaveError):
        levels(time, volts, [0.5e-9], 1.8)


def test_sample_outside_waveform_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 1.8, 1.8])
    with pytest.raises(WaveError):
        levels(time, volts, [3e-9], 1.8)
    with pytest.raises(WaveError):
        levels(time, volts, [], 1.8)


def test_factor_of_two_is_caught():
    errors, inside = swept(lead=1.11, lag=1.11)
    assert window(errors, inside) == pytest.approx((1.11, 1.11), abs=STEP / 2)
    assert window(errors * 2, inside) == pytest.approx((2.22, 2.22), abs=STEP)


def test_sign_decides_the_side():
    errors, inside = swept(lead=1.15, lag=1.05)
    lead, lag = window(-errors, inside)
    assert lead == pytest.approx(1.05, abs=STEP / 2)
    assert lag == pytest.approx(1.15, abs=STEP / 2)


def test_negative_magnitude_fails():
    with pytest.raises(WaveError):
        threshold([1.0, -1.1, 1.2], [True, True, False])


def test_garbled_waveform_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(WaveError):
        levels(time, np.array([0.0, float("nan"), 1.8]), [1.5e-9], 1.8)
    with pytest.raises(WaveError):
        levels(time, np.array([0.0, 1.8]), [1.5e-9], 1.8)
    with pytest.raises(WaveError):
        window([], [])
