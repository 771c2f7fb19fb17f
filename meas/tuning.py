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


def phasor(time, values, frequency, start, cycles):
    """Complex amplitude of values at frequency over whole cycles from start, as a cos + b sin gives a - jb."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise WaveError("time and values must be equal arrays of four samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise WaveError("samples must be finite with time rising")
    if not (frequency > 0 and cycles >= 1):
        raise WaveError("frequency and cycles must be positive")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop:
        raise WaveError(f"samples cover {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise WaveError("fewer than 16 samples a cycle")
    grid = np.concatenate(([start], time[inside], [stop]))
    signal = np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * (grid - start))
    area = np.sum((signal[1:] + signal[:-1]) * np.diff(grid)) / 2
    return complex(2 * area * frequency / cycles)


def admittance(time, volts, current, frequency, start, cycles):
    """Current over voltage at frequency, for a current that flows into the load."""
    voltage = phasor(time, volts, frequency, start, cycles)
    if abs(voltage) < 1e-6:
        raise WaveError("no voltage at that frequency")
    return phasor(time, current, frequency, start, cycles) / voltage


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


def lock_interval(vtune, freq, vmid, window=30e6, low=0.4, high=1.4):
    """vtune span about vmid over which the curve stays within window of its frequency at vmid, clipped to
    low..high. The span ends where the curve first leaves the window on either side."""
    vtune, freq = _span(vtune, freq, low, high)
    centre = frequency_at(vtune, freq, vmid)
    ends = []
    for step in (-1, 1):
        edge = low if step < 0 else high
        index = int(np.searchsorted(vtune, vmid, side="left" if step > 0 else "right")) + (0 if step > 0 else -1)
        here_v, here_f = vmid, centre
        while 0 <= index < vtune.size:
            next_v, next_f = vtune[index], freq[index]
            if abs(next_f - centre) > window:
                limit = centre + window * np.sign(next_f - centre)
                edge = here_v + (next_v - here_v) * (limit - here_f) / (next_f - here_f)
                break
            here_v, here_f = next_v, next_f
            index += step
        ends.append(float(edge))
    return ends[0], ends[1]


def lock_gain(vtune, freq, vmid, window=30e6, low=0.4, high=1.4):
    """Smallest and largest gain of the curve's segments that overlap the lock interval, in Hz/V."""
    start, stop = lock_interval(vtune, freq, vmid, window, low, high)
    vtune, freq = _span(vtune, freq, low, high)
    gains = np.diff(freq) / np.diff(vtune)
    inside = (vtune[1:] > start + 1e-12) & (vtune[:-1] < stop - 1e-12)
    if not inside.any():
        raise WaveError(f"no segment of the curve overlaps the lock interval {start:.3g} to {stop:.3g} V")
    return float(gains[inside].min()), float(gains[inside].max())


def bank_figures(curves, vmid, low=0.4, high=1.4, window=30e6):
    """Figures over the bands together. curves maps band code to (vtune, freq); a higher code is a lower band."""
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise WaveError(f"bands {bands} are not two or more consecutive codes")
    spans, centres, below, above, gains, locked, central = {}, {}, [], [], [], [], []
    for band in bands:
        vtune, freq = _span(*curves[band], low, high)
        spans[band] = (freq.min(), freq.max())
        centres[band] = frequency_at(vtune, freq, vmid)
        down, up = reach(vtune, freq, vmid, low, high)
        below.append(down)
        above.append(up)
        gains.extend(kvco(vtune, freq, low, high))
        locked.extend(lock_gain(vtune, freq, vmid, window, low, high))
        central.append(gain_at(vtune, freq, vmid))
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
        "kvco_lock_min": min(locked),
        "kvco_lock_max": max(locked),
        "kvco_vmid_min": min(central),
        "kvco_vmid_max": max(central),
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
