import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import pumpmatch  # noqa: E402
from meas import wave  # noqa: E402
from meas.mismatch import mismatch_pct, value_at  # noqa: E402
from meas.pumpsweep import idle, latched, levels, magnitude, staircase  # noqa: E402
from meas.wave import WaveError  # noqa: E402

GRID = pumpmatch.GRID
ON = {"up": 1.31, "dn": 1.15}  # differential drive of a pair that is on


def record(state, current, tail=0.0, reset_at=None, stop=None, latched_early=False):
    """A synthetic run of one state: the output staircase, the source current into out as
    current(volts) with a settling tail after each step, and the pfd's differential outputs."""
    points, _ = staircase(GRID, pumpmatch.START, pumpmatch.PERIOD, pumpmatch.STEP_EDGE)
    stop = stop if stop is not None else pumpmatch.START + len(GRID) * pumpmatch.PERIOD
    time = np.unique(np.concatenate([np.linspace(0, stop, 40001), [point[0] for point in points if point[0] <= stop]]))
    volts = np.interp(time, *zip(*points))
    step = np.floor((time - pumpmatch.START) / pumpmatch.PERIOD - 1e-9)  # a step's first point holds the last level
    since = time - pumpmatch.START - step * pumpmatch.PERIOD
    amps = current(volts) * (1 + tail * np.exp(-since / 10e-9))
    drive_at = 0.0 if latched_early else pumpmatch.EDGE_AT + 0.5e-9
    driven = (time >= drive_at) & (time < (reset_at if reset_at is not None else np.inf))
    up_diff = np.where(driven & (state == "up"), ON["up"], -ON["up"])
    dn_diff = np.where(driven & (state == "dn"), ON["dn"], -ON["dn"])
    sign = 1 if state == "up" else -1
    return {"time": time, "v(out)": volts, "i(vout)": sign * amps, "vup": up_diff, "vdn": dn_diff}


def flat(amps):
    return lambda volts: np.full(np.shape(volts), amps)


def test_known_currents_give_the_known_mismatch_and_vmid_values():
    up = pumpmatch.state_currents(record("up", flat(70.0e-6)), "up")
    down = pumpmatch.state_currents(record("dn", flat(70.7e-6)), "dn")
    assert up == pytest.approx(np.full(len(GRID), 70.0e-6), rel=1e-9)
    assert down == pytest.approx(np.full(len(GRID), 70.7e-6), rel=1e-9)
    worst, _ = mismatch_pct(np.array(GRID), up, down)
    assert worst == pytest.approx(200 * 0.7 / 140.7, rel=1e-9)
    assert value_at(np.array(GRID), down, pumpmatch.VMID) * 1e6 == pytest.approx(70.7, rel=1e-9)


def test_a_current_twice_as_large_is_read_twice_as_large():
    single = pumpmatch.state_currents(record("up", flat(35e-6)), "up")
    double = pumpmatch.state_currents(record("up", flat(70e-6)), "up")
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_current_that_follows_the_output_is_read_at_each_level():
    slope = lambda volts: 70e-6 - 2e-6 * (volts - 0.9)  # noqa: E731
    up = pumpmatch.state_currents(record("up", slope), "up")
    assert up == pytest.approx(slope(np.array(GRID)), rel=1e-9)


def test_a_settled_tail_is_read_and_a_slow_one_fails():
    up = pumpmatch.state_currents(record("up", flat(70e-6), tail=0.01), "up")
    assert up == pytest.approx(np.full(len(GRID), 70e-6), rel=1e-6)
    _, windows = staircase(GRID, pumpmatch.START, pumpmatch.PERIOD, pumpmatch.STEP_EDGE)
    time = np.linspace(windows[0][0], windows[0][1], 50)
    moving = 70e-6 * (1 + 1e-3 * (time - time[0]) / (time[-1] - time[0]))
    with pytest.raises(WaveError, match="moves"):
        levels(time, np.full(time.size, GRID[0]), moving, GRID[:1], windows[:1])


def test_worst_point_whichever_state_is_larger():
    bump = lambda amps: lambda volts: np.where(np.isclose(volts, 1.2), amps, 70e-6)  # noqa: E731
    up = pumpmatch.state_currents(record("up", bump(71.4e-6)), "up")
    down = pumpmatch.state_currents(record("dn", bump(69.3e-6)), "dn")
    dip = pumpmatch.state_currents(record("dn", lambda volts: np.where(np.isclose(volts, 0.5), 68.6e-6, 70e-6)),
                                   "dn")
    worst, at = mismatch_pct(np.array(GRID), up, dip)
    assert (worst, at) == (pytest.approx(200 * 1.4 / 138.6), pytest.approx(0.5))
    worst, at = mismatch_pct(np.array(GRID), up, down)
    assert (worst, at) == (pytest.approx(200 * 2.1 / 140.7), pytest.approx(1.2))
    worst, at = mismatch_pct(np.array(GRID), down, up)
    assert (worst, at) == (pytest.approx(200 * 2.1 / 140.7), pytest.approx(1.2))


