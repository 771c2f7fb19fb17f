import numpy as np
import pytest

from meas.wave import WaveError
from meas.window import edge_errors, held_inside, levels, longest_run, threshold, window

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


# HELD ERRORS
def test_longest_run_of_a_known_pattern():
    flags = np.array([True] * 3 + [False] + [True] * 7 + [False] * 2 + [True] * 5)
    assert longest_run(flags) == 7
    assert longest_run(flags[::-1]) == 7
    assert longest_run(~flags) == 2
    assert longest_run(np.ones(40, dtype=bool)) == 40
    assert longest_run(np.zeros(40, dtype=bool)) == 0


def test_longest_run_of_missing_or_garbled_results_fails():
    with pytest.raises(WaveError):
        longest_run([])
    with pytest.raises(WaveError):
        longest_run([1.0, 0.0, 1.0])
    with pytest.raises(WaveError):
        longest_run(np.ones((2, 3), dtype=bool))


def test_edge_errors_are_positive_when_the_divided_edge_lags():
    reference = 10e-9 * np.arange(1, 6)
    shifts = np.array([-1.2e-9, 0.3e-9, 1.21e-9, -0.05e-9, 0.0])
    assert edge_errors(reference, reference + shifts, 2.5e-9) == pytest.approx(shifts, abs=1e-15)
    assert edge_errors(reference + shifts, reference, 2.5e-9) == pytest.approx(-shifts, abs=1e-15)


def test_edge_errors_with_a_missing_or_stray_edge_fail():
    reference = 10e-9 * np.arange(1, 6)
    with pytest.raises(WaveError):
        edge_errors(reference, reference[1:], 2.5e-9)
    with pytest.raises(WaveError):
        edge_errors(reference[1:], reference[:-1] + 0.1e-9, 2.5e-9)
    with pytest.raises(WaveError):
        edge_errors(reference, np.append(reference[:-1], reference[-1] + 3e-9), 2.5e-9)


def test_edge_errors_of_garbled_edges_fail():
    reference = 10e-9 * np.arange(1, 4)
    with pytest.raises(WaveError):
        edge_errors([], [], 2.5e-9)
    with pytest.raises(WaveError):
        edge_errors(reference, [10e-9, float("nan"), 30e-9], 2.5e-9)
    with pytest.raises(WaveError):
        edge_errors(reference, reference[::-1], 2.5e-9)


def test_calibration_median_cancels_the_path_skew():
    reference = 10e-9 * np.arange(1, 11) + 0.19e-9
    divided = 10e-9 * np.arange(1, 11) + np.array([0.5, 0.1, 0, 0, 0, 0, 0, 0, 0.1, 0.5]) * 1e-9
    skew = -np.median(edge_errors(reference, divided, 2.5e-9)[2:-2])
    assert skew == pytest.approx(0.19e-9, abs=1e-15)
    assert edge_errors(reference, divided + skew, 2.5e-9)[2:-2] == pytest.approx(np.zeros(6), abs=1e-15)


def test_held_inside_picks_the_largest_magnitude_that_holds():
    errors = np.array([-0.8, 0.8, -1.15, 1.15, -1.21, 1.21, -1.25, 1.25])
    runs = np.array([40, 40, 40, 40, 40, 12, 31, 0])
    assert held_inside(errors, runs, 32) == pytest.approx(1.21)
    assert held_inside(errors[::-1], runs[::-1], 32) == pytest.approx(1.21)
    assert held_inside(errors * 2, runs, 32) == pytest.approx(2.42)
    assert held_inside(errors, runs, 31) == pytest.approx(1.25)
    assert held_inside(errors, runs, 1) == pytest.approx(1.25)


def test_held_inside_reads_each_sign_apart():
    errors = np.array([-0.8, 0.8, -1.21, 1.21])
    lead = errors < 0
    assert held_inside(errors[lead], np.array([40, 0]), 32) == pytest.approx(0.8)
    assert held_inside(errors[~lead], np.array([40, 40]), 32) == pytest.approx(1.21)
    assert held_inside(errors, np.array([40, 40, 40, 20]), 32) == pytest.approx(1.21)
    assert held_inside(errors, np.array([40, 40, 20, 40]), 32) == pytest.approx(1.21)
    assert held_inside(errors, np.array([40, 40, 20, 20]), 32) == pytest.approx(0.8)


def test_held_inside_with_none_held_fails():
    with pytest.raises(WaveError):
        held_inside([0.8, 1.15], np.array([31, 0]), 32)


def test_held_inside_of_garbled_blocks_fails():
    with pytest.raises(WaveError):
        held_inside([], np.array([], dtype=int), 32)
    with pytest.raises(WaveError):
        held_inside([0.8, 1.15], np.array([40]), 32)
    with pytest.raises(WaveError):
        held_inside([0.8, float("nan")], np.array([40, 40]), 32)
    with pytest.raises(WaveError):
        held_inside([0.8, 1.15], np.array([40.0, 33.5]), 32)
    with pytest.raises(WaveError):
        held_inside([0.8, 1.15], np.array([40, -1]), 32)
