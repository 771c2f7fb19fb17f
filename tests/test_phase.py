import numpy as np
import pytest

from meas.phase import (correction_sign, divided_ratios, net_charge, overshoot, phase_errors, residual, settling_time,
                        walk)
from meas.wave import WaveError

PERIOD = 10e-9


def reference_edges(count=40, start=5e-9):
    return start + PERIOD * np.arange(count)


# KNOWN ANSWERS
def test_lagging_divided_edges_give_positive_errors():
    reference = reference_edges()
    offsets = np.linspace(2.5e-9, -0.4e-9, reference.size)
    times, errors = phase_errors(reference, reference + offsets)
    assert times == pytest.approx(reference, abs=1e-18)
    assert errors == pytest.approx(offsets, abs=1e-18)


def test_swapping_the_edges_flips_the_sign():
    reference = reference_edges()
    divided = reference + 1.5e-9
    _, errors = phase_errors(reference, divided)
    _, swapped = phase_errors(divided, reference)
    assert errors == pytest.approx(np.full(reference.size, 1.5e-9), abs=1e-18)
    assert swapped == pytest.approx(-errors, abs=1e-18)


def test_each_divided_edge_pairs_with_the_nearest_reference_edge():
    reference = reference_edges(4)
    divided = reference[[1, 2]] + np.array([4.9e-9, -4.9e-9])
    times, errors = phase_errors(reference, divided)
    assert times == pytest.approx(reference[[1, 2]], abs=1e-18)
    assert errors == pytest.approx([4.9e-9, -4.9e-9], abs=1e-18)


def test_divided_edges_beyond_the_reference_span_are_left_out():
    reference = reference_edges(5)
    divided = np.concatenate(([reference[0] - 8e-9], reference + 1e-9, [reference[-1] + 7e-9]))
    times, _ = phase_errors(reference, divided)
    assert times.size == reference.size


def test_residual_takes_the_last_cycles_only():
    errors = np.concatenate((np.full(10, 3e-9), np.full(32, 0.2e-9)))
    errors[-5] = -0.7e-9
    assert residual(errors, 32) == pytest.approx(0.7e-9)
    assert residual(errors, 33) == pytest.approx(3e-9)


def test_settling_time_is_the_first_cycle_that_stays_inside():
    times = PERIOD * np.arange(10)
    errors = np.array([2.5, 1.8, 1.3, 0.9, 1.25, 0.8, 0.5, 0.3, 0.2, 0.1]) * 1e-9
    assert settling_time(times, errors, 1.2e-9) == pytest.approx(5 * PERIOD)
    assert settling_time(times, errors, 1.2e-9, start=PERIOD) == pytest.approx(4 * PERIOD)
    assert settling_time(times, errors, 3e-9) == 0


def test_net_charge_of_a_known_pulse_train():
    time = np.linspace(0, 100e-9, 100001)
    current = np.where((time % PERIOD) < 2e-9, 200e-6, 0.0)
    assert net_charge(time, current, 0, 100e-9) == pytest.approx(10 * 200e-6 * 2e-9, rel=2e-3)
    assert net_charge(time, -current, 0, 100e-9) == pytest.approx(-10 * 200e-6 * 2e-9, rel=2e-3)
    assert net_charge(time, current, 0.5e-9, 20.5e-9) == pytest.approx(2 * 200e-6 * 1.5e-9 + 200e-6 * 0.5e-9,
                                                                       rel=2e-3)


def test_correction_sign():
    assert correction_sign(2e-9, 1e-13) == 1
    assert correction_sign(-2e-9, -1e-13) == 1
    assert correction_sign(2e-9, -1e-13) == -1
    assert correction_sign(-2e-9, 1e-13) == -1
    assert correction_sign(2e-9, 0.0) == 0


# WORST PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_residual_picks_the_largest_magnitude_in_either_order(order):
    errors = np.array([0.3e-9, -0.9e-9, 0.6e-9, 0.1e-9])[::order]
    assert residual(errors, 4) == pytest.approx(0.9e-9)
    assert residual(-errors, 4) == pytest.approx(0.9e-9)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("reference, divided", [
    ([], [1e-9]),
    ([0.0, 10e-9], []),
    ([0.0], [1e-9]),
    ([0.0, 10e-9, 5e-9], [1e-9]),
    ([0.0, 10e-9], [np.nan]),
    ([0.0, 10e-9], [50e-9]),
])
def test_bad_edges_fail(reference, divided):
    with pytest.raises(WaveError):
        phase_errors(reference, divided)


def test_too_few_cycles_fail():
    with pytest.raises(WaveError):
        residual(np.zeros(31), 32)
    with pytest.raises(WaveError):
        residual([np.nan] * 32, 32)


def test_never_settling_fails():
    times = PERIOD * np.arange(4)
    with pytest.raises(WaveError):
        settling_time(times, np.array([0.1, 0.2, 0.3, 2.0]) * 1e-9, 1.2e-9)
    with pytest.raises(WaveError):
        settling_time(times, np.zeros(3), 1.2e-9)


def test_bad_charge_inputs_fail():
    with pytest.raises(WaveError):
        net_charge([0, 1e-9], [0, 1e-6], 0, 2e-9)
    with pytest.raises(WaveError):
        net_charge([0, 1e-9], [0], 0, 1e-9)
    with pytest.raises(WaveError):
        correction_sign(0.0, 1e-13)
    with pytest.raises(WaveError):
        correction_sign(np.nan, 1e-13)


# RATIOS, WALK, OVERSHOOT
def test_ratios_and_walk_of_a_known_sequence():
    frequency = 2.53e9
    ratios = np.array([25, 26, 24, 27, 25])
    divided = 40e-9 + np.concatenate(([0.0], np.cumsum(ratios))) / frequency
    assert list(divided_ratios(divided, frequency)) == list(ratios)
    expected = np.array([0, -0.3, 0.4, -0.9, 0.8, 0.5]) / frequency
    assert walk(ratios, 25.3, frequency) == pytest.approx(expected, abs=1e-18)


def test_overshoot_of_a_known_decay():
    errors = np.concatenate(([2.0, 1.0, 0.0, -0.2, -0.1], np.zeros(40))) * 1e-9
    assert overshoot(errors, 32) == pytest.approx(0.1)
    assert overshoot(-errors, 32) == pytest.approx(0.1)
    assert overshoot(np.concatenate((np.linspace(2, 0, 20), np.zeros(40))) * 1e-9, 32) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_takes_the_largest_swing_in_either_order(order):
    swings = np.array([-0.3, -0.5])[::order]
    errors = np.concatenate(([2.0], swings, np.zeros(40))) * 1e-9
    assert overshoot(errors, 32) == pytest.approx(0.25)


def test_bad_ratio_walk_and_overshoot_inputs_fail():
    with pytest.raises(WaveError):
        divided_ratios([0.0, 25.5 / 2.53e9], 2.53e9)
    with pytest.raises(WaveError):
        divided_ratios([0.0], 2.53e9)
    with pytest.raises(WaveError):
        divided_ratios([0.0, 1e-8], 0.0)
    with pytest.raises(WaveError):
        walk([], 25.3, 2.53e9)
    with pytest.raises(WaveError):
        overshoot(np.zeros(40), 32)
    with pytest.raises(WaveError):
        overshoot(np.ones(20), 32)
