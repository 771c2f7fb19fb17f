import csv
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, tuning, wave

BANDS = list(range(16))
VTUNE = [round(0.4 + 0.1 * index, 2) for index in range(11)]
VREG = 1.3
TSTEP = 6.5e-12  # 50 steps a cycle up to 3.1 GHz
START = 3.5e-9  # start-up from the kick
HOLD = 6e-9
PROBE = 1.5e-9  # window of the short first pass
TAPS = ("vlo", "vhi")  # varactor taps inside the vco
TOLERANCE = 2e-3  # tap error allowed after the start-up kick
RATIO_BITS = {"p3": 1, "p2": 0, "p1": 0, "p0": 1, "pext": 0}  # ratio 25
RELEASE = 1e-9  # mmd reset, released well before the measured window
REFERENCE_BAND = 8
CYCLES = 10  # whole cycles for the load admittance
LOAD_DIV = "25f"  # stands for the pfd div input and wire
LOAD_CLKOUT = "200f"  # the SoC clock input and wire
FAR_END = {125: -40, -40: 125}
MIDDLE = VTUNE.index(0.9)
NOMINAL_BIAS = 50e-6  # the taps' DC levels do not depend on it


def circuit(header, netlist, vdd, bias=None, load=None):
    """The vco with its coil. With bias=None the bias block feeds it and resistors stand for the other
    consumers, for the operating point. Otherwise bias maps each consumer to the current that the bias
    block gave it, and load is "real" for the mmd and outbuf themselves (each side through a sense
    source), a (capacitance, conductance) pair a side that stands for them, or None for no load."""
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
            "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco_src ib_ldo ib_lockwin vref vmid bias",
            "Vibvco ib_vco_src ib 0",
            "Cvmid vmid 0 1p",  # the pump's preset input
            "Cvref vref 0 1p",
        ]
        for output in ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_ldo", "ib_lockwin"):
            lines.append(f"V{output} {output} {output}_diode 0")
            lines.append(f"R{output} {output}_diode 0 20k")  # stands for the consumer's diode
    else:
        lines.append(f"Iib 0 ib {bias['vco']:.6g}")
    lines += [
        "",
        "* TUNING VOLTAGE AND BANK CODE",
        "Vtune vtune_src 0 {vtp}",
        "Rtune vtune_src vtune 100",
        "Ctune vtune 0 1.5p",  # the filter's last capacitor
    ]
    for bit in range(4):
        lines += [f"Vb{bit} b{bit}_src 0 {{vb{bit}}}", f"Rb{bit} b{bit}_src b{bit} 300"]  # kit buffer output
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xvco vreg 0 vtune b3 b2 b1 b0 lp ln outp outn ib vco",
        "Xcoil lp ln vreg 0 coil",
        "",
        "* LOADS",
    ]
    if load == "real":
        for name, level in RATIO_BITS.items():
            lines += [f"V{name} {name}_src 0 {vdd * level}", f"R{name} {name}_src {name} 300"]
        lines += [
            f"Vrstn rstn_src 0 pwl(0 0 {RELEASE:.3g} 0 {RELEASE + 0.1e-9:.3g} {vdd})",  # held for the operating point
            "Rrstn rstn_src rstn 300",
            f"Iibmmd 0 ib_mmd {bias['mmd']:.6g}",
            f"Iiboutbuf 0 ib_outbuf {bias['outbuf']:.6g}",
            "Vsensep outp loadp 0",
            "Vsensen outn loadn 0",
            "Xmmd vdd 0 loadp loadn p3 p2 p1 p0 pext rstn ib_mmd div mmd",
            f"Cdiv div 0 {LOAD_DIV}",
            "Xoutbuf vdd 0 loadp loadn ib_outbuf clkout outbuf",
            f"Cclkout clkout 0 {LOAD_CLKOUT}",
        ]
    elif load is not None:
        capacitance, conductance = load
        for side in ("p", "n"):
            lines += [f"Cload{side} out{side} 0 {capacitance:.6g}", f"Rload{side} out{side} 0 {1 / conductance:.6g}"]
    lines.append("")
    return lines


