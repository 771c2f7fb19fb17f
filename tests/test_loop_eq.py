import math

import numpy as np
import pytest

from model.loop_eq import (FIRST_CUT, FIRST_CUT_ICP, Filter, Loop, LoopError, bandwidth, closed_loop, crossover,
                           error_step, evaluate, natural_frequency, open_loop, peaking_db, phase_margin, size,
                           measured, summary)


def second_order(icp=200e-6, kvco=60e6, n=25.3, r1=9.2e3, c1=300e-12):
    """R1 and C1 alone: C2 and C3 a million times smaller, R3 negligible."""
    return Loop(icp, kvco, n, Filter(r1, c1, c1 * 1e-6, 1e-3, c1 * 1e-6))


def textbook(loop):
    omega, zeta = natural_frequency(loop)
    bend = 1 + 2 * zeta ** 2
    bandwidth_hz = omega * math.sqrt(bend + math.sqrt(bend ** 2 + 1)) / (2 * math.pi)
    crossing_hz = omega * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)) / (2 * math.pi)
    return omega, zeta, bandwidth_hz, crossing_hz


# KNOWN ANSWERS
def test_second_order_limit_matches_natural_frequency_and_damping():
    loop = second_order()
    omega, zeta, bandwidth_hz, crossing_hz = textbook(loop)
    assert omega == pytest.approx(math.sqrt(200e-6 * 60e6 / (25.3 * 300e-12)))
    assert zeta == pytest.approx(9.2e3 * 300e-12 * omega / 2)
    assert bandwidth(loop) == pytest.approx(bandwidth_hz, rel=1e-4)
    assert crossover(loop) == pytest.approx(crossing_hz, rel=1e-4)
    assert phase_margin(loop) == pytest.approx(math.degrees(math.atan(2 * math.pi * crossing_hz * 9.2e3 * 300e-12)),
                                               abs=0.05)


def test_second_order_error_step_is_the_damped_cosine():
    loop = second_order(r1=2.0e3)
    omega, zeta, _, _ = textbook(loop)
    assert 0.2 < zeta < 0.8
    damped = omega * math.sqrt(1 - zeta ** 2)
    time = np.linspace(0, 10 / omega, 500)
    expected = np.exp(-zeta * omega * time) * (np.cos(damped * time) - zeta / math.sqrt(1 - zeta ** 2) *
                                               np.sin(damped * time))
    assert error_step(loop, time) == pytest.approx(expected, abs=1e-4)


def test_doubling_the_pump_moves_crossover_as_the_textbook_says():
    single, double = second_order(), second_order(icp=400e-6)
    expected = textbook(double)[3] / textbook(single)[3]
    assert crossover(double) / crossover(single) == pytest.approx(expected, rel=1e-4)
    assert 1.8 < expected < 2.0


def test_closed_loop_is_n_at_low_frequency_and_falls_above():
    loop = Loop(FIRST_CUT_ICP, 60e6, 25.3, FIRST_CUT)
    assert abs(closed_loop(loop, 10.0)) == pytest.approx(25.3, rel=1e-6)
    assert abs(closed_loop(loop, 100e6)) < 0.05 * 25.3
    assert abs(open_loop(loop, crossover(loop))) == pytest.approx(1.0, rel=1e-9)


def test_first_cut_at_nominal():
    loop = Loop(FIRST_CUT_ICP, 60e6, 25.3, FIRST_CUT)
    assert bandwidth(loop) == pytest.approx(1.022e6, rel=2e-3)
    assert peaking_db(loop) == pytest.approx(0.657, abs=0.005)
    assert phase_margin(loop) == pytest.approx(64.2, abs=0.1)


def test_design_review_grid_reproduces_its_figures():
    # Kvco 45-80 MHz/V, N = 25, Icp R1 nominal, R1 C1 0.74-1.35
    result = evaluate(FIRST_CUT_ICP, FIRST_CUT, kvco=(45e6, 80e6), icp_r1=[1.0], n=[25.0])
    assert result["bw_min"] == pytest.approx(0.73e6, rel=0.01)
    assert result["bw_max"] == pytest.approx(1.39e6, rel=0.01)
    assert result["peaking_max"] == pytest.approx(0.98, abs=0.02)
    assert min(row["peaking_db"] for row in result["rows"]) == pytest.approx(0.6, abs=0.02)


