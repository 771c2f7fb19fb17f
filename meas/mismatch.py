import numpy as np

from meas.wave import WaveError


def _checked(volts, *currents):
    volts = np.asarray(volts, dtype=float)
    arrays = [np.asarray(current, dtype=float) for current in currents]
    if volts.ndim != 1 or volts.size < 2:
        raise WaveError("the sweep needs two points or more")
    for array in arrays:
        if array.shape != volts.shape:
            raise WaveError("currents and sweep voltages differ in length")
        if not np.all(np.isfinite(array)):
            raise WaveError("a current is not finite")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise WaveError("sweep voltages must rise monotonically")
    return volts, arrays


def value_at(volts, values, at):
    """Linear interpolation of a swept quantity at one output voltage inside the sweep."""
    volts, (values,) = _checked(volts, values)
    if not volts[0] <= at <= volts[-1]:
        raise WaveError(f"{at} V lies outside the sweep {volts[0]} to {volts[-1]} V")
    return float(np.interp(at, volts, values))


def mismatch_pct(volts, up, down, low=0.4, high=1.4):
    """Worst |Iup - Idn| / mean(Iup, Idn) in percent over low..high, and the voltage where it occurs.
    Both currents are magnitudes from sweeps over the same output voltages."""
    volts, (up, down) = _checked(volts, up, down)
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise WaveError(f"the sweep {volts[0]} to {volts[-1]} V does not cover {low} to {high} V")
    if np.any(up <= 0) or np.any(down <= 0):
        raise WaveError("a pump current is zero or of the wrong sign")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    error = 200 * np.abs(up[inside] - down[inside]) / (up[inside] + down[inside])
    worst = int(np.argmax(error))
    return float(error[worst]), float(volts[inside][worst])
