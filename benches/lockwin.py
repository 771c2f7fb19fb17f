import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, wave
from meas.edges import crossings
from meas.window import edge_errors, held_inside, levels, longest_run, window

PERIOD = 10e-9
EDGE = 80e-12
SETTLE_CYCLES = 80  # servo convergence from its DC state, errors alternating in sign as the modulator makes them
SETTLE_ERROR = 0.3e-9
SWEEP = np.round(np.arange(0.98, 1.24001, 0.02), 3) * 1e-9
TSTEP = 40e-12  # step limit between edges; the sources' breakpoints set the steps at each edge
LOAD_INWIN = "20f"  # logic input and its wire
LOAD_PUMP = "20f"  # each of up, upb, dn, dnb into a pump switch gate
BIAS_OUTPUTS = ("ib_cp", "ib_mmd", "ib_outbuf", "ib_vco", "ib_ldo")

# HELD ERRORS, DRIVEN AS THE TOP LEVEL DRIVES THE PFD
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HELD_START = 5e-9  # first reference source edge, so the hold release falls between edges
HOLD_RELEASE = 60e-9
REFERENCE_EDGE = 1e-9
DIVIDED_EDGE = 60e-12
HELD_SETTLE_CYCLES = 100
HELD = (0.80e-9, 1.15e-9, 1.21e-9, 1.25e-9, 1.30e-9)
HELD_CYCLES = 40
GAP_CYCLES = 6
LOCK_CYCLES = 32  # the logic's count of inside cycles for lock
CALIBRATION_CYCLES = 10
CALIBRATION_TRIM = 2  # cycles left out at each end of the calibration's median
READ_BEFORE = 0.2e-9
MEAN_TOLERANCE = 20e-12
WIRES = {"ib_cp": "10f", "ib_pfd": "10f", "ib_mmd": "15f", "ib_outbuf": "15f", "ib_vco": "15f",
         "ib_ldo": "10f", "ib_lockwin": "10f", "vref": "10f", "vmid": "10f"}


def errors():
    """Phase error of each reference cycle: positive when the divided edge lags."""
    settle = [SETTLE_ERROR * (1 if k % 2 else -1) for k in range(SETTLE_CYCLES)]
    sweep = [sign * magnitude for magnitude in SWEEP for sign in (1, -1)]
    return settle + sweep + [0.2e-9]


def clocks(sequence):
    """PWL points of the reference and divided clocks, half a period high, rising edges offset by the error."""
    reference, divided = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, error in enumerate(sequence, start=1):
        for points, rise in ((reference, cycle * PERIOD), (divided, cycle * PERIOD + error)):
            fall = rise + PERIOD / 2
            points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return reference, divided


def supply_and_bias():
    lines = [
        "",
        "* SUPPLY AND BIAS",
        "Vsupply vdd 0 {vdd}",
        "Vlw_vdd vdd vdd_lw 0",
        "Ren vdd en 300",
        "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
    ]
    for output in BIAS_OUTPUTS:
        # each stands for the consumer's own diode
        lines.append(f"X{output} {output} {output} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1")
    return lines


def deck(header, netlist, wavefile, sequence):
    reference, divided = clocks(sequence)
    stop = (len(sequence) + 1.5) * PERIOD

    def pwl(points):
        return " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)

    lines = [
        "* lock window threshold sweep",
        f".include {header}",
        f".include {netlist}",
        *supply_and_bias(),
    ]
    lines += [
        "",
        "* CLOCKS INTO THE PFD",
        f"Vref ref_src 0 pwl({pwl(reference)})",
        "Rref ref_src ref 50",
        f"Vdiv div_src 0 pwl({pwl(divided)})",
        "Rdiv div_src div 50",
        "Rhold 0 hold 300",
        "Xpfd vdd 0 ref div hold ib_pfd up upb dn dnb upc dnc pfd",
    ]
    for output in ("up", "upb", "dn", "dnb"):
        lines.append(f"C{output} {output} 0 {LOAD_PUMP}")
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xlockwin vdd_lw 0 upc dnc ib_lockwin inwin lockwin",
        f"Cinwin inwin 0 {LOAD_INWIN}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save inwin vlw_vdd#branch",
        f"tran {TSTEP} {stop:.6g} 0 {TSTEP}",
        "let ilw = i(vlw_vdd)",
        f"wrdata {wavefile} v(inwin) ilw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# HELD DECK
def released_cycles():
    """Reference cycles that start before the hold release."""
    return int(np.ceil((HOLD_RELEASE - HELD_START) / PERIOD))


def alternating(count):
    return [SETTLE_ERROR * (1 if k % 2 else -1) for k in range(count)]


def held_sequence():
    """Nominal errors of the cycles after the hold release, and the held blocks as (first cycle, error)."""
    sequence = alternating(HELD_SETTLE_CYCLES)
    blocks = []
    for magnitude in HELD:
        for sign in (-1, 1):
            blocks.append((len(sequence), sign * magnitude))
            sequence += [sign * magnitude] * HELD_CYCLES + alternating(GAP_CYCLES)
    return sequence, blocks


