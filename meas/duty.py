import numpy as np

from meas.edges import crossings
from meas.wave import WaveError


def duty_cycles(time, volts, level, hysteresis=0.05):
    """High time over period for each whole period, from one rising crossing of level to the next."""
    rises = crossings(time, volts, level, "rise", hysteresis)
    falls = crossings(time, volts, level, "fall", hysteresis)
    if rises.size < 2:
        raise WaveError("fewer than two rising edges, so no whole period")
    duties = []
    for start, stop in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} falling edges between rising edges at {start:.4g} and {stop:.4g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def duty_range(time, volts, level, hysteresis=0.05):
    duties = duty_cycles(time, volts, level, hysteresis)
    return float(duties.min()), float(duties.max())


def transition_times(time, volts, low, high, direction):
    """10-90 style edge times: from crossing one level to crossing the other, for every complete edge."""
    if not low < high:
        raise WaveError("the low level must lie below the high level")
    if direction == "rise":
        starts = crossings(time, volts, low, "rise", 0.0)
        ends = crossings(time, volts, high, "rise", 0.0)
    elif direction == "fall":
        starts = crossings(time, volts, high, "fall", 0.0)
        ends = crossings(time, volts, low, "fall", 0.0)
    else:
        raise WaveError(f"direction {direction!r} is neither rise nor fall")
    spans = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < starts.size else np.inf
        done = ends[(ends > start) & (ends < following)]
        if done.size:
            spans.append(done[0] - start)
    if not spans:
        raise WaveError(f"no complete {direction} edge between the levels")
    return np.array(spans)