def test_sized_filter_meets_its_target_with_the_zero_ten_times_below_crossover():
    lpf = size(200e-6, 60e6, 25.3, 1.0e6)
    loop = Loop(200e-6, 60e6, 25.3, lpf)
    assert bandwidth(loop) == pytest.approx(1.0e6, rel=1e-6)
    assert crossover(loop) * 2 * math.pi * lpf.r1 * lpf.c1 == pytest.approx(10.0, rel=1e-6)
    doubled = size(200e-6, 60e6, 25.3, 2.0e6)
    assert doubled.r1 == pytest.approx(2 * lpf.r1, rel=1e-6)
    assert doubled.c1 == pytest.approx(lpf.c1 / 4, rel=1e-6)


# WORST PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_grid_worst_does_not_depend_on_order(order):
    kvco = [38e6, 85e6][::order]
    n = [24.68, 25.8][::order]
    result = evaluate(FIRST_CUT_ICP, FIRST_CUT, kvco=kvco, n=n, icp_r1=[1.0], r1_c1=[1.0])
    assert result["at_bw_min"]["kvco"] == 38e6 and result["at_bw_min"]["n"] == 25.8
    assert result["at_bw_max"]["kvco"] == 85e6 and result["at_bw_max"]["n"] == 24.68
    assert result["bw_max"] / result["bw_min"] > 2.2


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_each_worst_in_either_order(order):
    rows = [{"bandwidth": 0.7e6, "peaking_db": 1.4, "phase_margin": 60.0},
            {"bandwidth": 1.5e6, "peaking_db": 0.9, "phase_margin": 50.0}][::order]
    result = summary(rows)
    assert (result["bw_min"], result["bw_max"], result["peaking_max"], result["phase_margin_min"]) == \
        (0.7e6, 1.5e6, 1.4, 50.0)


# GARBLED INPUT
@pytest.mark.parametrize("field", ["r1", "c1", "c2", "r3", "c3"])
@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_bad_component_fails(field, value):
    values = dict(r1=9.2e3, c1=300e-12, c2=7.6e-12, r3=7.4e3, c3=1.5e-12)
    values[field] = value
    with pytest.raises(LoopError):
        Filter(**values)


@pytest.mark.parametrize("name", ["icp", "kvco", "n"])
def test_bad_loop_parameter_fails(name):
    values = dict(icp=200e-6, kvco=60e6, n=25.3, lpf=FIRST_CUT)
    values[name] = -values[name]
    with pytest.raises(LoopError):
        Loop(**values)


def test_bad_grid_and_sizing_fail():
    with pytest.raises(LoopError):
        evaluate(FIRST_CUT_ICP, FIRST_CUT, kvco=[60e6, 0.0])
    with pytest.raises(LoopError):
        summary([])
    with pytest.raises(LoopError):
        size(200e-6, 60e6, 25.3, -1e6)
    with pytest.raises(LoopError):
        Loop(200e-6, 60e6, 25.3, (9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12))


def test_measured_matches_first_cut_at_its_design_point():
    row, = measured(200e-6, [60e6], 25.3)
    assert row["bandwidth"] == pytest.approx(1.022e6, rel=0.01)
    assert row["crossover"] == pytest.approx(0.641e6, rel=0.01)
    assert row["zero"] == pytest.approx(57.7e3, rel=0.01)


def test_measured_bandwidth_rises_with_gain_in_either_order():
    low, high = measured(70e-6, [107e6, 218e6], 25.3, 1.6e-12)
    high_first, low_second = measured(70e-6, [218e6, 107e6], 25.3, 1.6e-12)
    assert low["bandwidth"] < high["bandwidth"]
    assert high_first["bandwidth"] == pytest.approx(high["bandwidth"])
    assert low_second["bandwidth"] == pytest.approx(low["bandwidth"])


def test_measured_refuses_a_negative_gain():
    with pytest.raises(LoopError):
        measured(70e-6, [-60e6], 25.3)