def held_clocks(sequence, offset):
    """PWL points of both clock sources: zero error under the hold, then sequence. The divided source is
    delayed by offset, the reference path's delay over the divided path's."""
    reference, divided = [(0.0, 0.0)], [(0.0, 0.0)]
    errors = [0.0] * released_cycles() + list(sequence)
    for cycle, error in enumerate(errors):
        rise = HELD_START + cycle * PERIOD
        for points, start, edge in ((reference, rise, REFERENCE_EDGE), (divided, rise + error + offset, DIVIDED_EDGE)):
            fall = start + PERIOD / 2
            points += [(start, 0), (start + edge, 1), (fall, 1), (fall + edge, 0)]
    return reference, divided, len(errors)


def held_deck(header, netlist, wavefile, sequence, offset):
    reference, divided, cycles = held_clocks(sequence, offset)
    stop = HELD_START + (cycles - 0.5) * PERIOD

    # edges microseconds into the run need more than six digits to place them to the picosecond
    def pwl(points):
        return " ".join(f"{time:.12g} {{vdd*{level}}}" for time, level in points)

    lines = [
        "* lock window under held phase errors, PFD driven through refbuf and kit inverters",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
        *supply_and_bias(),
    ]
    lines += [f"Cw_{output} {output} 0 {load}" for output, load in WIRES.items()]
    lines += [
        "",
        "* REFERENCE PATH",
        f"Vref ref_src 0 pwl({pwl(reference)})",
        "Rref ref_src refin 50",
        "Xrefbuf vdd 0 refin clk_ref refbuf",
        "Cw_clk_ref clk_ref 0 25f",
        "Cpin_clk_ref clk_ref 0 10f",
        "",
        "* DIVIDED CLOCK FROM THE LOGIC",
        f"Vdiv div_src 0 pwl({pwl(divided)})",
        "Xinv_div1 div_src 0 0 vdd vdd div_mid sky130_fd_sc_hd__inv_2",
        "Xinv_div2 div_mid 0 0 vdd vdd clk_div sky130_fd_sc_hd__inv_2",
        "Cw_clk_div clk_div 0 20f",
        "Cpin_clk_div clk_div 0 10f",
        "",
        "* HOLD FROM THE LOGIC",
        f"Vhold hold_src 0 pwl(0 {{vdd}} {HOLD_RELEASE:.6g} {{vdd}} {HOLD_RELEASE + 1e-10:.6g} 0)",
        "Xbuf_hold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2",
        "Cw_hold hold 0 20f",
        "",
        "* PFD",
        "Xpfd vdd 0 clk_ref clk_div hold ib_pfd up upb dn dnb upc dnc pfd",
    ]
    for output in ("up", "upb", "dn", "dnb"):
        lines.append(f"C{output} {output} 0 {LOAD_PUMP}")
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xlockwin vdd_lw 0 upc dnc ib_lockwin inwin lockwin",
        "Cw_inwin inwin 0 15f",
        "Cpin_inwin inwin 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk_ref clk_div inwin",
        f"tran {TSTEP} {stop:.6g} 0 {TSTEP}",
        f"wrdata {wavefile} v(clk_ref) v(clk_div) v(inwin)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_held(header, netlist, folder, name, sequence, offset, vdd):
    """Clock edges at the PFD inputs, each cycle's error there, and the time and inwin of the run."""
    spice.run(held_deck(header, netlist, f"{name}.txt", sequence, offset), folder, name)
    columns = wave.read(folder / f"{name}.txt")
    time = wave.column(columns, "time")
    reference = crossings(time, wave.column(columns, "v(clk_ref)"), vdd / 2)
    divided = crossings(time, wave.column(columns, "v(clk_div)"), vdd / 2)
    errors = edge_errors(reference, divided, PERIOD / 4)
    expected = released_cycles() + len(sequence)
    if errors.size != expected:
        raise wave.WaveError(f"{name}: {errors.size} clock cycles at the PFD, {expected} driven")
    return reference, errors, time, wave.column(columns, "v(inwin)")


def calibrate(header, netlist, folder, vdd):
    """Delay of the reference path over the divided path, the median over the middle calibration cycles."""
    _, errors, _, _ = run_held(header, netlist, folder, "held_calibration", [0.0] * CALIBRATION_CYCLES, 0.0, vdd)
    first = released_cycles() + CALIBRATION_TRIM
    middle = errors[first:first + CALIBRATION_CYCLES - 2 * CALIBRATION_TRIM]
    return -float(np.median(middle))