def parameters(vdd, band=0, vtune=0.9, start=None):
    """.param line for the bank code, vtune and the taps' initial voltages."""
    start = start or {tap: 0.0 for tap in TAPS}
    values = {f"vb{bit}": vdd if band >> bit & 1 else 0 for bit in range(4)}
    values["vtp"] = vtune
    values.update({f"ic_{tap}": volts for tap, volts in start.items()})
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def bias_deck(header, netlist, vdd):
    lines = ["* vco bias point"] + circuit(header, netlist, vdd) + [
        parameters(vdd),
        ".control",
        "set num_threads=1",
        "op",
        "let vmid_op = v(vmid)",
        "let ibvco_op = i(vibvco)",
        "let ibmmd_op = i(vib_mmd)",
        "let iboutbuf_op = i(vib_outbuf)",
        "print vmid_op ibvco_op ibmmd_op iboutbuf_op",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_deck(header, netlist, vdd, bias, start, wavefile):
    """One transient with the mmd and outbuf as the real load."""
    lines = ["* vco with its real loads"] + circuit(header, netlist, vdd, bias, "real") + [
        parameters(vdd, REFERENCE_BAND, VTUNE[MIDDLE], start),
        ".ic v(lp)=1.31 v(ln)=1.29 " + " ".join(f"v(xvco.{tap})={{ic_{tap}}}" for tap in TAPS),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {TSTEP} {START + HOLD:.4g} {START:.4g} {TSTEP}",
        "let vdiff = v(lp) - v(ln)",
        f"wrdata {wavefile} vdiff v(outp) v(outn) i(vsensep) i(vsensen)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def taps_deck(header, netlist, vdd, wavefile):
    """The taps' DC levels over vtune. They carry no DC current, so the oscillating circuit settles to
    the same levels."""
    probes = " ".join(f"v(xvco.{tap})" for tap in TAPS)
    lines = ["* vco tap levels"] + circuit(header, netlist, vdd, {"vco": NOMINAL_BIAS}) + [
        parameters(vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vtune {VTUNE[0]} {VTUNE[-1] + 0.05} 0.1",
        f"wrdata {wavefile} {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def band_deck(header, netlist, vdd, bias, load, band, starts, folder, hold, points=None):
    """One transient a vtune point, each from its own operating point. The taps sit on megohm dividers
    with a time constant of about a microsecond, so the kick that the start-up gives them would last
    the whole run: each point sets the taps' initial voltages so that the kick lands them on their DC
    level."""
    stop = START + hold
    ics = " ".join(f"v(xvco.{tap})={{ic_{tap}}}" for tap in TAPS)
    lines = [f"* vco band {band}"] + circuit(header, netlist, vdd, bias, load) + [
        parameters(vdd, band, VTUNE[0], starts[0]),
        f".ic v(lp)=1.31 v(ln)=1.29 {ics}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
    ]
    probes = " ".join(f"v(xvco.{tap})" for tap in TAPS)
    for index, (vtune, start) in enumerate(zip(VTUNE, starts)):
        if points is not None and index not in points:
            continue
        lines += [f"alterparam vtp={vtune}"]
        lines += [f"alterparam ic_{tap}={volts:.6g}" for tap, volts in start.items()]
        lines += [
            "reset",
            f"tran {TSTEP} {stop:.4g} {START:.4g} {TSTEP}",
            "let vdiff = v(lp) - v(ln)",
            "let ivreg = -i(vreg)",
            f"wrdata {folder}/band{band:02d}_{index:02d}.txt vdiff v(lp) v(ln) ivreg {probes}",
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


def run_band(header, netlist, vdd, setting, band, folder, name, level, kick, hold=HOLD, only=None):
    """Run the points of one band (those in only, or all) from initial tap voltages of level less kick,
    and read each back."""
    starts = [{tap: level[index][tap] - kick[index][tap] for tap in TAPS} for index in range(len(VTUNE))]
    wavefolder = folder / name
    wavefolder.mkdir(parents=True, exist_ok=True)
    bias, load = setting
    spice.run(band_deck(header, netlist, vdd, bias, load, band, starts, wavefolder.name, hold, only), folder, name)
    found = []
    for index, start in enumerate(starts):
        if only is not None and index not in only:
            continue
        columns = wave.read(wavefolder / f"band{band:02d}_{index:02d}.txt")
        time = wave.column(columns, "time")
        inside = (time >= START) & (time <= START + hold)
        if inside.sum() < 10:
            raise wave.WaveError(f"band {band}, vtune {VTUNE[index]} V: no samples after start-up")
        taps = {tap: float(np.mean(wave.column(columns, f"v(xvco.{tap})")[inside])) for tap in TAPS}
        tank = np.concatenate((wave.column(columns, "v(lp)")[inside], wave.column(columns, "v(ln)")[inside]))
        found.append({
            "time": time,
            "vdiff": wave.column(columns, "vdiff"),
            "kick": {tap: taps[tap] - start[tap] for tap in TAPS},
            "error": max(abs(taps[tap] - level[index][tap]) for tap in TAPS),
            "peak": float(tank.max()),
            "lp": wave.column(columns, "v(lp)")[inside],
            "current": float(np.mean(wave.column(columns, "ivreg")[inside])),
        })
    return found


def tap_levels(header, netlist, folder, name, vdd):
    spice.run(taps_deck(header, netlist, vdd, f"{name}_taps.txt"), folder, f"{name}_taps")
    columns = wave.read(folder / f"{name}_taps.txt")
    sweep = wave.column(columns, "v-sweep")
    level = []
    for vtune in VTUNE:
        index = int(np.argmin(np.abs(sweep - vtune)))
        if abs(sweep[index] - vtune) > 1e-6:
            raise wave.WaveError(f"the tap sweep has no point at {vtune} V")
        level.append({tap: float(wave.column(columns, f"v(xvco.{tap})")[index]) for tap in TAPS})
    return level


def real_load(header, netlist, folder, name, vdd, bias, level):
    """The mmd and outbuf inputs' admittance at the carrier, from the circuit with those cells in it.
    Each load is then replaced by that admittance, because the divider running at the carrier costs
    twenty times the oscillator's own time points."""
    start = {tap: level[MIDDLE][tap] for tap in TAPS}
    spice.run(reference_deck(header, netlist, vdd, bias, start, f"{name}_real.txt"), folder, f"{name}_real")
    columns = wave.read(folder / f"{name}_real.txt")
    time = wave.column(columns, "time")
    freq = tuning.step_frequencies(time, wave.column(columns, "vdiff"), [(START, START + HOLD)])[0]
    first = START + 0.1e-9
    if first + CYCLES / freq > time[-1]:
        raise wave.WaveError(f"{CYCLES} cycles at {freq / 1e9:.4g} GHz do not fit in the record")
    sides = [tuning.admittance(time, wave.column(columns, f"v(out{side})"), wave.column(columns, f"i(vsense{side})"),
                               freq, first, CYCLES) for side in ("p", "n")]
    admittance = sum(sides) / 2
    capacitance, conductance = admittance.imag / (2 * np.pi * freq), admittance.real
    if not (0 < capacitance < 1e-12 and 0 < conductance < 1e-2):
        raise wave.WaveError(f"the loads read {capacitance * 1e15:.3g} fF and {conductance * 1e6:.3g} uS a side")
    return (capacitance, conductance), freq


def curves_at(header, netlist, folder, name, vdd):
    log = spice.run(bias_deck(header, netlist, vdd), folder, f"{name}_bias")
    vmid, vco, mmd, outbuf = spice.require(spice.measures(log), "vmid_op", "ibvco_op", "ibmmd_op", "iboutbuf_op")
    if not 10e-6 < vco < 200e-6:
        raise wave.WaveError(f"the bias block gives {vco * 1e6:.3g} uA to the vco")
    if not VTUNE[0] < vmid < VTUNE[-1]:
        raise wave.WaveError(f"vmid is {vmid:.3f} V, outside the tuning span")
    bias = {"vco": vco, "mmd": mmd, "outbuf": outbuf}
    level = tap_levels(header, netlist, folder, name, vdd)
    load, real_freq = real_load(header, netlist, folder, name, vdd, bias, level)
    setting = (bias, load)
    zero = [{tap: 0.0 for tap in TAPS} for _ in VTUNE]
    check = run_band(header, netlist, vdd, setting, REFERENCE_BAND, folder, f"{name}_check", level, zero, only=[MIDDLE])
    model_error = tuning.step_frequencies(check[0]["time"], check[0]["vdiff"], [(START, START + HOLD)])[0] - real_freq

    # the kick barely changes from band to band, so each band starts from the one before it
    probe = run_band(header, netlist, vdd, setting, BANDS[0], folder, f"{name}_probe", level, zero, PROBE)
    kick = [point["kick"] for point in probe]
    curves, amplitude, current, peak = {}, {}, {}, 0.0
    middle = int(np.argmin(np.abs(np.array(VTUNE) - vmid)))
    for band in BANDS:
        points = run_band(header, netlist, vdd, setting, band, folder, f"{name}_band{band:02d}", level, kick)
        if max(point["error"] for point in points) > TOLERANCE:
            kick = [point["kick"] for point in points]
            points = run_band(header, netlist, vdd, setting, band, folder, f"{name}_band{band:02d}_again", level, kick)
        worst = max(point["error"] for point in points)
        if worst > TOLERANCE:
            raise wave.WaveError(f"band {band}: the taps end {worst * 1e3:.2g} mV from their DC level")
        kick = [point["kick"] for point in points]
        windows = [(START, START + HOLD)]
        freq = [tuning.step_frequencies(point["time"], point["vdiff"], windows)[0] for point in points]
        curves[band] = (np.array(VTUNE), np.array(freq))
        lp = points[middle]["lp"]
        amplitude[band] = (lp.max() - lp.min()) / 2
        current[band] = points[middle]["current"]
        peak = max(peak, max(point["peak"] for point in points))
    return {"curves": curves, "amplitude": amplitude, "current": current, "peak": peak, "vmid": vmid,
            "bias": bias, "load": load, "model_error": model_error}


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
    for cell in ("vco", "coil", "mmd", "outbuf", "bias"):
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

    run = curves_at(header, netlist, folder, "vco_here", vdd)
    here, vmid = run["curves"], run["vmid"]
    there = curves_at(other_header, netlist, folder, "vco_there", vdd)["curves"]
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

    wave.emit("fmin_ghz", figures["fmin"] / 1e9)
    wave.emit("fmax_ghz", figures["fmax"] / 1e9)
    wave.emit("overlap_min_pct", figures["overlap_min_pct"])
    wave.emit("band_step_max_mhz", figures["band_step_max"] / 1e6)
    wave.emit("reach_below_min_mhz", figures["reach_below_min"] / 1e6)
    wave.emit("reach_above_min_mhz", figures["reach_above_min"] / 1e6)
    wave.emit("kvco_min_mhz_v", figures["kvco_min"] / 1e6)
    wave.emit("kvco_max_mhz_v", figures["kvco_max"] / 1e6)
    wave.emit("kvco_lock_min_mhz_v", figures["kvco_lock_min"] / 1e6)
    wave.emit("kvco_lock_max_mhz_v", figures["kvco_lock_max"] / 1e6)
    wave.emit("kvco_vmid_min_mhz_v", figures["kvco_vmid_min"] / 1e6)
    wave.emit("kvco_vmid_max_mhz_v", figures["kvco_vmid_max"] / 1e6)
    wave.emit("f_band0_ghz", figures["centres"][0] / 1e9)
    wave.emit("f_band15_ghz", figures["centres"][15] / 1e9)
    wave.emit("drift_margin_min_mhz", margin / 1e6)
    wave.emit("ivreg_ma", max(run["current"].values()) * 1e3)
    wave.emit("amplitude_min_v", min(run["amplitude"].values()))
    wave.emit("amplitude_max_v", max(run["amplitude"].values()))
    wave.emit("vmax_tank_v", run["peak"])
    wave.emit("vmid_v", vmid)
    wave.emit("ib_ua", run["bias"]["vco"] * 1e6)
    wave.emit("load_cap_ff", run["load"][0] * 1e15)
    wave.emit("load_res_kohm", 1e-3 / run["load"][1])
    wave.emit("load_model_error_mhz", run["model_error"] / 1e6)
    wave.emit("coil_q", imag / real)
    wave.emit("coil_l_nh", imag / (2 * np.pi * 2.52e9) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
