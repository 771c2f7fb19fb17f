import csv
import dataclasses
import itertools
import pathlib
import re

import numpy as np

from model import loop_eq

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_FILE = ROOT / "rtl" / "trim_default.svh"
BANDS = 16
CODES = 4
LINE = re.compile(r"(?m)^\s*localparam\s+logic\s*\[31:0\]\s*TRIM_DEFAULT\s*=\s*32'h([0-9A-Fa-f_]+)\s*;")

# pump current of each trim code against code 0: 7 units, then 1 and 2 switched units
UNITS = 7
STEP_UNITS = (0, 1, 2, 3)
ICP0 = 70.5e-6  # code 0 at vmid, tt (cpmatch bench, schematic)

# loop rows and the spread judged around each corner
BW_LIMITS = (0.6e6, 1.6e6)
PEAKING_LIMIT = 1.5
ICP_R1 = (0.92, 1.08)
N_RANGE = (24.68, 25.8)
FREF = 100e6
LOCK_WINDOW = 30e6  # lock points of a band: within this of its frequency at vmid, as the vco bench takes them
VTUNE_LOAD = (1.4e-12, 1.85e-12)  # oscillator's taps on vtune, 1.4 to 0.4 V
R1_C1 = {"tt": 1.0, "slow": 1.14 * 1.115, "fast": 0.85 * 0.89}  # res and cap corners of the kit


class TrimError(ValueError):
    pass


# TABLE FILE
def parse(text):
    """The 32-bit TRIM_DEFAULT value of an SystemVerilog include, as an integer."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise TrimError(f"expected one TRIM_DEFAULT line, found {len(found)}")
    digits = found[0].replace("_", "")
    if len(digits) != 8:
        raise TrimError(f"TRIM_DEFAULT has {len(digits)} hex digits, not 8")
    return int(digits, 16)


def unpack(value):
    if not 0 <= value < 1 << 32:
        raise TrimError(f"{value} is not a 32-bit value")
    return [value >> (2 * band) & 3 for band in range(BANDS)]


def pack(codes):
    codes = list(codes)
    if len(codes) != BANDS or any(code not in range(CODES) for code in codes):
        raise TrimError(f"need {BANDS} codes of 0 to 3, not {codes}")
    return sum(code << (2 * band) for band, code in enumerate(codes))


def line(codes):
    return f"localparam logic [31:0] TRIM_DEFAULT = 32'h{pack(codes):08X};  // band b uses bits [2b+1:2b]"


def table(path=DEFAULT_FILE):
    """Pump trim code of each band, 0 to 15, from the default table of the logic."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    return unpack(parse(path.read_text()))


def code_for(band, path=DEFAULT_FILE):
    if band not in range(BANDS):
        raise TrimError(f"band {band} is not 0 to {BANDS - 1}")
    return table(path)[band]


def bits(code):
    """(trim1, trim0) of a code."""
    if code not in range(CODES):
        raise TrimError(f"trim code {code} is not 0 to {CODES - 1}")
    return code >> 1 & 1, code & 1


# CHOICE BY THE LOOP EQUATIONS
@dataclasses.dataclass(frozen=True)
class Gain:
    corner: str
    temp: float
    band: int
    low: float  # Hz/V, smallest gain over the band's lock points
    high: float
    freq: float  # Hz, at vmid

    def ratios(self, fref=FREF, window=LOCK_WINDOW, n=N_RANGE):
        """Division ratios, within n, whose target lies among this band's lock points; None when the
        band is never used at this corner."""
        low, high = max(n[0], (self.freq - window) / fref), min(n[1], (self.freq + window) / fref)
        return (low, high) if low <= high else None


def read_gains(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            try:
                rows.append(Gain(row["corner"], float(row["temp"]), int(row["band"]),
                                 float(row["kvco_low_mhz_v"]) * 1e6, float(row["kvco_high_mhz_v"]) * 1e6,
                                 float(row["freq_vmid_ghz"]) * 1e9))
            except (KeyError, TypeError, ValueError) as error:
                raise TrimError(f"{path}: unparsed row {row} ({error})") from None
    check_gains(rows)
    return rows


def gains_from_curves(path, vmid):
    """Lock-point gains of every corner, temperature and band in a vco_tuning.csv of the vco bench,
    with the lock points taken about vmid as that bench takes them."""
    from meas import tuning

    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                corner = row["corner"].split("_temp")[0]  # signoff names a corner with its temperature
                key = (corner, float(row["temp"]), int(row["band"]))
                curves.setdefault(key, []).append((float(row["vtune"]), float(row["freq_ghz"]) * 1e9))
            except (KeyError, TypeError, ValueError) as error:
                raise TrimError(f"{path}: unparsed row {row} ({error})") from None
    rows = []
    for (corner, temp, band), points in sorted(curves.items()):
        points.sort()
        volts, freqs = np.array([p[0] for p in points]), np.array([p[1] for p in points])
        low, high = tuning.lock_gain(volts, freqs, vmid)
        rows.append(Gain(corner, temp, band, float(low), float(high), float(np.interp(vmid, volts, freqs))))
    check_gains(rows)
    return rows


def write_gains(path, rows, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m model.trim extract from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "band", "kvco_low_mhz_v", "kvco_high_mhz_v", "freq_vmid_ghz"])
        for row in rows:
            writer.writerow([row.corner, f"{row.temp:g}", row.band, f"{row.low / 1e6:.2f}", f"{row.high / 1e6:.2f}",
                             f"{row.freq / 1e9:.5f}"])


