import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

import ldo

from meas import spice, startup as levels, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREF = 100e6
ENABLE_AT = 100e-9  # en_bias_l's source edge
STOP = 40e-6  # past the slowest acquisition, so the end is the settled level
TSTEP = 5e-9
BIAS_OUTPUTS = ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_vco", "ib_lockwin")
WAITS = ("BIAS_WAIT", "VREG_WAIT", "SETTLE_CYCLES", "COUNT_CYCLES")
SEARCH_COUNTS = 5  # four binary steps and the neighbour's count
# From the last count's sampling edge to preset's release: the judging cycle, the search word's
# round trip to clk_div and back (7 cycles with clk_div near the reference) and REALIGN_CYCLES.
CLOSE_CYCLES = 10
VTUNE = 0.9
BAND = 8
AGREEMENT = 10e-3  # settled VREG against the operating point's


# SEQUENCE OF THE LOGIC
def waits(source=ROOT / "rtl" / "sscg_ctrl.sv"):
    """The sequencer's waits in clk_ref cycles, from the defaults of the control logic's parameters."""
    text = pathlib.Path(source).read_text()
    found = {}
    for name in WAITS:
        match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if not match:
            raise spice.SimError(f"{source} sets no default for {name}")
        found[name] = int(match.group(1))
    return found


def count_windows(found):
    """The search's count windows (start, end) and the loop's closure, in seconds after en_reg rises.

    Each step is SETTLE_CYCLES after the bank change, COUNT_CYCLES of count and one judging cycle.
    The count is sampled through the two-flop synchroniser of the divided counter, so the divided
    edges counted lead each window by about two reference cycles."""
    for name in ("VREG_WAIT", "SETTLE_CYCLES", "COUNT_CYCLES"):
        if name not in found:
            raise spice.SimError(f"no wait {name} among {sorted(found)}")
        if found[name] < 1:
            raise spice.SimError(f"the wait {name} is {found[name]} cycles")
    step = found["SETTLE_CYCLES"] + found["COUNT_CYCLES"] + 1
    starts = [found["VREG_WAIT"] + found["SETTLE_CYCLES"] + index * step for index in range(SEARCH_COUNTS)]
    windows = [(start / FREF, (start + found["COUNT_CYCLES"]) / FREF) for start in starts]
    closure = (starts[-1] + found["COUNT_CYCLES"] + CLOSE_CYCLES) / FREF
    return windows, closure


