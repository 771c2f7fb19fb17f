import numpy as np

from meas.wave import WaveError


def _times(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise WaveError(f"{name}: need a list of at least {least} times")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{name}: a time is not finite")
    if np.any(np.diff(values) <= 0):
        raise WaveError(f"{name}: times are not increasing")
    return values


def cycle_counts(vco_edges, div_edges):
    """Input rising edges inside each divided cycle, the cycle running from one divided edge to the next."""
    vco = _times("vco edges", vco_edges, 2)
    div = _times("divided edges", div_edges, 2)
    period = np.median(np.diff(vco))
    if div[0] < vco[0] or div[-1] > vco[-1] + period:
        raise WaveError("divided edges reach outside the input edges")
    # an input edge at the same instant as a divided edge belongs to the cycle it ends
    upto = np.searchsorted(vco, div, side="right")
    return np.diff(upto)


def count_errors(vco_edges, div_edges, requested):
    """Divided cycles whose input count differs from the ratio requested for that cycle."""
    counts = cycle_counts(vco_edges, div_edges)
    requested = np.asarray(requested, dtype=float)
    if requested.shape != counts.shape:
        raise WaveError(f"{requested.size} requested ratios for {counts.size} divided cycles")
    if not np.all(np.isfinite(requested)) or np.any(requested <= 0):
        raise WaveError("a requested ratio is not a positive number")
    return int(np.count_nonzero(counts != requested))


def ratio_in_force(div_edges, change_times, ratios, initial):
    """Ratio on the divider inputs at each divided edge, except the last, from the times the inputs changed."""
    div = _times("divided edges", div_edges, 2)
    changes = np.asarray(change_times, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if changes.shape != ratios.shape or changes.ndim != 1:
        raise WaveError("each input change needs exactly one ratio")
    if changes.size and (not np.all(np.isfinite(changes)) or np.any(np.diff(changes) <= 0)):
        raise WaveError("input change times are not increasing")
    table = np.concatenate(([float(initial)], ratios))
    return table[np.searchsorted(changes, div[:-1], side="left")]


def safe_window(delays, errors):
    """Widest run of neighbouring delays, in sorted order, that all gave no error: (first, last)."""
    delays = np.asarray(delays, dtype=float)
    errors = np.asarray(errors)
    if delays.ndim != 1 or delays.size == 0 or delays.shape != errors.shape:
        raise WaveError("need one error count for each delay")
    if not np.all(np.isfinite(delays)) or np.unique(delays).size != delays.size:
        raise WaveError("delays must be finite and distinct")
    order = np.argsort(delays)
    delays, errors = delays[order], errors[order]
    best = None
    start = None
    for index, clean in enumerate(errors == 0):
        if clean and start is None:
            start = index
        if start is not None and (not clean or index == delays.size - 1):
            stop = index if clean else index - 1
            if best is None or delays[stop] - delays[start] > best[1] - best[0]:
                best = (float(delays[start]), float(delays[stop]))
            start = None
    if best is None:
        raise WaveError("every delay gave a count error")
    return best
