import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import spice, wave
from meas.mismatch import mismatch_pct, value_at

ROOT = pathlib.Path(__file__).resolve().parents[1]
SWEEP = (0.3, 1.5, 0.02)
RANGE = (0.4, 1.4)
STATES = {
    # up on: up at VDD and upb at the PMOS rail, the levels of a held pfd swapped
    "off": ("pup", "pupb", "pdn", "pdnb"),
    "up": ("pupb", "pup", "pdn", "pdnb"),
    "dn": ("pup", "pupb", "pdnb", "pdn"),
}


def pfd_netlist(netlist):
    """The pfd gives the pump its static levels. Until the bench lists pfd among its cells, its
    schematic netlist is read from the build."""
    if re.search(r"(?im)^\.subckt\s+pfd\s", netlist.read_text()):
        return None
    fallback = ROOT / "build" / "xschem" / "pfd.spice"
    if not fallback.is_file():
        raise spice.SimError("no pfd subcircuit in the bench cells and no build/xschem/pfd.spice")
    print(f"note: pfd levels from {fallback.relative_to(ROOT)}", file=sys.stderr)
    return fallback


def deck(header, netlist, extra):
    lines = [
        "* pump output sweep",
        f".include {header}",
        f".include {netlist}",
    ]
    if extra:
        lines.append(f".include {extra}")
    lines += [
        "",
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Ren vdd en 300",
        "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
    ]
    for output in ("ib_mmd", "ib_outbuf", "ib_vco", "ib_ldo", "ib_lockwin"):
        lines.append(f"R{output} {output} 0 20k")  # stands for the consumer's diode
    lines += [
        "Cvref vref 0 1p",
        "",
        "* PFD HELD IN RESET: ITS OUTPUTS ARE THE PUMP'S OFF LEVELS",
        "Rhold vdd hold 300",
        "Rref ref 0 300",
        "Rdiv div 0 300",
        "Xpfd vdd 0 ref div hold ib_pfd pup pupb pdn pdnb pupc pdnc pfd",
        "Cpupc pupc 0 6f",
        "Cpdnc pdnc 0 6f",
        "",
        "* PUMP: each input copies one pfd output, chosen by the state parameters",
        ".param sup=0 sdn=0",
        "Bup up 0 V = v(pup) + sup * (v(pupb) - v(pup))",
        "Bupb upb 0 V = v(pupb) + sup * (v(pup) - v(pupb))",
        "Bdn dn 0 V = v(pdn) + sdn * (v(pdnb) - v(pdn))",
        "Bdnb dnb 0 V = v(pdnb) + sdn * (v(pdn) - v(pdnb))",
        "Rpreset preset 0 300",
        "Xcp vdd 0 up upb dn dnb ib_cp preset vmid out cp",
        "Vout out 0 0.9",
        "Cvmid vmid 0 1p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vmid_op = v(vmid)",
        "let vlp_op = v(pup)",
        "let vhn_op = v(pdnb)",
        "print vmid_op vlp_op vhn_op",
    ]
    for state, (sup, sdn) in (("off", (0, 0)), ("up", (1, 0)), ("dn", (0, 1))):
        lines += [
            f"alterparam sup={sup}",
            f"alterparam sdn={sdn}",
            "reset",
            f"dc vout {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
            f"wrdata cpmatch_{state}.txt i(vout)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder, state):
    columns = wave.read(folder / f"cpmatch_{state}.txt")
    volts = wave.column(columns, "v-sweep")
    # current into the pump's output from the sweep source, positive when the pump sources
    current = wave.column(columns, "i(vout)")
    if abs(volts[0] - SWEEP[0]) > 1e-6 or abs(volts[-1] - SWEEP[1]) > 1e-6:
        raise wave.WaveError(f"sweep {state} runs {volts[0]} to {volts[-1]} V")
    return volts, current


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir()
    log = spice.run(deck(header, netlist, pfd_netlist(netlist)), folder, "cpmatch")
    vmid, vlp, vhn = spice.require(spice.measures(log), "vmid_op", "vlp_op", "vhn_op")
    if not RANGE[0] < vmid < RANGE[1]:
        raise wave.WaveError(f"vmid is {vmid:.3f} V")
    if not 0.2 < vlp < 1.0 or not 0.8 < vhn < 1.5:
        raise wave.WaveError(f"pfd levels {vlp:.3f} V and {vhn:.3f} V are not pump levels")

    volts, off = sweep(folder, "off")
    _, up = sweep(folder, "up")
    _, down = sweep(folder, "dn")
    down = -down
    worst, _ = mismatch_pct(volts, up, down, *RANGE)
    wave.emit("mismatch_pct", worst)
    wave.emit("icp_up_ua", value_at(volts, up, vmid) * 1e6)
    wave.emit("icp_dn_ua", value_at(volts, down, vmid) * 1e6)
    # positive when the idle pump sources current into the filter
    wave.emit("leak_na", value_at(volts, off, vmid) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError) as error:
        print(f"cpmatch: {error}", file=sys.stderr)
        sys.exit(1)
