import numpy as np

from meas.wave import WaveError

STATES = ("up", "dn")


def staircase(grid, start, period, edge):
    """PWL points of an output stepped through grid, one level a period from start, and the read
    window at the end of each level (the last quarter of its flat part)."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise WaveError("the staircase needs two or more rising levels")
    if not 0 < edge < period / 2 or start <= 0:
        raise WaveError("each step needs an edge shorter than half its period, after time zero")
    points = [(0.0, grid[0])]
    windows = []
    for index, level in enumerate(grid):
        begin = start + index * period
        if index:
            points += [(begin, grid[index - 1]), (begin + edge, level)]
        end = begin + period
        windows.append((end - (period - edge) / 4, end))
    return points, windows


def levels(time, volts, current, grid, windows, settle=2e-4, judged=(-np.inf, np.inf)):
    """Mean current over each read window, with its output level checked against grid. A level inside
    judged whose current moves by more than settle (a share of its mean) between the two halves of its
    window fails."""
    time, volts, current = (np.asarray(values, dtype=float) for values in (time, volts, current))
    if time.ndim != 1 or volts.shape != time.shape or current.shape != time.shape:
        raise WaveError("time, voltage and current differ in length")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise WaveError("the record is not finite and monotonic in time")
    if len(windows) != len(grid):
        raise WaveError(f"{len(windows)} read windows for {len(grid)} levels")
    readings = []
    for level, (begin, end) in zip(grid, windows):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 2:
            raise WaveError(f"fewer than two samples at {level:.3f} V between {begin:.4g} and {end:.4g} s")
        if np.max(np.abs(volts[inside] - level)) > 1e-6:
            raise WaveError(f"the output is not at {level:.3f} V between {begin:.4g} and {end:.4g} s")
        values = current[inside]
        mean = float(np.mean(values))
        # halves of the window, so that a step-to-step wobble of the solver is not taken for drift
        half = values.size // 2
        drift = abs(float(np.mean(values[-half:]) - np.mean(values[:half])))
        inside_range = judged[0] - 1e-9 <= level <= judged[1] + 1e-9
        if inside_range and drift > settle * max(abs(mean), 1e-9):
            raise WaveError(f"the current at {level:.3f} V moves by {drift * 1e9:.3g} nA in its read window")
        readings.append(mean)
    return np.array(readings)


def latched(time, up_diff, dn_diff, state, begin, end, margin):
    """Check that the pfd drives the pump into state ('up' or 'dn') from begin to end: the driven pair's
    differential input above +margin and the other pair's below -margin."""
    if state not in STATES:
        raise WaveError(f"state {state!r} is not one of {STATES}")
    time, up_diff, dn_diff = (np.asarray(values, dtype=float) for values in (time, up_diff, dn_diff))
    if up_diff.shape != time.shape or dn_diff.shape != time.shape:
        raise WaveError("time and the pfd outputs differ in length")
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise WaveError(f"no pfd output samples between {begin:.4g} and {end:.4g} s")
    on, off = (up_diff, dn_diff) if state == "up" else (dn_diff, up_diff)
    if np.min(on[inside]) < margin or np.max(off[inside]) > -margin:
        raise WaveError(f"the pfd is not latched in its {state} state from {begin:.4g} to {end:.4g} s "
                        f"(on pair {np.min(on[inside]):.3f} V at least, off pair {np.max(off[inside]):.3f} V at most)")


def idle(time, up_diff, dn_diff, begin, end, margin):
    """Check that both pairs are off from begin to end (the pfd reset before its clock edge)."""
    time, up_diff, dn_diff = (np.asarray(values, dtype=float) for values in (time, up_diff, dn_diff))
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise WaveError(f"no pfd output samples between {begin:.4g} and {end:.4g} s")
    if np.max(up_diff[inside]) > -margin or np.max(dn_diff[inside]) > -margin:
        raise WaveError(f"the pfd does not hold both pairs off from {begin:.4g} to {end:.4g} s")


def magnitude(current, state):
    """Pump current as a magnitude from the source current into out (positive while the pump sources):
    the up state must source and the dn state must sink."""
    if state not in STATES:
        raise WaveError(f"state {state!r} is not one of {STATES}")
    current = np.asarray(current, dtype=float)
    value = current if state == "up" else -current
    if np.any(value <= 0):
        raise WaveError(f"the {state} state does not {'source' if state == 'up' else 'sink'} current everywhere")
    return value
