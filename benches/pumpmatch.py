import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, wave
from meas.mismatch import mismatch_pct, value_at
from meas.pumpsweep import STATES, idle, latched, levels, magnitude, staircase

GRID = tuple(float(volts) for volts in np.round(np.arange(0.3, 1.5001, 0.02), 4))
RANGE = (0.4, 1.4)

# bias block outputs at tt, from its note: 20 uA into each diode, vmid 0.900 V from 94 kOhm
IB_PFD = 20e-6
IB_CP = 20e-6
VMID = 0.900
RVMID = "94k"

# timing of one run: hold released, one clock edge, then the output staircase
RELEASE = 5e-9
EDGE_AT = 10e-9
CLOCK_EDGE = 80e-12
# The pfd's rails and the pump's dummy node take about 2 us to settle after the edge, and the
# current after a 20 mV step has tails of about 100 ns at slow, so the levels are held this long.
START = 3e-6
PERIOD = 400e-9
STEP_EDGE = 1e-9
MAX_STEP = 10e-9
MARGIN = 0.5  # V of differential drive that counts as a pair on or off
CLOCKS = {"up": (1, 0), "dn": (0, 1)}  # ref and div edges


def wavefile(state):
    return f"pumpmatch_{state}.txt"


def deck(header, netlist, grid=GRID):
    points, _ = staircase(grid, START, PERIOD, STEP_EDGE)
    stop = START + len(grid) * PERIOD
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    lines = [
        "* pump output staircase driven through the pfd",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY, BIAS CURRENTS AND VMID",
        "Vdd vdd 0 {vdd}",
        f"Iibpfd vdd ib_pfd {IB_PFD:.6g}",
        f"Iibcp vdd ib_cp {IB_CP:.6g}",
        f"Vvmid vmidsrc 0 {VMID:.6g}",
        f"Rvmid vmidsrc vmid {RVMID}",
        "",
        "* CLOCKS: one edge on the clock of the state, the other held low",
        ".param sref=1 sdiv=0",
        f"Vrefsrc refsrc 0 pwl(0 0 {EDGE_AT:.6g} 0 {EDGE_AT + CLOCK_EDGE:.6g} {{sref * vdd}})",
        "Rrefsrc refsrc ref 300",  # refbuf's last inverter
        "Cref ref 0 35f",  # clk_ref wire and the logic's clock pin
        f"Vdivsrc divsrc 0 pwl(0 0 {EDGE_AT:.6g} 0 {EDGE_AT + CLOCK_EDGE:.6g} {{sdiv * vdd}})",
        "Rdivsrc divsrc div 300",  # the mmd's output inverter
        "Cdiv div 0 30f",  # clk_div wire and the logic's clock pin
        f"Vhold holdsrc 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 100e-12:.6g} 0)",
        "Rhold holdsrc hold 300",  # kit buffer
        "Chold hold 0 20f",
        "",
        "* PFD",
        "Xpfd vdd 0 ref div hold ib_pfd up upb dn dnb upc dnc pfd",
        "Cupc upc 0 15f",  # lockwin's input gates, 8.5 um at L 0.15
        "Cdnc dnc 0 15f",
        "",
        "* PUMP, UNTRIMMED, OUTPUT STEPPED",
        "Rpreset preset 0 300",
        "Cpreset preset 0 20f",
        "Rtrim1 trim1 0 300",
        "Rtrim0 trim0 0 300",
        "Xcp vdd 0 up upb dn dnb ib_cp preset trim1 trim0 vmid out cp",
        f"Vout out 0 pwl({pwl})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear",  # trap rings in i(vout) after each step of the source
    ]
    for index, (state, (ref, div)) in enumerate(CLOCKS.items()):
        if index:
            lines += ["destroy all", f"alterparam sref={ref}", f"alterparam sdiv={div}", "reset"]
        lines += [
            f"tran 0.1n {stop:.6g} 0 {MAX_STEP:.3g}",
            "let vup = v(up) - v(upb)",
            "let vdn = v(dn) - v(dnb)",
            f"wrdata {wavefile(state)} v(out) i(vout) vup vdn",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def state_currents(columns, state, grid=GRID):
    """The pump current of one state on the grid, after checking that the pfd held both pairs off
    before its clock edge and then stayed latched in that state over the whole staircase."""
    _, windows = staircase(grid, START, PERIOD, STEP_EDGE)
    time = wave.column(columns, "time")
    volts = wave.column(columns, "v(out)")
    up_diff = wave.column(columns, "vup")
    dn_diff = wave.column(columns, "vdn")
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise wave.WaveError(f"the {state} run stops at {time[-1]:.4g} s, before the staircase ends")
    idle(time, up_diff, dn_diff, RELEASE + 2e-9, EDGE_AT, MARGIN)
    latched(time, up_diff, dn_diff, state, START, windows[-1][1], MARGIN)
    current = levels(time, volts, wave.column(columns, "i(vout)"), grid, windows, judged=RANGE)
    return magnitude(current, state)


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir()
    spice.run(deck(header, netlist), folder, "pumpmatch")
    currents = {state: state_currents(wave.read(folder / wavefile(state)), state) for state in STATES}

    volts = np.array(GRID)
    worst, at = mismatch_pct(volts, currents["up"], currents["dn"], *RANGE)
    wave.emit("mismatch_pct", worst)
    wave.emit("mismatch_at_v", at)
    wave.emit("iup_ua", value_at(volts, currents["up"], VMID) * 1e6)
    wave.emit("idn_ua", value_at(volts, currents["dn"], VMID) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError) as error:
        print(f"pumpmatch: {error}", file=sys.stderr)
        sys.exit(1)
