import math

import numpy as np
import pytest

from benches.outbuf import FIRST_SETTLE, NEXT_SETTLE, PERIODS, Schedule
from meas.wave import WaveError


def evaluate(expression, time):
    return eval(expression, {"min": min, "max": max, "pi": math.pi, "time": time,
                             "u": lambda x: 1.0 if x >= 0 else 0.0})


def test_windows_are_whole_periods_after_the_settling():
    schedule = Schedule([(2.5e9, 0.3), (2.0e9, 0.6)])
    (first_start, first_stop), (second_start, second_stop) = schedule.windows
    assert first_start == pytest.approx(math.ceil(FIRST_SETTLE * 2.5e9) / 2.5e9)
    assert first_stop - first_start == pytest.approx(PERIODS / 2.5e9)
    assert second_start - schedule.starts[1] == pytest.approx(math.ceil(NEXT_SETTLE * 2.0e9) / 2.0e9)
    assert second_stop - second_start == pytest.approx(PERIODS / 2.0e9)
    assert schedule.stop == pytest.approx(second_stop)


def test_phase_is_continuous_and_whole_at_each_change():
    schedule = Schedule([(2.46e9, 0.3), (2.58e9, 0.3), (2.58e9, 0.9)])
    phase = schedule.phase()
    for start in schedule.starts[1:]:
        before, after = evaluate(phase, start - 1e-15), evaluate(phase, start + 1e-15)
        assert after - before == pytest.approx(0, abs=1e-5)
        assert evaluate(phase, start) == pytest.approx(round(evaluate(phase, start)), abs=1e-6)
    # the rate inside each window is the case's own, not the other's
    for (rate, _), (start, stop) in zip(schedule.cases, schedule.windows):
        slope = (evaluate(phase, stop) - evaluate(phase, start)) / (stop - start)
        assert slope == pytest.approx(rate, rel=1e-9)


def test_swing_steps_in_both_directions():
    schedule = Schedule([(2.5e9, 0.9), (2.5e9, 0.3), (2.5e9, 0.6)])
    swing = schedule.swing()
    for (_, amplitude), (start, stop) in zip(schedule.cases, schedule.windows):
        assert evaluate(swing, (start + stop) / 2) == pytest.approx(amplitude)
    assert np.isclose(evaluate(swing, schedule.starts[1] - 1e-12), 0.9)


@pytest.mark.parametrize("cases", [[], [(0.0, 0.3)], [(2.5e9, -0.3)]])
def test_garbled_cases_fail(cases):
    with pytest.raises(WaveError):
        Schedule(cases)
