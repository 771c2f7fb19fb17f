import math

import numpy as np

from meas.wave import WaveError

HARMONICS = 3


def _integral(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def tone(time, volts, frequency, start, cycles):
    """Amplitude at frequency over whole cycles from start, fitted together with an offset and a drift.

    The fit is a continuous least-squares one, integrated over the simulator's own time points, so
    uneven steps and ripple far above frequency do not bias it. The second and third harmonics are
    fitted too, because the drift term would otherwise pass part of them into the fundamental.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 4:
        raise WaveError("time and voltage must be equal arrays of four samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise WaveError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time is not monotonic")
    if not (frequency > 0 and cycles >= 1 and float(cycles).is_integer()):
        raise WaveError("frequency must be positive and cycles a whole number")
    stop = start + cycles / frequency
    slack = 1e-3 / frequency
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveError(f"samples cover {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise WaveError("fewer than 16 samples a cycle in the window")
    grid = np.concatenate(([start], time[inside], [stop]))
    signal = np.interp(grid, time, volts)

    phase = 2 * np.pi * frequency * (grid - start)
    centred = (grid - start) * frequency - cycles / 2
    basis = [np.ones_like(grid), centred]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    gram = np.array([[_integral(a * b, grid) for b in basis] for a in basis])
    moments = np.array([_integral(a * signal, grid) for a in basis])
    weights = np.linalg.solve(gram, moments)
    return float(math.hypot(weights[2], weights[3]))


def rejection_db(supply, output):
    """Supply rejection in dB from the amplitude on the supply and the amplitude it leaves at the output."""
    supply = float(supply)
    output = float(output)
    if not (math.isfinite(supply) and math.isfinite(output)) or supply <= 0 or output <= 0:
        raise WaveError(f"amplitudes must be positive and finite (supply {supply}, output {output})")
    return 20 * math.log10(supply / output)
