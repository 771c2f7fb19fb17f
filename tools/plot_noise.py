import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

LABELS = {"vco": "oscillator", "pump": "pump", "lpf": "filter resistors", "taps": "varactor taps",
          "ldo": "regulator (pushing)", "modulator": "modulator", "reference": "reference (assumed)",
          "refbuf": "reference buffer", "total": "total"}


def load(path):
    """Frequencies and {source: dBc/Hz} from the budget's phase_noise.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "freq_hz" not in rows[0] or "total_dbc_hz" not in rows[0]:
        raise ValueError(f"{path}: not a phase-noise table")
    names = [key[:-len("_dbc_hz")] for key in rows[0] if key.endswith("_dbc_hz")]
    try:
        freq = [float(row["freq_hz"]) for row in rows]
        levels = {name: [float(row[f"{name}_dbc_hz"]) for row in rows] for name in names}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if any(not math.isfinite(value) for series in levels.values() for value in series):
        raise ValueError(f"{path}: a level is not finite")
    return freq, levels


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from the jitter budget")
    parser.add_argument("csv", type=pathlib.Path, help="phase_noise.csv from the model bench's jitter folder")
    parser.add_argument("--run", required=True, help="the command that made the table, for the title")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("plots/phase_noise.png"))
    args = parser.parse_args()
    try:
        freq, levels = load(args.csv)
    except (OSError, ValueError) as error:
        sys.exit(str(error))

    figure, axes = plt.subplots(figsize=(7, 4.6), dpi=90)
    for name, series in levels.items():
        # the total goes wide and underneath, so a source that makes all of it stays visible
        style = {"color": "0.7", "linewidth": 4, "zorder": 1} if name == "total" else {"linewidth": 1, "zorder": 2}
        axes.semilogx(freq, series, label=LABELS.get(name, name), **style)
    axes.set_ylim(max(min(levels["total"]) - 60, -200), max(levels["total"]) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, tt, estimate from .noise and the impulse sensitivity\n{args.run}",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