def check_gains(rows):
    if not rows:
        raise TrimError("no oscillator gains")
    for row in rows:
        if row.band not in range(BANDS) or not 0 < row.low <= row.high or row.corner not in R1_C1 or row.freq <= 0:
            raise TrimError(f"bad gain row {row}")
    missing = sorted(set(range(BANDS)) - {row.band for row in rows})
    if missing:
        raise TrimError(f"no gains for bands {missing}")


def worst(icp, kvcos, r1_c1, n=N_RANGE, icp_r1=ICP_R1, loads=VTUNE_LOAD):
    """Lowest and highest bandwidth and the largest peaking of the kit filter over the given gains,
    Icp R1 spread, N range and oscillator load on vtune."""
    low, high, peaking = np.inf, 0.0, 0.0
    for kvco, product, ratio, load in itertools.product(kvcos, icp_r1, n, loads):
        base = dataclasses.replace(loop_eq.FIRST_CUT, c3=loop_eq.FIRST_CUT.c3 + load)
        loop = loop_eq.Loop(icp * product, kvco, ratio, base.scaled(capacitance=r1_c1))
        width = loop_eq.bandwidth(loop)
        low, high = min(low, width), max(high, width)
        peaking = max(peaking, loop_eq.peaking_db(loop))
    return low, high, peaking


def margin(figures):
    """Room left to the nearer bandwidth limit, as a ratio in dB-like log units; negative when out."""
    low, high, peaking = figures
    room = min(np.log(low / BW_LIMITS[0]), np.log(BW_LIMITS[1] / high))
    return room if peaking <= PEAKING_LIMIT else min(room, -1.0)


def evaluate(gains, ratios, icp0=ICP0, used=True, **spread):
    """figures[band][code] = (bw_min, bw_max, peaking) over every corner and temperature. With used,
    a band is judged only where some N in range targets its lock points, and is None where none does;
    otherwise every band is judged at every corner over the whole N range. spread may narrow the
    Icp R1 and load axes of worst()."""
    check_gains(gains)
    if len(ratios) != CODES:
        raise TrimError(f"need {CODES} current ratios")
    figures = {}
    for band in range(BANDS):
        rows = [(row, row.ratios() if used else N_RANGE) for row in gains if row.band == band]
        rows = [(row, ratios_used) for row, ratios_used in rows if ratios_used is not None]
        if not rows:
            figures[band] = None
            continue
        figures[band] = {}
        for code, ratio in enumerate(ratios):
            low, high, peaking = np.inf, 0.0, 0.0
            for row, ratios_used in rows:
                found = worst(icp0 * ratio, (row.low, row.high), R1_C1[row.corner], n=ratios_used, **spread)
                low, high, peaking = min(low, found[0]), max(high, found[1]), max(peaking, found[2])
            figures[band][code] = (low, high, peaking)
    return figures


def passes(figures):
    low, high, peaking = figures
    return BW_LIMITS[0] <= low and high <= BW_LIMITS[1] and peaking <= PEAKING_LIMIT


def choose(figures, every=None):
    """For each band the code with the most room to the bandwidth limits, among the codes that keep
    the band inside the rows wherever it is used; the room is taken over every corner and the whole
    N range (every) when given, so a band also holds where only a shifted oscillator would use it.
    The lower code wins a tie, and a band never used keeps code 0."""
    codes = []
    for band in range(BANDS):
        if figures[band] is None:
            codes.append(0)
            continue
        candidates = [code for code in range(CODES) if passes(figures[band][code])] or list(range(CODES))
        judged = every[band] if every is not None and every[band] is not None else figures[band]
        codes.append(max(candidates, key=lambda code: (margin(judged[code]), -code)))
    return codes


def nominal_ratios():
    return [(UNITS + units) / UNITS for units in STEP_UNITS]


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="pump trim table from the loop equations")
    commands = parser.add_subparsers(dest="command", required=True)
    extract = commands.add_parser("extract", help="lock-point gains from vco bench curves")
    extract.add_argument("out")
    extract.add_argument("runs", nargs="+", help="vco_tuning.csv:VMID of each vco bench run")
    pick = commands.add_parser("choose", help="trim code of each band")
    pick.add_argument("gains", help="CSV of the oscillator's gain at the lock points by corner, temperature and band")
    pick.add_argument("--ratios", type=float, nargs=CODES, help="pump current of codes 0-3 against code 0")
    pick.add_argument("--icp", type=float, default=ICP0, help="code 0 pump current (A)")
    args = parser.parse_args(argv)
    if args.command == "extract":
        rows = []
        for run in args.runs:
            path, _, vmid = run.rpartition(":")
            rows += gains_from_curves(path, float(vmid))
        runs = " ".join(pathlib.Path(run.rpartition(":")[0]).parent.name for run in args.runs)
        write_gains(args.out, rows, f"vco_tuning.csv of the vco bench runs {runs}")
        return
    ratios = args.ratios or nominal_ratios()
    gains = read_gains(args.gains)
    figures = evaluate(gains, ratios, args.icp)
    every = evaluate(gains, ratios, args.icp, used=False)
    codes = choose(figures, every)
    print("| band | code | where used: bandwidth (MHz) | peaking (dB) | every corner and N: bandwidth (MHz) | peaking (dB) |")
    print("|---|---|---|---|---|---|")
    for band, code in enumerate(codes):
        low, high, peaking = every[band][code]
        text = f"{low / 1e6:.3f} to {high / 1e6:.3f} | {peaking:.2f}"
        if figures[band] is None:
            print(f"| {band} | {code} | not used | | {text} |")
            continue
        used_low, used_high, used_peaking = figures[band][code]
        print(f"| {band} | {code} | {used_low / 1e6:.3f} to {used_high / 1e6:.3f} | {used_peaking:.2f} | {text} |")
    print(line(codes))


if __name__ == "__main__":
    main()
