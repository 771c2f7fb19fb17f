import math
import pathlib

import numpy as np


class WaveError(RuntimeError):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed sample ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a sample is not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: the scale is not monotonic")
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise WaveError(f"no vector {name} among {sorted(columns)}") from None


def emit(name, value, digits=6):
    """Print a figure as signoff reads it; a figure that is not finite is an error."""
    value = float(value)
    if not math.isfinite(value):
        raise WaveError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}")
