import math

import numpy as np

from meas.wave import WaveError


HARMONICS = 8


def _fit(time, signal, freq, start):
    """Least-squares fit of a line and the first harmonics of freq to the samples after start, on a
    uniform grid. Returns the grid, the samples on it and the coefficients (offset, slope, then a cosine
    and a sine term for each harmonic)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise WaveError("time and signal must be arrays of equal length")
    if not np.all(np.isfinite(signal)):
        raise WaveError("a sample is not finite")
    if start < time[0] or time[-1] - start < 1 / freq:
        raise WaveError("the window holds less than one cycle of the record")
    cycles = max(1, int(round((time[-1] - start) * freq)))
    grid = np.linspace(start, time[-1], 64 * cycles + 1)
    values = np.interp(grid, time, signal)
    columns = [np.ones_like(grid), grid - grid[0]]
    for order in range(1, HARMONICS + 1):
        phase = 2 * np.pi * freq * order * grid
        columns += [np.cos(phase), np.sin(phase)]
    coefficients = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    return grid, values, coefficients


def cycle_average(time, signal, edges):
    """Mean of the signal over each interval between successive edges (a carrier's cycles), placed at
    the interval's midpoint. Averaging over whole carrier cycles removes the carrier and its harmonics
    before the record is fitted, so they cannot alias into a slower tone."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise WaveError("time and signal must be arrays of equal length")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) < 0):
        raise WaveError("the record is not finite or not in time order")
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise WaveError("the carrier needs three rising edges or more, in time order")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveError("carrier edges lie outside the record")
    # running integral, exact for the piecewise-linear record between the simulator's points
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    at_edges = np.interp(edges, time, integral)
    means = np.diff(at_edges) / np.diff(edges)
    return (edges[1:] + edges[:-1]) / 2, means


def averaged_tone(time, signal, freq, cycles, edges):
    """Peak amplitude of the component at freq over the last whole cycles of the record, fitted on the
    carrier-cycle averages with a linear drift and the tone's harmonics. The averaging window's own
    loss at freq (sinc of the mean carrier period) is divided out."""
    if freq <= 0 or cycles < 1:
        raise WaveError("the tone needs a positive frequency and one cycle or more")
    middle, means = cycle_average(time, signal, edges)
    period = float(np.mean(np.diff(edges)))
    if period * freq > 0.25:
        raise WaveError("the carrier is not fast enough against the tone")
    stop = float(middle[-1])
    start = stop - cycles / freq
    if start < middle[0]:
        raise WaveError(f"{cycles} cycles at {freq:.4g} Hz are longer than the averaged record")
    inside = middle >= start
    grid, values = middle[inside], means[inside]
    if grid.size < 4 * (2 + 2 * HARMONICS) or period * freq * (HARMONICS + 1) > 0.5:
        raise WaveError("too few carrier cycles in the window for the fit")
    columns = [np.ones_like(grid), grid - grid[0]]
    for order in range(1, HARMONICS + 1):
        phase = 2 * np.pi * freq * order * grid
        columns += [np.cos(phase), np.sin(phase)]
    coefficients = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    loss = np.sinc(freq * period)  # numpy's sinc is sin(pi x) / (pi x)
    return float(math.hypot(coefficients[2], coefficients[3]) / loss)


def tone_amplitude(time, signal, freq, cycles):
    """Peak amplitude of the component at freq over the last whole cycles of the record, fitted
    together with a linear drift and the tone's harmonics."""
    if freq <= 0 or cycles < 1:
        raise WaveError("the tone needs a positive frequency and one cycle or more")
    time = np.asarray(time, dtype=float)
    if time.size < 3:
        raise WaveError("the record is too short")
    start = time[-1] - cycles / freq
    if start < time[0]:
        raise WaveError(f"{cycles} cycles at {freq:.4g} Hz are longer than the record")
    _, _, coefficients = _fit(time, signal, freq, start)
    return float(math.hypot(coefficients[2], coefficients[3]))


def ripple_pp(time, signal, start, freq):
    """Peak-to-peak of the signal after start, with the linear drift of the same fit removed."""
    time = np.asarray(time, dtype=float)
    if time.size < 3 or (time >= start).sum() < 3:
        raise WaveError("fewer than three samples after the start of the ripple window")
    grid, values, coefficients = _fit(time, signal, freq, start)
    values = values - coefficients[0] - coefficients[1] * (grid - grid[0])
    return float(values.max() - values.min())


def reference_spur_dbc(kvco, amplitude, fref):
    """Narrow-band FM sideband of a tone of the given amplitude on vtune: 20 log10(Kvco A / (2 fref)),
    with Kvco in Hz/V."""
    if kvco <= 0 or fref <= 0:
        raise WaveError("Kvco and fref must be positive")
    if amplitude <= 0:
        raise WaveError("the ripple tone has no amplitude")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle crosses zero, by linear interpolation between the
    two neighbouring points that bracket it."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise WaveError("offsets and charges must pair up, two or more")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    for index in range(offsets.size - 1):
        first, second = charges[index], charges[index + 1]
        if first == 0:
            return float(offsets[index])
        if first * second < 0:
            return float(offsets[index] - first * (offsets[index + 1] - offsets[index]) / (second - first))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise WaveError("the net charge does not change sign over the offsets tried")
