import numpy as np
import pytest

from meas.mismatch import mismatch_pct, value_at
from meas.wave import WaveError

VOLTS = np.round(np.arange(0.3, 1.501, 0.05), 3)


def test_flat_currents_give_the_known_mismatch():
    up = np.full(VOLTS.size, 202e-6)
    down = np.full(VOLTS.size, 198e-6)
    worst, _ = mismatch_pct(VOLTS, up, down)
    assert worst == pytest.approx(2.0, rel=1e-9)


def test_worst_point_is_found_whichever_current_is_larger():
    up = np.full(VOLTS.size, 200e-6)
    down = np.full(VOLTS.size, 200e-6)
    up[VOLTS == 1.2] = 206e-6
    down[VOLTS == 0.5] = 203e-6
    worst, at = mismatch_pct(VOLTS, up, down)
    assert worst == pytest.approx(200 * 6 / 406, rel=1e-9)
    assert at == pytest.approx(1.2)
    worst, at = mismatch_pct(VOLTS, down, up)
    assert worst == pytest.approx(200 * 6 / 406, rel=1e-9)
    assert at == pytest.approx(1.2)


def test_points_outside_the_range_are_ignored():
    up = np.full(VOLTS.size, 200e-6)
    down = np.full(VOLTS.size, 200e-6)
    up[VOLTS > 1.41] = 150e-6
    up[VOLTS < 0.39] = 250e-6
    down[VOLTS == 1.4] = 199e-6
    worst, at = mismatch_pct(VOLTS, up, down)
    assert worst == pytest.approx(200 * 1 / 399, rel=1e-9)
    assert at == pytest.approx(1.4)


def test_interpolation_at_vmid():
    assert value_at([0.4, 1.4], [100e-6, 300e-6], 0.9) == pytest.approx(200e-6)


def test_a_sweep_short_of_the_range_fails():
    with pytest.raises(WaveError):
        mismatch_pct(VOLTS[VOLTS < 1.2], np.ones((VOLTS < 1.2).sum()), np.ones((VOLTS < 1.2).sum()))


def test_a_negative_current_fails():
    with pytest.raises(WaveError):
        mismatch_pct(VOLTS, np.full(VOLTS.size, 2e-4), np.full(VOLTS.size, -2e-4))


def test_garbled_inputs_fail():
    with pytest.raises(WaveError):
        mismatch_pct(VOLTS, np.ones(3), np.ones(VOLTS.size))
    with pytest.raises(WaveError):
        mismatch_pct(VOLTS[::-1], np.ones(VOLTS.size), np.ones(VOLTS.size))
    with pytest.raises(WaveError):
        value_at([0.4, 1.4], [1.0, float("nan")], 0.9)
    with pytest.raises(WaveError):
        value_at([0.4, 1.4], [1.0, 2.0], 1.6)
