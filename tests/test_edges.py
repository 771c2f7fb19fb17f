import numpy as np
import pytest

from meas.edges import crossings, period
from meas.wave import WaveError


def square(period_s, delay, count, rise=20e-12, step=1e-12, high=1.8):
    time = np.arange(0, count * period_s, step)
    phase = np.mod(time - delay, period_s)
    volts = np.interp(phase, [0, rise, period_s / 2, period_s / 2 + rise, period_s], [0, high, high, 0, 0])
    return time, volts


def test_rising_edges_of_a_known_clock():
    time, volts = square(10e-9, 1e-9, 5)
    edges = crossings(time, volts, 0.9, "rise")
    assert edges == pytest.approx(1e-9 + 10e-12 + 10e-9 * np.arange(5), abs=1e-13)
    assert period(edges) == pytest.approx(10e-9, rel=1e-6)


def test_falling_edges_are_half_a_period_later():
    time, volts = square(10e-9, 1e-9, 5)
    rises = crossings(time, volts, 0.9, "rise")
    falls = crossings(time, volts, 0.9, "fall")
    assert falls[0] - rises[0] == pytest.approx(5e-9, abs=1e-13)


def test_ringing_inside_the_hysteresis_counts_once():
    time = np.linspace(0, 4e-9, 4001)
    volts = np.where(time > 1e-9, 1.0, 0.0) + 0.02 * np.sin(2 * np.pi * 5e9 * time) * (time > 1e-9)
    assert crossings(time, volts, 0.5, "rise", hysteresis=0.1).size == 1


def test_unequal_arrays_fail():
    with pytest.raises(WaveError):
        crossings([0, 1, 2], [0, 1], 0.5)


def test_unknown_direction_fails():
    with pytest.raises(WaveError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_one_edge_has_no_period():
    with pytest.raises(WaveError):
        period([1e-9])
