import numpy as np
from scipy.interpolate import CubicSpline

from meas.wave import WaveError


def _pairs(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise WaveError(f"{name}: need two equal arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise WaveError(f"{name}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise WaveError(f"{name}: the abscissa must rise from point to point")
    return x, y


def smooth_curve(volts, hertz, step):
    """A tuning curve resampled every step volts on a not-a-knot cubic spline through its points.

    A table of coarse points read linearly gives the chord's gain between points, so the loop would
    see a gain that jumps at each point. The spline keeps the gain continuous.
    """
    volts, hertz = _pairs(volts, hertz, "tuning curve")
    if volts.size < 4:
        raise WaveError("tuning curve: a spline needs four points or more")
    if not step > 0:
        raise WaveError("tuning curve: the step must be positive")
    grid = np.linspace(volts[0], volts[-1], int(round((volts[-1] - volts[0]) / step)) + 1)
    values = CubicSpline(volts, hertz)(grid)
    if np.any(np.diff(values) <= 0):
        raise WaveError("tuning curve: the frequency does not rise with vtune everywhere")
    return grid, values


def preset_point(volts, hertz, target):
    """vtune at which a rising curve reaches target, and the curve's gain there (Hz/V)."""
    volts, hertz = _pairs(volts, hertz, "tuning curve")
    if np.any(np.diff(hertz) <= 0):
        raise WaveError("tuning curve: the frequency does not rise with vtune")
    if not hertz[0] <= target <= hertz[-1]:
        raise WaveError(f"the curve spans {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz, "
                        f"not {target / 1e9:.4f} GHz")
    vtune = float(np.interp(target, hertz, volts))
    segment = int(np.clip(np.searchsorted(volts, vtune, side="right") - 1, 0, volts.size - 2))
    gain = (hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment])
    return vtune, float(gain)


def line_fit(x, y):
    """Least-squares line through (x, y): slope, the x where it crosses zero, and the largest residual."""
    x, y = _pairs(x, y, "line fit")
    slope, offset = np.polyfit(x, y, 1)
    if abs(slope) * (x[-1] - x[0]) <= 1e-9 * np.max(np.abs(y)):
        raise WaveError("line fit: the line is flat, so it has no crossing")
    residual = float(np.max(np.abs(y - (slope * x + offset))))
    return float(slope), float(-offset / slope), residual


def lock_held(time, volts, vdd):
    """Whether the lock output rose and stayed high to the end, and the time of its last rise."""
    time, volts = _pairs(time, volts, "lock output")
    if not vdd > 0:
        raise WaveError("lock output: the supply must be positive")
    high = volts > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if rises.size == 0:
        return False, float("nan")
    held = bool(high[-1]) and (falls.size == 0 or falls[-1] < rises[-1])
    return held, float(time[rises[-1] + 1])


def divider_lag(delay, frequency):
    """Divider delay in cycles of the oscillator, for the phase-domain divider."""
    if not (np.isfinite(delay) and np.isfinite(frequency)) or delay < 0 or frequency <= 0:
        raise WaveError(f"a delay of {delay} s at {frequency} Hz gives no lag")
    lag = delay * frequency
    if lag > 8:
        raise WaveError(f"a lag of {lag:.3g} cycles is past the divider's code window")
    return float(lag)


def phase_drift(time, phase, frequency):
    """Largest drift (cycles) of a phase node from the trapezoidal integral of its own frequency.

    The first step is left out, because the phase starts integrating there with a backward Euler step.
    """
    time, phase = _pairs(time, phase, "oscillator phase")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != time.shape or not np.all(np.isfinite(frequency)):
        raise WaveError("oscillator phase: the frequency must be finite and match the time points")
    if time.size < 3:
        raise WaveError("oscillator phase: need three time points or more")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    difference = phase - integral
    return float(np.max(np.abs(difference[1:] - difference[1])))
