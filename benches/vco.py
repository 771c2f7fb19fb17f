import csv
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, tuning, wave

BANDS = range(16)
VTUNE = [round(0.4 + 0.1 * index, 2) for index in range(11)]
VREG = 1.3
START = 10e-9  # first step also covers start-up
SETTLE = 3e-9
HOLD = 8e-9
RAMP = 0.2e-9
TSTEP = 5e-12  # at least 50 steps a cycle up to 4 GHz
LOAD_MMD = "30f"  # CML input of the mmd's first cell, a side
LOAD_OUTBUF = "30f"  # CML input of the outbuf, a side
FAR_END = {125: -40, -40: 125}


def staircase():
    points, windows, time = [(0.0, VTUNE[0])], [], START
    windows.append((time - HOLD, time))
    for level in VTUNE[1:]:
        points += [(time, points[-1][1]), (time + RAMP, level)]
        time += RAMP + SETTLE + HOLD
        windows.append((time - HOLD, time))
    return points, windows, time


def circuit(header, netlist, vdd, bias):
    """The vco with its coil and loads, ib from the bias block (bias=None) or from a source of bias amperes."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND BIAS",
        f"Vdd vdd 0 {vdd}",
        f"Vreg vreg 0 {VREG}",
    ]
    if bias is None:
        lines += [
            "Ren vdd en 300",
            "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_bias ib_ldo ib_lockwin vref vmid bias",
            "Vib ib_bias ib 0",
            "Cvmid vmid 0 1p",  # the pump's preset input
            "Cvref vref 0 1p",
        ]
        for output in ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_ldo", "ib_lockwin"):
            lines.append(f"R{output} {output} 0 20k")  # stands for the consumer's diode
    else:
        lines.append(f"Iib 0 ib {bias:.6g}")
    lines += [
        "",
        "* TUNING VOLTAGE",
        f"Vtune vtune_src 0 pwl({pwl()})",
        "Rtune vtune_src vtune 100",
        "Ctune vtune 0 1.5p",  # the filter's last capacitor
        "",
        "* BANK CODE",
    ]
    for bit in range(4):
        lines += [f"Vb{bit} b{bit}_src 0 0", f"Rb{bit} b{bit}_src b{bit} 300"]  # kit buffer output resistance
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xvco vreg 0 vtune b3 b2 b1 b0 lp ln outp outn ib vco",
        "Xcoil lp ln vreg 0 coil",
        f"Cmmdp outp 0 {LOAD_MMD}",
        f"Cmmdn outn 0 {LOAD_MMD}",
        f"Cbufp outp 0 {LOAD_OUTBUF}",
        f"Cbufn outn 0 {LOAD_OUTBUF}",
        "",
    ]
    return lines


def pwl():
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in staircase()[0])


def bias_deck(header, netlist, vdd):
    lines = ["* vco bias point"] + circuit(header, netlist, vdd, None) + [
        ".control",
        "set num_threads=1",
        "op",
        "let vmid_op = v(vmid)",
        "let ib_op = i(vib)",
        "print vmid_op ib_op",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def curves_deck(header, netlist, wavefolder, vdd, bias):
    """One transient a band. The bias block is left out here and its measured ib put in, because its
    bandgap doubles the cost of every time point."""
    stop = staircase()[2]
    lines = ["* vco tuning curves"] + circuit(header, netlist, vdd, bias) + [
        ".ic v(lp)=1.4 v(ln)=1.2",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
    ]
    for band in BANDS:
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
        lines += [
            f"tran {TSTEP} {stop:.4g} 0 {TSTEP}",
            "let vdiff = v(lp) - v(ln)",
            "let ivreg = -i(vreg)",
            f"wrdata {wavefolder}/band{band:02d}.txt vdiff v(vtune) v(lp) ivreg",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def coil_deck(netlist):
    return "\n".join([
        "* coil impedance",
        f".include {netlist}",
        "Xcoil a b ct 0 coil",
        "Vct ct 0 0",
        "Ia 0 a dc 0 ac 1",
        "Ib b 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.52e9 2.52e9",
        "let zreal = real(v(a) - v(b))",
        "let zimag = imag(v(a) - v(b))",
        "print zreal zimag",
        ".endc",
        ".end",
        "",
    ])


def header_at(header, folder, temp):
    text = header.read_text()
    if not re.search(r"(?im)^\.temp\s", text):
        raise spice.SimError(f"{header} has no .temp line")
    path = folder / f"header_{temp}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temp}", text))
    return path


def curves_at(header, netlist, folder, name, vdd):
    wavefolder = folder / name
    wavefolder.mkdir(parents=True, exist_ok=True)
    log = spice.run(bias_deck(header, netlist, vdd), folder, f"{name}_bias")
    vmid, bias = spice.require(spice.measures(log), "vmid_op", "ib_op")
    if not 10e-6 < bias < 200e-6:
        raise wave.WaveError(f"the bias block gives {bias * 1e6:.3g} uA to the vco")
    spice.run(curves_deck(header, netlist, wavefolder.name, vdd, bias), folder, name)
    windows = staircase()[1]
    if not VTUNE[0] < vmid < VTUNE[-1]:
        raise wave.WaveError(f"vmid is {vmid:.3f} V, outside the tuning span")
    curves, amplitude, current = {}, {}, {}
    middle = int(np.argmin(np.abs(np.array(VTUNE) - vmid)))
    for band in BANDS:
        columns = wave.read(wavefolder / f"band{band:02d}.txt")
        time = wave.column(columns, "time")
        vdiff = wave.column(columns, "vdiff")
        freq = tuning.step_frequencies(time, vdiff, windows)
        curves[band] = (np.array(VTUNE), freq)
        start, stop = windows[middle]
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise wave.WaveError(f"band {band}: no samples in the vmid window")
        lp = wave.column(columns, "v(lp)")[inside]
        amplitude[band] = (lp.max() - lp.min()) / 2
        current[band] = float(np.mean(wave.column(columns, "ivreg")[inside]))
    return curves, amplitude, current, vmid, bias


def netlist_text(path):
    text = path.read_text()
    for name in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", text):
        included = (path.parent / name) if not os.path.isabs(name) else pathlib.Path(name)
        if included.is_file():
            text += "\n" + included.read_text()
    return text


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir().resolve()
    cells = netlist_text(netlist)
    for cell in ("vco", "coil", "bias"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", cells):
            raise spice.SimError(f"{netlist} has no subcircuit {cell}")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    temp_match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header.read_text())
    if not match or not temp_match:
        raise spice.SimError(f"{header} lacks .param vdd or .temp")
    vdd = float(match.group(1))
    temp = float(temp_match.group(1))
    other = FAR_END.get(round(temp), 125 if abs(125 - temp) >= abs(temp + 40) else -40)
    other_header = header_at(header, folder, other)

    here, amplitude, current, vmid, bias = curves_at(header, netlist, folder, "vco_here", vdd)
    there = curves_at(other_header, netlist, folder, "vco_there", vdd)[0]
    coil_log = spice.run(coil_deck(netlist), folder, "coil")
    real, imag = spice.require(spice.measures(coil_log), "zreal", "zimag")
    figures = tuning.bank_figures(here, vmid)
    margin = tuning.drift_margin(here, there, vmid)

    with open(folder / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "band", "vtune", "freq_ghz"])
        for label, curves in ((temp, here), (other, there)):
            for band in BANDS:
                for vtune, freq in zip(*curves[band]):
                    writer.writerow([os.environ.get("SIGNOFF_CORNER", ""), label, band, vtune, f"{freq / 1e9:.6f}"])

    centre_gain = [tuning.gain_at(*here[band], vmid) for band in BANDS]
    wave.emit("fmin_ghz", figures["fmin"] / 1e9)
    wave.emit("fmax_ghz", figures["fmax"] / 1e9)
    wave.emit("overlap_min_pct", figures["overlap_min_pct"])
    wave.emit("band_step_max_mhz", figures["band_step_max"] / 1e6)
    wave.emit("reach_below_min_mhz", figures["reach_below_min"] / 1e6)
    wave.emit("reach_above_min_mhz", figures["reach_above_min"] / 1e6)
    wave.emit("kvco_min_mhz_v", figures["kvco_min"] / 1e6)
    wave.emit("kvco_max_mhz_v", figures["kvco_max"] / 1e6)
    wave.emit("kvco_vmid_min_mhz_v", min(centre_gain) / 1e6)
    wave.emit("kvco_vmid_max_mhz_v", max(centre_gain) / 1e6)
    wave.emit("f_band0_ghz", figures["centres"][0] / 1e9)
    wave.emit("f_band15_ghz", figures["centres"][15] / 1e9)
    wave.emit("drift_margin_min_mhz", margin / 1e6)
    wave.emit("ivreg_ma", max(current.values()) * 1e3)
    wave.emit("amplitude_min_v", min(amplitude.values()))
    wave.emit("amplitude_max_v", max(amplitude.values()))
    wave.emit("vmid_v", vmid)
    wave.emit("ib_ua", bias * 1e6)
    wave.emit("coil_q", imag / real)
    wave.emit("coil_l_nh", imag / (2 * np.pi * 2.52e9) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
