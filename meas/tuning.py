import numpy as np

from meas.edges import crossings
from meas.wave import WaveError


def step_frequencies(time, volts, windows, minimum_cycles=10):
    """Mean frequency from rising zero crossings of a differential tank voltage in each (start, stop) window."""
    edges = crossings(time, volts, 0.0, "rise", hysteresis=0.05)
    found = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < minimum_cycles + 1:
            raise WaveError(f"{inside.size} edges between {start:.3g} s and {stop:.3g} s, "
                            f"fewer than {minimum_cycles + 1}: the oscillator is not running")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def _checked(vtune, freq):
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.ndim != 1 or vtune.shape != freq.shape or vtune.size < 2:
        raise WaveError("a tuning curve needs equal vtune and frequency arrays of two points or more")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise WaveError("a tuning curve holds a value that is not finite")
    if np.any(np.diff(vtune) <= 0):
        raise WaveError("vtune must rise from point to point")
    if np.any(freq <= 0):
        raise WaveError("a tuning curve holds a frequency that is not positive")
    return vtune, freq


def _span(vtune, freq, low, high):
    vtune, freq = _checked(vtune, freq)
    if vtune[0] > low + 1e-9 or vtune[-1] < high - 1e-9:
        raise WaveError(f"curve covers {vtune[0]:.3g} to {vtune[-1]:.3g} V, not {low} to {high} V")
    inside = (vtune >= low - 1e-9) & (vtune <= high + 1e-9)
    return vtune[inside], freq[inside]


def frequency_at(vtune, freq, point):
    vtune, freq = _checked(vtune, freq)
    if not vtune[0] <= point <= vtune[-1]:
        raise WaveError(f"{point} V lies outside the curve ({vtune[0]:.3g} to {vtune[-1]:.3g} V)")
    return float(np.interp(point, vtune, freq))


def reach(vtune, freq, vmid, low=0.4, high=1.4):
    """Lowest and highest frequency over low..high, as distances below and above the frequency at vmid."""
    vtune, freq = _span(vtune, freq, low, high)
    centre = frequency_at(vtune, freq, vmid)
    return centre - freq.min(), freq.max() - centre


def kvco(vtune, freq, low=0.4, high=1.4):
    """Gain between neighbouring points of the curve over low..high, in Hz/V."""
    vtune, freq = _span(vtune, freq, low, high)
    return np.diff(freq) / np.diff(vtune)


def gain_at(vtune, freq, point, half=0.1):
    """Gain from the frequencies half a span either side of point, in Hz/V."""
    return (frequency_at(vtune, freq, point + half) - frequency_at(vtune, freq, point - half)) / (2 * half)


def bank_figures(curves, vmid, low=0.4, high=1.4):
    """Figures over the bands together. curves maps band code to (vtune, freq); a higher code is a lower band."""
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise WaveError(f"bands {bands} are not two or more consecutive codes")
    spans, centres, below, above, gains = {}, {}, [], [], []
    for band in bands:
        vtune, freq = _span(*curves[band], low, high)
        spans[band] = (freq.min(), freq.max())
        centres[band] = frequency_at(vtune, freq, vmid)
        down, up = reach(vtune, freq, vmid, low, high)
        below.append(down)
        above.append(up)
        gains.extend(kvco(vtune, freq, low, high))
    steps, overlaps = [], []
    for band in bands[:-1]:
        step = centres[band] - centres[band + 1]
        if step == 0:
            raise WaveError(f"bands {band} and {band + 1} sit at the same frequency")
        overlap = min(spans[band][1], spans[band + 1][1]) - max(spans[band][0], spans[band + 1][0])
        steps.append(abs(step))
        overlaps.append(100.0 * overlap / abs(step))
    return {
        "fmin": min(span[0] for span in spans.values()),
        "fmax": max(span[1] for span in spans.values()),
        "band_step_max": max(steps),
        "overlap_min_pct": min(overlaps),
        "reach_below_min": min(below),
        "reach_above_min": min(above),
        "kvco_min": min(gains),
        "kvco_max": max(gains),
        "centres": centres,
    }


def drift_margin(here, there, vmid, window=30e6, low=0.4, high=1.4):
    """Worst room left when a target up to window either side of each band's vmid frequency here must still be
    reached over low..high there; negative when it is not."""
    if sorted(here) != sorted(there) or not here:
        raise WaveError("the two temperatures must hold the same bands")
    worst = None
    for band in here:
        centre = frequency_at(*_checked(*here[band]), vmid)
        vtune, freq = _span(*there[band], low, high)
        room = min(freq.max() - (centre + window), (centre - window) - freq.min())
        worst = room if worst is None else min(worst, room)
    return worst