def test_swapped_states_fail():
    with pytest.raises(WaveError, match="not latched"):
        pumpmatch.state_currents(record("dn", flat(70e-6)), "up")
    with pytest.raises(WaveError, match="not latched"):
        pumpmatch.state_currents(record("up", flat(70e-6)), "dn")
    with pytest.raises(WaveError, match="source"):
        magnitude(np.full(4, -70e-6), "up")
    with pytest.raises(WaveError, match="sink"):
        magnitude(np.full(4, 70e-6), "dn")


def test_a_pfd_that_resets_during_the_staircase_fails():
    late = pumpmatch.START + 30 * pumpmatch.PERIOD
    with pytest.raises(WaveError, match="not latched"):
        pumpmatch.state_currents(record("up", flat(70e-6), reset_at=late), "up")
    with pytest.raises(WaveError, match="not latched"):
        pumpmatch.state_currents(record("dn", flat(70e-6), reset_at=late), "dn")


def test_a_pfd_set_before_its_edge_fails():
    with pytest.raises(WaveError, match="both pairs off"):
        pumpmatch.state_currents(record("up", flat(70e-6), latched_early=True), "up")


def test_a_glitch_on_either_pair_fails():
    time = np.linspace(0, 1e-6, 101)
    on = np.full(time.size, 1.3)
    off = np.full(time.size, -1.3)
    latched(time, on, off, "up", 0, 1e-6, 0.5)
    for index in (10, 90):
        glitch = on.copy()
        glitch[index] = 0.2
        with pytest.raises(WaveError):
            latched(time, glitch, off, "up", 0, 1e-6, 0.5)
        rising = off.copy()
        rising[index] = -0.2
        with pytest.raises(WaveError):
            latched(time, on, rising, "up", 0, 1e-6, 0.5)
    with pytest.raises(WaveError):
        idle(time, off, on, 0, 1e-6, 0.5)


def test_a_run_short_of_the_staircase_fails():
    short = pumpmatch.START + 40 * pumpmatch.PERIOD
    with pytest.raises(WaveError, match="before the staircase ends"):
        pumpmatch.state_currents(record("up", flat(70e-6), stop=short), "up")


def test_an_output_off_its_level_fails():
    columns = record("up", flat(70e-6))
    columns["v(out)"] = columns["v(out)"] * 0.99
    with pytest.raises(WaveError, match="not at"):
        pumpmatch.state_currents(columns, "up")


def test_missing_and_garbled_records_fail(tmp_path):
    columns = record("up", flat(70e-6))
    del columns["vdn"]
    with pytest.raises(WaveError):
        pumpmatch.state_currents(columns, "up")
    with pytest.raises(WaveError):
        wave.read(tmp_path / "pumpmatch_up.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out) i(vout) vup vdn\n0 0.3 7e-05 -1.3 -1.1\n1e-9 0.3 nonsense -1.3 -1.1\n")
    with pytest.raises(WaveError):
        wave.read(garbled)
    with pytest.raises(WaveError):
        levels([0, 1e-9], [0.3, 0.3], [np.nan, 7e-5], GRID[:1], [(0, 1e-9)])
    with pytest.raises(WaveError):
        staircase([0.5, 0.4], 1e-6, 1e-7, 1e-9)
    with pytest.raises(WaveError):
        latched([0, 1], [1, 1], [-1, -1], "both", 0, 1, 0.5)


def test_deck_drives_the_pump_from_the_pfd_and_steps_its_output():
    text = pumpmatch.deck("h.spice", "n.spice")
    assert ".include h.spice" in text and ".include n.spice" in text
    pfd = re.search(r"(?m)^Xpfd (.*) pfd$", text).group(1).split()
    pump = re.search(r"(?m)^Xcp (.*) cp$", text).group(1).split()
    assert pfd[6:10] == pump[2:6] == ["up", "upb", "dn", "dnb"]
    sources = [line.split()[1:3] for line in text.splitlines() if re.match(r"[VIEGBR]", line)]
    assert not any(net in ("up", "upb", "dn", "dnb") for nets in sources for net in nets)
    assert not re.search(r"(?m)^\s*dc ", text)
    assert text.count("\ntran ") == 2 and "alterparam sref=0\nalterparam sdiv=1" in text
    assert "Iibcp vdd ib_cp 2e-05" in text and "Iibpfd vdd ib_pfd 2e-05" in text
    assert "Rvmid vmidsrc vmid 94k" in text
    levels_in_deck = [float(word) for word in re.search(r"(?m)^Vout out 0 pwl\((.*)\)$", text).group(1).split()[1::2]]
    assert min(levels_in_deck) == pytest.approx(0.3) and max(levels_in_deck) == pytest.approx(1.5)
