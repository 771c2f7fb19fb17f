import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREF = 100e6
ENABLE_AT = 100e-9  # en_bias_l's source edge
STOP = 40e-6  # past the slowest acquisition, so the end is the settled level
TSTEP = 5e-9
BIAS_OUTPUTS = ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_vco", "ib_lockwin")
WAITS = ("BIAS_WAIT", "VREG_WAIT", "SETTLE_CYCLES", "COUNT_CYCLES")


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