# DECK
def deck(header, netlist, load_ohms, bias_wait_s, wavefile, waves=("v(vreg)", "v(vref)", "v(xldo.vf)")):
    """Bias and regulator from their enables, driven as the top level drives them (kit buffers and
    wire loads), en_reg bias_wait_s after en_bias, the oscillator's DC draw as the regulator's load."""
    enable_reg = ENABLE_AT + bias_wait_s
    lines = [
        "* bias and regulator start-up",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "",
        "* ENABLES",
        f"Ven_bias en_bias_l 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 1e-10:.6g} {{vdd}})",
        f"Ven_reg en_reg_l 0 pwl(0 0 {enable_reg:.6g} 0 {enable_reg + 1e-10:.6g} {{vdd}})",
        "Xbuf_en_bias en_bias_l 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_2",
        "Xbuf_en_reg en_reg_l 0 0 vddd vddd en_reg sky130_fd_sc_hd__buf_2",
        "Cw_en_bias en_bias 0 20f",
        "Cw_en_reg en_reg 0 20f",
        "",
        "* BIAS",
        "Xbias vdd 0 en_bias ib_cp_s ib_pfd_s ib_mmd_s ib_outbuf_s ib_vco_s ib_ldo ib_lockwin_s vref vmid bias",
        "Cvmid vmid 0 1p",
    ]
    for name in BIAS_OUTPUTS:
        # each stands for the consumer's own diode
        lines.append(f"V{name} {name}_s {name} 0")
        lines.append(f"X{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1")
    lines += [
        "",
        "* REGULATOR",
        "Xldo vdd 0 en_reg vref ib_ldo vreg ldo",
        f"Rload vreg 0 {load_ohms:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear",
        f"tran {TSTEP:.3g} {STOP:.6g} 0 {TSTEP:.3g}",
        f"wrdata {wavefile} {' '.join(waves)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(header, netlist, folder, load_ohms, name="startup"):
    """VREG after en_reg from a transistor start-up with the logic's own waits. Returns the times
    from en_reg's source edge (s), VREG (V) and the logic's waits."""
    found = waits()
    bias_wait = found["BIAS_WAIT"] / FREF
    spice.run(deck(header, netlist, load_ohms, bias_wait, f"{name}.txt"), folder, name)
    columns = wave.read(pathlib.Path(folder) / f"{name}.txt")
    time = wave.column(columns, "time") - (ENABLE_AT + bias_wait)
    return np.asarray(time), np.asarray(wave.column(columns, "v(vreg)")), found


# OSCILLATOR LOAD
def load_deck(header, netlist):
    """Bias block, regulator and the oscillator with its coil, all enabled, as one operating point."""
    lines = [
        "* oscillator draw at the regulator's level",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
        "Cvmid vmid 0 1p",
        "Vib_vco ib_vco ib_vco_in 0",
    ]
    for name in BIAS_OUTPUTS:
        if name != "ib_vco":
            lines.append(f"X{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1")
    lines += [
        "Xldo vdd 0 vdd vref ib_ldo vreg ldo",
        "Vload vreg vreg_vco 0",
        f"Vtune vtune 0 {VTUNE}",
    ]
    for bit in range(4):
        lines.append(f"Vb{bit} b{bit} 0 {{vdd}}" if BAND >> bit & 1 else f"Vb{bit} b{bit} 0 0")
    lines += [
        "Xvco vreg_vco 0 vtune b3 b2 b1 b0 lp ln outp outn ib_vco_in vco",
        "Xcoil lp ln vreg_vco 0 coil",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let vreg_op = v(vreg)",
        "let iload_op = i(vload)",
        "let ibvco_op = i(vib_vco)",
        "let swing_op = v(lp) - v(ln)",
        "print vreg_op iload_op ibvco_op swing_op",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def oscillator_load(header, netlist, folder):
    """VREG and the oscillator's draw from it at the operating point, with the tail current that the
    bias block's ib_vco sets through the oscillator's own mirror."""
    log = spice.run(load_deck(header, netlist), folder, "load")
    vreg, current, bias, swing = spice.require(spice.measures(log), "vreg_op", "iload_op", "ibvco_op", "swing_op")
    if abs(swing) > 1e-3:
        raise wave.WaveError(f"the oscillator's operating point is unbalanced by {swing * 1e3:.3g} mV")
    if not 10e-6 < bias < 200e-6:
        raise wave.WaveError(f"the bias block gives {bias * 1e6:.3g} uA to the oscillator")
    if not (0.5 < vreg and 0.1e-3 < current < 10e-3):
        raise wave.WaveError(f"VREG {vreg:.3g} V with {current * 1e3:.3g} mA is no regulator output")
    return vreg, current


# COMMAND BENCH
def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    if not os.environ.get("SIGNOFF_CORNER", "").strip():
        raise spice.SimError("SIGNOFF_CORNER is not set: run the bench through signoff")
    folder = spice.workdir().resolve()
    ldo.cells_in(netlist)

    # The resistor stands for the oscillator's DC draw, which is its tail current. The balanced
    # operating point draws within 2 % of the oscillating draw of the regulator's rejection bench
    # (1.746, 1.453 and 2.083 mA against 1.77, 1.46 and 2.12 mA at tt, slow and fast), since the
    # tail mirror sets both, so the cheap .op is taken. The tail is a current sink, so the resistor
    # draws up to a fifth less while VREG is low during the search. A fifth more load moved the
    # first count's error by 0.13 mV at slow, since VREG follows the regulator's filtered vref.
    level, current = oscillator_load(header, netlist, folder)
    time, vreg, found = run(header, netlist, folder, level / current)

    windows, closure = count_windows(found)
    first = windows[0][0]
    settled = levels.settled(time, vreg)
    if abs(settled - level) > AGREEMENT:
        raise wave.WaveError(f"VREG settles at {settled:.4f} V, but the operating point is {level:.4f} V")
    worst, _ = levels.worst_departure(time, vreg, settled, first, closure)
    start_error = levels.value_at(time, vreg, first) - settled

    wave.emit("vreg_count_error_mv", abs(worst) * 1e3)
    wave.emit("vreg_first_count_error_mv", start_error * 1e3)
    wave.emit("vreg_settled_v", settled)
    wave.emit("vreg_op_v", level)
    wave.emit("load_ma", current * 1e3)
    wave.emit("first_count_us", first * 1e6)
    wave.emit("closure_us", closure * 1e6)
    wave.emit("cpu_s", children_cpu())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
