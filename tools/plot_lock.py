import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import edges, phase, wave


def main():
    parser = argparse.ArgumentParser(description="Lock transient from the lock bench's waveform")
    parser.add_argument("waves", type=pathlib.Path, help="loop.txt written by the lock bench")
    parser.add_argument("--run", required=True, help="the command that made the waveform, for the title")
    parser.add_argument("--source", default="schematic, PFD and pump extracted",
                        help="which netlists the run simulated, for the title")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("plots/lock_transient.png"))
    args = parser.parse_args()

    columns = wave.read(args.waves)
    time = wave.column(columns, "time")
    level = args.vdd / 2
    reference = edges.crossings(time, wave.column(columns, "v(clk_ref)"), level, "rise", 0.1 * args.vdd)
    divided = edges.crossings(time, wave.column(columns, "v(clk_div)"), level, "rise", 0.1 * args.vdd)
    pairs, errors = phase.phase_errors(reference, divided)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), dpi=90, sharex=True)
    upper.plot(pairs * 1e6, errors * 1e9, ".-", markersize=3, linewidth=0.7)
    for bound in (-1.2, 1.2):
        upper.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("phase error (ns)")
    upper.grid(alpha=0.3)
    lower.plot(time * 1e6, wave.column(columns, "v(vtune)"), linewidth=0.8, label="vtune")
    lower.plot(time * 1e6, wave.column(columns, "v(lock)") / args.vdd * 0.1 + lower.get_ylim()[0], linewidth=0.8,
               label="lock (scaled)")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("vtune (V)")
    lower.grid(alpha=0.3)
    lower.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Lock transient, transistor loop ({args.source})\n{args.run}", fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
