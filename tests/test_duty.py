import numpy as np
import pytest

from meas.duty import duty_cycles, duty_range, transition_times
from meas.wave import WaveError

STEP = 1e-12


def trapezoid(highs, period=400e-12, rise=50e-12, fall=80e-12, top=1.8):
    """Clock whose nth period is high for highs[n] (mid-level to mid-level), with linear edges."""
    points = [(0.0, 0.0)]
    start = 20e-12
    for high in highs:
        points += [(start, 0.0), (start + rise, top),
                   (start + rise / 2 + high - fall / 2, top), (start + rise / 2 + high + fall / 2, 0.0)]
        start += period
    points.append((start + 20e-12, 0.0))
    time = np.arange(0, points[-1][0], STEP)
    return time, np.interp(time, *zip(*points))


def test_duty_of_a_known_clock():
    time, volts = trapezoid([160e-12] * 6)
    assert duty_cycles(time, volts, 0.9) == pytest.approx([0.4] * 5, abs=2e-3)


def test_inverted_clock_reads_the_complement():
    time, volts = trapezoid([160e-12] * 6)
    duties = duty_cycles(time, 1.8 - volts, 0.9)
    assert duties.size >= 4
    assert duties == pytest.approx([0.6] * duties.size, abs=2e-3)


def test_duty_range_takes_both_extremes_either_order():
    time, volts = trapezoid([180e-12, 220e-12] * 3)
    low, high = duty_range(time, volts, 0.9)
    assert (low, high) == pytest.approx((0.45, 0.55), abs=2e-3)
    time, volts = trapezoid([220e-12, 180e-12] * 3)
    assert duty_range(time, volts, 0.9) == pytest.approx((0.45, 0.55), abs=2e-3)


def test_rise_and_fall_are_not_swapped():
    time, volts = trapezoid([200e-12] * 4)
    rise = transition_times(time, volts, 0.18, 1.62, "rise")
    fall = transition_times(time, volts, 0.18, 1.62, "fall")
    assert rise == pytest.approx([40e-12] * 4, abs=2e-12)
    assert fall == pytest.approx([64e-12] * 4, abs=2e-12)


def test_flat_line_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveError):
        duty_cycles(time, np.zeros_like(time), 0.9)
    with pytest.raises(WaveError):
        transition_times(time, np.zeros_like(time), 0.18, 1.62, "rise")


def test_glitch_shows_in_the_range():
    time, volts = trapezoid([200e-12] * 4)
    volts = volts.copy()
    volts[(time > 520e-12) & (time < 540e-12)] = 0.0
    low, high = duty_range(time, volts, 0.9)
    assert low < 0.3 or high > 0.7


def test_single_period_fails():
    time, volts = trapezoid([200e-12])
    with pytest.raises(WaveError):
        duty_cycles(time, volts, 0.9)


def test_bad_levels_fail():
    time, volts = trapezoid([200e-12] * 4)
    with pytest.raises(WaveError):
        transition_times(time, volts, 1.62, 0.18, "rise")
    with pytest.raises(WaveError):
        transition_times(time, volts, 0.18, 1.62, "up")
