import numpy as np

from meas.wave import WaveError


def crossings(time, volts, level, direction="rise", hysteresis=0.05):
    """Interpolated times where volts crosses level, rearmed only after it has gone hysteresis past it the other way."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("time and voltage must be arrays of equal length, two samples or more")
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction {direction!r} is neither rise nor fall")
    sign = 1.0 if direction == "rise" else -1.0
    signal = sign * (volts - level)
    armed = signal[0] < -hysteresis
    found = []
    for index in range(1, signal.size):
        if not armed:
            armed = signal[index] < -hysteresis
            continue
        if signal[index - 1] < 0 <= signal[index]:
            step = signal[index] - signal[index - 1]
            found.append(time[index - 1] + (time[index] - time[index - 1]) * (-signal[index - 1]) / step)
            armed = False
    return np.array(found)


def period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges, so no period")
    return float(np.mean(np.diff(edges)))
