import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import edges, psrr, spice, wave

RIPPLE_HZ = 1e6
RIPPLE_V = 0.02
SETTLE = 0.3e-6  # VCO start-up and regulator recovery before the window
CYCLES = 1  # the fit takes out offset and drift, so one whole ripple cycle suffices
TSTEP = 10e-12  # 40 steps a cycle at 2.5 GHz; the load current, not the carrier, is measured
VTUNE = 0.9  # centre of the pump's range
BAND = 8
LOAD_MMD = "30f"  # CML input of the mmd's first cell, a side
LOAD_OUTBUF = "30f"  # CML input of the outbuf, a side
BIAS_OUTPUTS = ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_lockwin")


def deck(header, netlist, wavefile, vdd):
    stop = SETTLE + CYCLES / RIPPLE_HZ
    lines = [
        "* regulator rejection with the oscillator as load",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY WITH RIPPLE",
        f"Vsupply vdd 0 sin({vdd} {RIPPLE_V} {RIPPLE_HZ:g})",
        "Vbias_vdd vdd vdd_bias 0",
        "Vldo_vdd vdd vdd_ldo 0",
        f"Vclean clean 0 {vdd}",
        "Ren clean en 300",
        "",
        "* BIAS",
        "Xbias vdd_bias 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
        "Vib_vco ib_vco ib_vco_in 0",
        "Cvmid vmid 0 1p",  # the pump's preset input
    ]
    for output in BIAS_OUTPUTS:
        # each stands for the consumer's own diode
        lines.append(f"X{output} {output} {output} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1")
    lines += [
        "",
        "* REGULATOR",
        "Xldo vdd_ldo 0 en vref ib_ldo vreg ldo",
        "Vload vreg vreg_vco 0",
        "",
        "* OSCILLATOR LOAD",
        f"Vtune vtune_src 0 {VTUNE}",
        "Rtune vtune_src vtune 100",
        "Ctune vtune 0 1.5p",  # the filter's last capacitor
    ]
    for bit in range(4):
        level = "clean" if BAND >> bit & 1 else "0"
        lines.append(f"Rb{bit} {level} b{bit} 300")  # kit buffer output resistance
    lines += [
        "Xvco vreg_vco 0 vtune b3 b2 b1 b0 lp ln outp outn ib_vco_in vco",
        "Xcoil lp ln vreg_vco 0 coil",
        f"Cmmdp outp 0 {LOAD_MMD}",
        f"Cmmdn outn 0 {LOAD_MMD}",
        f"Cbufp outp 0 {LOAD_OUTBUF}",
        f"Cbufn outn 0 {LOAD_OUTBUF}",
        ".ic v(lp)=1.4 v(ln)=1.2",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save vdd vreg lp ln vref vmid vload#branch vldo_vdd#branch vbias_vdd#branch vib_vco#branch",
        f"tran {TSTEP} {stop:.6g} {SETTLE:.6g} {TSTEP}",
        "let vdiff = v(lp) - v(ln)",
        "let iload = i(vload)",
        "let ildo = i(vldo_vdd)",
        "let ibias = i(vbias_vdd)",
        "let ivco = i(vib_vco)",
        f"wrdata {wavefile} v(vdd) v(vreg) vdiff iload ildo ibias ivco v(vref) v(vmid)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cells_in(netlist):
    text = netlist.read_text()
    for name in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", text):
        included = netlist.parent / name
        if not included.is_file():
            raise spice.SimError(f"{netlist} includes {name}, which is missing")
        text += "\n" + included.read_text()
    for cell in ("ldo", "bias", "vco", "coil"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise spice.SimError(f"{netlist} has no subcircuit {cell}")


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir().resolve()
    cells_in(netlist)
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not match:
        raise spice.SimError(f"{header} lacks .param vdd")
    vdd = float(match.group(1))

    wavefile = folder / "ldo_ripple.txt"
    spice.run(deck(header, netlist, wavefile.name, vdd), folder, "ldo")
    columns = wave.read(wavefile)
    time = wave.column(columns, "time")
    inside = time >= SETTLE

    swings = edges.crossings(time, wave.column(columns, "vdiff"), 0.0, "rise", hysteresis=0.05)
    if swings.size < CYCLES / RIPPLE_HZ * 1e9:
        raise wave.WaveError(f"{swings.size} oscillator cycles in the window: the load is not running")

    supply = psrr.tone(time, wave.column(columns, "v(vdd)"), RIPPLE_HZ, SETTLE, CYCLES)
    output = psrr.tone(time, wave.column(columns, "v(vreg)"), RIPPLE_HZ, SETTLE, CYCLES)

    def mean(name):
        return float(np.mean(wave.column(columns, name)[inside]))

    load = mean("iload")
    wave.emit("psrr_1mhz_db", psrr.rejection_db(supply, output))
    wave.emit("vreg_v", mean("v(vreg)"))
    wave.emit("iload_ma", load * 1e3)
    wave.emit("ldo_power_mw", (mean("ildo") - load) * vdd * 1e3)
    wave.emit("bias_power_mw", mean("ibias") * vdd * 1e3)
    wave.emit("bias_vref_v", mean("v(vref)"))
    wave.emit("bias_vmid_v", mean("v(vmid)"))
    wave.emit("bias_ib_vco_ua", mean("ivco") * 1e6)
    wave.emit("vco_ghz", (swings.size - 1) / (swings[-1] - swings[0]) / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"ldo bench: {error}", file=sys.stderr)
        sys.exit(1)
