import numpy as np
import pytest

from meas import behfit
from meas.wave import WaveError


# SMOOTH CURVE
def test_spline_reproduces_a_cubic_curve_and_its_gain():
    volts = np.linspace(0.4, 1.4, 11)
    hertz = 2.5e9 + 150e6 * (volts - 0.9) + 40e6 * (volts - 0.9) ** 3
    grid, values = behfit.smooth_curve(volts, hertz, 5e-3)
    assert grid[0] == pytest.approx(0.4) and grid[-1] == pytest.approx(1.4)
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, 5e-3))
    exact = 2.5e9 + 150e6 * (grid - 0.9) + 40e6 * (grid - 0.9) ** 3
    assert np.max(np.abs(values - exact)) < 1.0


def test_spline_refuses_a_falling_curve():
    volts = np.linspace(0.4, 1.4, 11)
    with pytest.raises(WaveError):
        behfit.smooth_curve(volts, 2.5e9 - 150e6 * volts, 5e-3)


@pytest.mark.parametrize("volts, hertz", [
    ([0.4, 0.5, 0.6], [1.0, 2.0, 3.0]),
    ([0.4, 0.5, 0.5, 0.7], [1.0, 2.0, 3.0, 4.0]),
    ([0.4, 0.5, 0.6, 0.7], [1.0, np.nan, 3.0, 4.0]),
    ([0.4, 0.5, 0.6, 0.7], [1.0, 2.0, 3.0]),
])
def test_spline_refuses_garbled_curves(volts, hertz):
    with pytest.raises(WaveError):
        behfit.smooth_curve(volts, hertz, 5e-3)


# PRESET POINT
def test_preset_point_inverts_the_curve_and_reads_the_local_gain():
    volts = np.array([0.8, 0.9, 1.0, 1.1])
    hertz = np.array([2.50e9, 2.51e9, 2.53e9, 2.56e9])
    vtune, gain = behfit.preset_point(volts, hertz, 2.52e9)
    assert vtune == pytest.approx(0.95)
    assert gain == pytest.approx(200e6)
    vtune, gain = behfit.preset_point(volts, hertz, 2.545e9)
    assert vtune == pytest.approx(1.05)
    assert gain == pytest.approx(300e6)


def test_preset_point_refuses_a_target_out_of_reach():
    with pytest.raises(WaveError):
        behfit.preset_point([0.8, 0.9], [2.50e9, 2.51e9], 2.53e9)
    with pytest.raises(WaveError):
        behfit.preset_point([0.8, 0.9], [2.51e9, 2.50e9], 2.505e9)


# LINE FIT
def test_line_fit_gives_the_tap_conductance_and_its_zero():
    volts = np.linspace(0.4, 1.4, 21)
    amps = 1.07e-6 * (volts - 0.65)
    slope, zero, residual = behfit.line_fit(volts, amps)
    assert slope == pytest.approx(1.07e-6, rel=1e-9)
    assert zero == pytest.approx(0.65, abs=1e-9)
    assert residual < 1e-15


def test_line_fit_reports_the_largest_residual():
    volts = np.linspace(0.4, 1.4, 11)
    amps = 1e-6 * volts
    amps[5] += 20e-9
    _, _, residual = behfit.line_fit(volts, amps)
    assert 15e-9 < residual < 20e-9


def test_line_fit_refuses_a_flat_or_short_input():
    with pytest.raises(WaveError):
        behfit.line_fit([0.4, 0.9, 1.4], [1e-7, 1e-7, 1e-7])
    with pytest.raises(WaveError):
        behfit.line_fit([0.4], [1e-7])


# LOCK FLAG
def test_lock_raised_and_held():
    time = np.arange(10.0)
    volts = np.array([0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert behfit.lock_held(time, volts, 1.8) == (True, 3.0)


def test_lock_dropped_before_the_end_is_not_held():
    time = np.arange(10.0)
    volts = np.array([0, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0, 0])
    held, rise = behfit.lock_held(time, volts, 1.8)
    assert held is False and rise == 1.0


def test_lock_that_falls_and_rises_again_takes_the_last_rise():
    time = np.arange(10.0)
    volts = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert behfit.lock_held(time, volts, 1.8) == (True, 5.0)


def test_lock_high_from_the_start_has_no_rise():
    held, rise = behfit.lock_held(np.arange(4.0), np.full(4, 1.8), 1.8)
    assert held is False and np.isnan(rise)


def test_lock_flag_refuses_a_garbled_wave():
    with pytest.raises(WaveError):
        behfit.lock_held(np.arange(4.0), np.array([0, np.nan, 1.8, 1.8]), 1.8)
    with pytest.raises(WaveError):
        behfit.lock_held(np.arange(4.0), np.zeros(3), 1.8)


# DIVIDER LAG
def test_divider_lag_in_cycles():
    assert behfit.divider_lag(0.7e-9, 2.53e9) == pytest.approx(1.771)


@pytest.mark.parametrize("delay, frequency", [(-0.1e-9, 2.5e9), (0.7e-9, 0.0), (np.nan, 2.5e9), (5e-9, 2.5e9)])
def test_divider_lag_refuses_bad_input(delay, frequency):
    with pytest.raises(WaveError):
        behfit.divider_lag(delay, frequency)


# PHASE DRIFT
def test_phase_drift_is_zero_for_the_exact_integral_of_a_ramp():
    time = np.linspace(0, 1e-6, 2001)
    frequency = 2.53e9 + 1e15 * time
    phase = 2.53e9 * time + 0.5e15 * time ** 2
    assert behfit.phase_drift(time, phase, frequency) < 1e-6


def test_phase_drift_finds_a_slip_of_a_tenth_cycle_either_way():
    time = np.linspace(0, 1e-6, 2001)
    frequency = np.full(time.size, 2.53e9)
    for sign in (1, -1):
        phase = 2.53e9 * time
        phase[1500:] += sign * 0.1
        assert behfit.phase_drift(time, phase, frequency) == pytest.approx(0.1, rel=1e-6)


def test_phase_drift_ignores_the_first_step_only():
    time = np.linspace(0, 1e-6, 11)
    frequency = np.full(time.size, 1e9)
    phase = 1e9 * time
    phase[0] = -0.3
    assert behfit.phase_drift(time, phase, frequency) < 1e-9
    phase[2] += 0.05
    assert behfit.phase_drift(time, phase, frequency) == pytest.approx(0.05)


def test_phase_drift_refuses_a_mismatched_frequency():
    with pytest.raises(WaveError):
        behfit.phase_drift(np.arange(4.0), np.arange(4.0), np.ones(3))
