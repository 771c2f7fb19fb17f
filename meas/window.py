import numpy as np

from meas.wave import WaveError


def levels(time, volts, at, supply):
    """Logic levels of volts at the times in at: True above 70 % of supply, False below 30 %."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise WaveError("time and voltage must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(at))):
        raise WaveError("a sample or a sampling time is not finite")
    if at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise WaveError("a sampling time lies outside the waveform")
    sampled = np.interp(at, time, volts)
    undecided = (sampled > 0.3 * supply) & (sampled < 0.7 * supply)
    if np.any(undecided):
        first = at[np.argmax(undecided)]
        raise WaveError(f"level between 30 and 70 % of the supply at {first:.4g} s")
    return sampled >= 0.7 * supply


def threshold(errors, inside):
    """Width at which results turn from inside to outside: the midpoint of the last inside and first outside error.

    errors are magnitudes. Every inside result must lie below every outside one.
    """
    errors = np.asarray(errors, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if errors.ndim != 1 or errors.shape != inside.shape:
        raise WaveError("errors and results must be equal arrays")
    if not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise WaveError("errors must be finite magnitudes")
    if not inside.any() or inside.all():
        raise WaveError("no change from inside to outside over the errors swept")
    last_inside = errors[inside].max()
    first_outside = errors[~inside].min()
    if first_outside <= last_inside:
        raise WaveError(f"an error of {first_outside:.4g} is outside but {last_inside:.4g} is inside")
    return float((last_inside + first_outside) / 2)


def window(errors, inside):
    """Thresholds (lead, lag) from signed errors: negative when the divided edge leads, positive when it lags."""
    errors = np.asarray(errors, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if errors.ndim != 1 or errors.shape != inside.shape:
        raise WaveError("errors and results must be equal arrays")
    lead = errors < 0
    lag = errors > 0
    if not lead.any() or not lag.any():
        raise WaveError("errors of both signs are needed")
    return threshold(-errors[lead], inside[lead]), threshold(errors[lag], inside[lag])


def longest_run(flags):
    """Length of the longest stretch of True in flags."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0:
        raise WaveError("results must be a one-dimensional array of one result or more")
    if flags.dtype != bool:
        raise WaveError(f"results must be booleans, not {flags.dtype}")
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def edge_errors(reference, divided, tolerance):
    """Each divided edge minus its reference edge, paired in order: positive when the divided edge lags.

    Every reference edge must have its divided edge within tolerance, and no edge may be left over."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.ndim != 1 or divided.ndim != 1 or reference.size == 0:
        raise WaveError("edges must be one-dimensional arrays of one edge or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divided))):
        raise WaveError("an edge time is not finite")
    if reference.size != divided.size:
        raise WaveError(f"{reference.size} reference edges but {divided.size} divided edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise WaveError("edge times must increase")
    errors = divided - reference
    far = np.abs(errors) > tolerance
    if np.any(far):
        first = np.argmax(far)
        raise WaveError(f"the divided edge at {divided[first]:.4g} s is {errors[first]:.4g} s from its reference edge")
    return errors


def held_inside(errors, runs, cycles):
    """Largest magnitude among held errors whose reads stay inside for at least cycles in a row."""
    errors = np.asarray(errors, dtype=float)
    runs = np.asarray(runs)
    if errors.ndim != 1 or errors.shape != runs.shape or errors.size == 0:
        raise WaveError("held errors and their runs must be equal arrays of one block or more")
    if not np.all(np.isfinite(errors)):
        raise WaveError("a held error is not finite")
    if runs.dtype.kind not in "iu" or np.any(runs < 0):
        raise WaveError("runs must be counts of cycles")
    if cycles < 1:
        raise WaveError(f"a run of {cycles} cycles means nothing")
    kept = np.abs(errors[runs >= cycles])
    if kept.size == 0:
        raise WaveError(f"no held error reads inside for {cycles} cycles in a row")
    return float(kept.max())
