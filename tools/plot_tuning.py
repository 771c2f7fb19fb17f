import argparse
import csv
import pathlib
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image


def load(paths):
    curves = defaultdict(lambda: ([], []))
    corners = set()
    for path in paths:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                key = (float(row["temp"]), int(row["band"]))
                curves[key][0].append(float(row["vtune"]))
                curves[key][1].append(float(row["freq_ghz"]))
                corners.add(row["corner"].split("_temp")[0])
    if not curves:
        sys.exit(f"{', '.join(map(str, paths))}: no tuning points")
    return curves, ", ".join(sorted(corners)) or "unnamed corner"


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from the vco bench's CSV")
    parser.add_argument("csv", type=pathlib.Path, nargs="+", help="vco_tuning.csv of one or more runs")
    parser.add_argument("--run", required=True, help="the command that made the CSV, for the title")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("plots/vco_tuning.png"))
    args = parser.parse_args()

    curves, corner = load(args.csv)
    temps = sorted({temp for temp, _ in curves})
    styles = dict(zip(temps, ["-", "--"]))
    figure, axes = plt.subplots(figsize=(7, 4.6), dpi=90)
    colours = plt.get_cmap("viridis")
    for (temp, band), (vtune, freq) in sorted(curves.items()):
        axes.plot(vtune, freq, styles.get(temp, ":"), color=colours(band / 15), linewidth=1,
                  label=f"{temp:g} C" if band == 0 else None)
    axes.axhspan(2.46, 2.58, color="0.85", zorder=0, label="2.46-2.58 GHz")
    axes.axvline(0.9, color="0.5", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, bands 0 (top) to 15, corner {corner}, schematic\n{args.run}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
