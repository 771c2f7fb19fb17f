import numpy as np

from meas.wave import WaveError

SETTLED_SPAN = 1e-6
DRIFT_LIMIT = 0.5e-3


def _trace(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape:
        raise WaveError(f"time and voltage are shaped {time.shape} and {volts.shape}, not one trace")
    if time.size < 2:
        raise WaveError(f"{time.size} samples: a trace needs two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise WaveError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("the time scale is not monotonic")
    if time[-1] <= time[0]:
        raise WaveError("the trace spans no time")
    return time, volts


def settled(time, volts, span=SETTLED_SPAN, drift_limit=DRIFT_LIMIT):
    """Mean over the trace's last span. Raises when the trace is shorter than the span or still moves
    more than drift_limit (peak to peak) within it."""
    time, volts = _trace(time, volts)
    if not span > 0:
        raise WaveError(f"a settling span of {span} s")
    start = time[-1] - span
    if start < time[0]:
        raise WaveError(f"the trace lasts {time[-1] - time[0]:.3g} s, less than the {span:.3g} s settling span")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"fewer than two samples in the last {span:.3g} s")
    drift = float(np.ptp(volts[inside]))
    if drift > drift_limit:
        raise WaveError(f"the level still moves {drift * 1e3:.3g} mV over the last {span * 1e6:.3g} us "
                        f"(at most {drift_limit * 1e3:.3g} mV): the run is too short to settle")
    return float(np.mean(volts[inside]))


def value_at(time, volts, instant):
    """The trace at one instant, linear between samples."""
    time, volts = _trace(time, volts)
    if not (np.isfinite(instant) and time[0] <= instant <= time[-1]):
        raise WaveError(f"{instant:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(instant, time, volts))


def worst_departure(time, volts, level, start, stop):
    """Largest |volts - level| from start to stop, the ends interpolated, with its sign and instant."""
    time, volts = _trace(time, volts)
    if not np.isfinite(level):
        raise WaveError(f"the reference level {level} is not finite")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise WaveError(f"the window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"the window {start:.6g} to {stop:.6g} s is not inside the run "
                        f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    errors = np.concatenate(([np.interp(start, time, volts)], volts[inside], [np.interp(stop, time, volts)])) - level
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(instants[worst])