def judge_blocks(time, inwin, reference, errors, blocks, before, vdd):
    """(nominal, mean error, cycles inside, longest inside run) of each held block. blocks hold
    (first cycle, nominal error) counted from the hold release, which comes before cycles before."""
    results = []
    for first, nominal in blocks:
        cycles = before + first + np.arange(HELD_CYCLES)
        if cycles[-1] + 1 >= len(reference) or cycles[-1] >= len(errors):
            raise wave.WaveError(f"the block held at {nominal * 1e9:.2f} ns runs past the last clock edge")
        mean = float(np.mean(errors[cycles]))
        if abs(mean - nominal) > MEAN_TOLERANCE:
            raise wave.WaveError(f"the block held at {nominal * 1e9:.2f} ns reads {mean * 1e9:.4f} ns at the PFD")
        # each cycle's result is read just before the next reference edge at the PFD
        try:
            inside = levels(time, inwin, reference[cycles + 1] - READ_BEFORE, vdd)
        except wave.WaveError as error:
            raise wave.WaveError(f"the block held at {nominal * 1e9:.2f} ns: {error}") from None
        results.append((nominal, mean, int(np.count_nonzero(inside)), longest_run(inside)))
    return results


def anchor_holds(results):
    """Fail when a block at the smallest held error does not read inside for the logic's count."""
    for nominal, _, _, run in results:
        if np.isclose(abs(nominal), min(HELD), rtol=1e-6, atol=0) and run < LOCK_CYCLES:
            raise wave.WaveError(f"a block held at {min(HELD) * 1e9:.2f} ns reads inside only {run} "
                                 f"cycles in a row, so lock could never rise")


def held(header, netlist, folder, vdd):
    """Mean error at the PFD inputs and the longest inside run of each held block, and the path offset."""
    offset = calibrate(header, netlist, folder, vdd)
    sequence, blocks = held_sequence()
    reference, errors, time, inwin = run_held(header, netlist, folder, "held", sequence, offset, vdd)

    results = judge_blocks(time, inwin, reference, errors, blocks, released_cycles(), vdd)
    return offset, results


def cells_in(netlist, cells):
    text = netlist.read_text()
    for cell in cells:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise spice.SimError(f"{netlist} has no subcircuit {cell}")


def setup():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir().resolve()
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not match:
        raise spice.SimError(f"{header} lacks .param vdd")
    return header, netlist, folder, float(match.group(1))


def sweep_main():
    header, netlist, folder, vdd = setup()
    cells_in(netlist, ("lockwin", "pfd", "bias"))

    sequence = errors()
    wavefile = folder / "lockwin.txt"
    spice.run(deck(header, netlist, wavefile.name, sequence), folder, "lockwin")
    columns = wave.read(wavefile)
    time = wave.column(columns, "time")

    # the logic samples each cycle's result at the next reference edge
    samples = (np.arange(len(sequence)) + 2) * PERIOD
    inside = levels(time, wave.column(columns, "v(inwin)"), samples, vdd)
    settled = inside[SETTLE_CYCLES - 10:SETTLE_CYCLES]
    if not settled.all():
        raise wave.WaveError("errors of 0.3 ns read outside the window after the settling cycles")
    swept = np.array(sequence[SETTLE_CYCLES:-1])
    lead, lag = window(swept, inside[SETTLE_CYCLES:-1])

    busy = time >= SETTLE_CYCLES * PERIOD
    span, current = time[busy], wave.column(columns, "ilw")[busy]
    charge = np.sum((current[1:] + current[:-1]) * np.diff(span)) / 2
    power = charge / (span[-1] - span[0]) * vdd

    wave.emit("window_lead_ns", lead * 1e9)
    wave.emit("window_lag_ns", lag * 1e9)
    wave.emit("window_min_ns", min(lead, lag) * 1e9)
    wave.emit("window_max_ns", max(lead, lag) * 1e9)
    wave.emit("lockwin_power_mw", power * 1e3)


def held_main():
    header, netlist, folder, vdd = setup()
    cells_in(netlist, ("lockwin", "pfd", "bias", "refbuf"))
    if not KIT_CELLS.is_file():
        raise spice.SimError(f"{KIT_CELLS} is missing")

    offset, results = held(header, netlist, folder, vdd)
    table = ["nominal_ns mean_ns inside longest_run"]
    table += [f"{nominal * 1e9:.2f} {mean * 1e9:.4f} {count} {run}" for nominal, mean, count, run in results]
    (folder / "held_blocks.txt").write_text("\n".join(table) + "\n")
    print(f"note: reference path {offset * 1e12:.1f} ps slower than the divided path; "
          f"held blocks in {folder / 'held_blocks.txt'}", file=sys.stderr)

    anchor_holds(results)
    nominal, mean, _, runs = (np.array(values) for values in zip(*results))
    lead = nominal < 0
    wave.emit("held_inside_max_ns", held_inside(mean, runs, LOCK_CYCLES) * 1e9)
    wave.emit("held_lead_inside_max_ns", held_inside(mean[lead], runs[lead], LOCK_CYCLES) * 1e9)
    wave.emit("held_lag_inside_max_ns", held_inside(mean[~lead], runs[~lead], LOCK_CYCLES) * 1e9)


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--held"]):
            raise spice.SimError(f"unknown arguments {sys.argv[1:]}; the only option is --held")
        held_main() if sys.argv[1:] == ["--held"] else sweep_main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"lockwin bench: {error}", file=sys.stderr)
        sys.exit(1)
