import numpy as np

from meas.wave import WaveError


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise WaveError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise WaveError(f"a {name} edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise WaveError(f"{name} edges are not in increasing order")
    return edges


def phase_errors(reference, divided):
    """Reference edge time and phase error (divided minus reference, s) for each divided edge.

    Each divided edge is paired with the nearest reference edge, so the error is positive when the
    divided edge lags. Divided edges more than half a reference period outside the span of the
    reference edges have no partner and are left out.
    """
    reference = _edges("reference", reference)
    divided = _edges("divided", divided)
    if reference.size < 2:
        raise WaveError("fewer than two reference edges, so no reference period")
    half = 0.5 * float(np.median(np.diff(reference)))
    divided = divided[(divided >= reference[0] - half) & (divided <= reference[-1] + half)]
    if divided.size == 0:
        raise WaveError("no divided edge lies within the reference edges")
    after = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    before = after - 1
    nearest = np.where(divided - reference[before] <= reference[after] - divided, before, after)
    return reference[nearest], divided - reference[nearest]


def residual(errors, cycles=32):
    """Largest |phase error| over the last cycles entries."""
    errors = np.asarray(errors, dtype=float)
    if cycles < 1:
        raise WaveError("residual needs at least one cycle")
    if errors.ndim != 1 or errors.size < cycles:
        raise WaveError(f"{errors.size} phase errors, fewer than the {cycles} cycles asked for")
    if not np.all(np.isfinite(errors[-cycles:])):
        raise WaveError("a phase error is not finite")
    return float(np.max(np.abs(errors[-cycles:])))


def settling_time(times, errors, window, start=0.0):
    """Time from start to the first cycle after which |phase error| never exceeds window again."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise WaveError("phase error times and values must be non-empty arrays of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise WaveError("a phase error or its time is not finite")
    if window <= 0:
        raise WaveError("settling window must be positive")
    outside = np.flatnonzero(np.abs(errors) > window)
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == errors.size - 1:
        raise WaveError("phase error is still outside the window at the last cycle")
    return float(times[outside[-1] + 1] - start)


def net_charge(time, current, start, stop):
    """Charge (C) of current between start and stop, by the trapezoid rule on the samples inside."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise WaveError("time and current must be arrays of equal length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise WaveError("a current sample is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"interval {start}..{stop} lies outside the waveform {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def correction_sign(preset_error, charge):
    """1 when the pump's net charge corrects a preset phase error, -1 when it adds to it, 0 for none.

    Charge is positive when it flows into the filter, which raises vtune and with a positive
    oscillator gain pulls a lagging divided edge (positive error) earlier.
    """
    preset_error = float(preset_error)
    charge = float(charge)
    if not (np.isfinite(preset_error) and np.isfinite(charge)):
        raise WaveError("preset error and charge must be finite")
    if preset_error == 0:
        raise WaveError("a preset phase error of zero has no direction to correct")
    return int(np.sign(preset_error) * np.sign(charge))


def divided_ratios(divided, frequency, tolerance=0.2):
    """Oscillator cycles in each divided period, rounded, for an oscillator near frequency (Hz)."""
    divided = _edges("divided", divided)
    if divided.size < 2:
        raise WaveError("fewer than two divided edges, so no divided period")
    if not (np.isfinite(frequency) and frequency > 0):
        raise WaveError("oscillator frequency must be positive")
    cycles = np.diff(divided) * frequency
    ratios = np.rint(cycles)
    if np.any(np.abs(cycles - ratios) > tolerance):
        raise WaveError("a divided period is no whole number of oscillator cycles")
    return ratios.astype(int)


def walk(ratios, n, frequency):
    """Displacement (s) of each divided edge from its ideal place by the ratio sequence, 0 at the first edge."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise WaveError("no ratios to walk")
    if not (n > 0 and frequency > 0):
        raise WaveError("N and the oscillator frequency must be positive")
    return np.concatenate(([0.0], np.cumsum(ratios - n) / frequency))


def overshoot(errors, cycles=32):
    """Largest swing past the final value (mean of the last cycles), as a fraction of the first excursion."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= cycles or not np.all(np.isfinite(errors)):
        raise WaveError(f"need more than {cycles} finite phase errors")
    excursion = errors - np.mean(errors[-cycles:])
    if excursion[0] == 0:
        raise WaveError("no initial phase error to settle")
    return max(0.0, -float(np.min(excursion * np.sign(excursion[0])))) / abs(excursion[0])
