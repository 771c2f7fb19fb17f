import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, wave
from meas.edges import crossings
from meas.phase import net_charge
from meas.spur import reference_spur_dbc, ripple_pp, tone_amplitude, zero_crossing
from meas.tuning import step_frequencies

FREF = 100e6
PERIOD = 1 / FREF
REF_DELAY = 2e-9
TRIALS = (-0.7e-9, 0.1e-9)  # div edge against the ref edge for the first pass
WIDER = (-0.6e-9, 0.5e-9)
TSTEP = 10e-12
SETTLE = 5  # cycles after hold is released before the charge is counted
COUNT = 4  # cycles whose charge is averaged
LOCK_CYCLES = 16
RIPPLE_CYCLES = 8
REFBUF_DELAY = 0.4e-9  # first guess of the ref edge at the pfd; the runs measure it

# vco gain
BAND = 8
VREG = 1.3
DV = 0.025
VCO_STEP = 6.5e-12  # 50 steps a cycle up to 3.1 GHz
VCO_START = 3.5e-9
VCO_HOLD = 6e-9
TAPS = ("vlo", "vhi")  # varactor taps inside the vco, set from their DC level at the start
OUT_LOAD = "72f"  # each tank side: mmd and outbuf inputs, 30 fF each as estimated for the vco, and 12 fF of wire
VTUNE_WIRE = "30f"


def common(header, netlist):
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "Vddp vddp 0 {vdd}",
        "Vddc vddc 0 {vdd}",
        "Ren vdd en 300",
        "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
    ]
    for output in ("ib_mmd", "ib_outbuf", "ib_vco", "ib_ldo", "ib_lockwin"):
        lines.append(f"R{output} {output} 0 20k")  # stands for the consumer's diode
    lines += ["Cvref vref 0 1p", "Cvmid vmid 0 0.2p"]
    return lines


def loop_deck(header, netlist, tref, offset, stop, hold_release, filtered, vmid, cload):
    """refbuf, pfd and pump; the pump drives either a source held at vmid (filtered False) or the filter
    and the oscillator's vtune input."""
    div_delay = tref + offset - 40e-12  # the 80 ps edge crosses mid-supply halfway up
    lines = ["* pfd and pump in lock"] + common(header, netlist) + [
        "",
        "* REFERENCE AND DIVIDED CLOCK",
        f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.6g} 1n 1n 4n {PERIOD:.6g})",
        "Rrefsrc refsrc refin 50",
        "Xrefbuf vddr 0 refin ref refbuf",
        "Cref ref 0 20f",  # the logic's clock pin and wire beside the pfd
        f"Vdivsrc divsrc 0 pulse(0 {{vdd}} {div_delay:.6g} 80p 80p {PERIOD / 2 - 80e-12:.6g} {PERIOD:.6g})",
        "Rdivsrc divsrc div 50",
        "",
        "* PFD AND PUMP",
        f"Vhold holdsrc 0 pwl(0 {{vdd}} {hold_release:.6g} {{vdd}} {hold_release + 100e-12:.6g} 0)",
        "Rhold holdsrc hold 300",
        "Xpfd vddp 0 ref div hold ib_pfd up upb dn dnb upc dnc pfd",
        "Cupc upc 0 6f",  # lockwin input and wire
        "Cdnc dnc 0 6f",
        "Rpreset preset 0 300",
        "Xcp vddc 0 up upb dn dnb ib_cp preset vmid out cp",
    ]
    if filtered:
        lines += [
            "Vsense out filt 0",
            "Xlpf filt vtune 0 lpf",
            f"Cvtune vtune 0 {cload:.6g}",  # the oscillator's vtune input, from its own AC admittance
            f"Cwire vtune 0 {VTUNE_WIRE}",
            f".ic v(out)={vmid:.6g} v(filt)={vmid:.6g} v(xlpf.nz)={vmid:.6g} v(vtune)={vmid:.6g}",
        ]
    else:
        lines.append(f"Vsense out 0 {vmid:.6g}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 {TSTEP:.3g}",
        "let ipfd = -i(vddp)",
        "let icp = -i(vddc)",
        "let iout = i(vsense)",
        "let vud = v(up) - v(upb)",
        "wrdata pfdcp_wave.txt v(ref) v(div) iout ipfd icp vud" + (" v(vtune)" if filtered else ""),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_loop(header, netlist, folder, name, tref, offset, cycles, filtered=False, vmid=0.9, cload=0.0):
    hold_release = tref + 1.5 * PERIOD  # mid-cycle, away from both edges
    stop = tref + (cycles + 2) * PERIOD + PERIOD / 2
    spice.run(loop_deck(header, netlist, tref, offset, stop, hold_release, filtered, vmid, cload), folder, name)
    columns = wave.read(folder / "pfdcp_wave.txt")
    time = wave.column(columns, "time")
    return columns, time, stop


def edge_times(columns, vdd):
    time = wave.column(columns, "time")
    ref = crossings(time, wave.column(columns, "v(ref)"), vdd / 2, "rise")
    div = crossings(time, wave.column(columns, "v(div)"), vdd / 2, "rise")
    if ref.size < 2 or div.size < 2:
        raise wave.WaveError("no clock edges at the pfd inputs")
    return ref, div


def charge_per_cycle(header, netlist, folder, tref, offset, vmid, vdd):
    columns, time, stop = run_loop(header, netlist, folder, "pfdcp_trial", tref, offset, SETTLE + COUNT, vmid=vmid)
    ref, div = edge_times(columns, vdd)
    actual = float(np.median([div[np.argmin(np.abs(div - edge))] - edge for edge in ref[-COUNT:]]))
    end = float(time[-1])
    charge = net_charge(time, wave.column(columns, "iout"), end - COUNT * PERIOD, end) / COUNT
    return actual, charge, float(ref[-1] % PERIOD)


def vtune_load(header, netlist, folder, vmid):
    """The oscillator's vtune input as a capacitance at the reference frequency, from an AC run of the
    cell at its operating point."""
    lines = ["* vco vtune admittance"] + vco_common(header, netlist) + vco_lines(vmid, ac=True) + [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREF:.6g} {FREF:.6g}",
        "let cin = imag(i(vtunesrc)) / (2 * pi * frequency)",
        "print cin",
        ".endc",
        ".end",
        "",
    ]
    log = spice.run("\n".join(lines), folder, "pfdcp_cin")
    (cin,) = spice.require(spice.measures(log), "cin")
    cin = abs(cin)
    if not 0.1e-12 < cin < 50e-12:
        raise wave.WaveError(f"the vco's vtune input reads {cin * 1e12:.3g} pF")
    return cin


def vco_lines(vtune, ics=None, ac=False):
    lines = [
        "",
        "* OSCILLATOR",
        f".param vtp={vtune:.6g}",
        "Vtunesrc vtune 0 dc {vtp}" + (" ac 1" if ac else ""),
        f"Vreg vreg 0 {VREG}",
        "Xvco vreg 0 vtune b3 b2 b1 b0 lp ln outp outn ib_vco_in vco",
        "Vibvco ib_vco ib_vco_in 0",
        "Xcoil lp ln vreg 0 coil",
        f"Coutp outp 0 {OUT_LOAD}",
        f"Coutn outn 0 {OUT_LOAD}",
    ]
    for bit in range(4):
        level = "{vdd}" if BAND >> bit & 1 else "0"
        lines += [f"Vb{bit} b{bit}src 0 {level}", f"Rb{bit} b{bit}src b{bit} 300"]  # kit buffer output
    if ics is not None:
        lines.append(".ic v(lp)=1.31 v(ln)=1.29 " + " ".join(f"v(xvco.{tap})={volts:.6g}" for tap, volts in ics.items()))
    return lines


def vco_common(header, netlist):
    return [line for line in common(header, netlist) if not line.startswith("Rib_vco")]


def tap_levels(header, netlist, folder, vtune):
    lines = ["* vco taps"] + vco_common(header, netlist) + vco_lines(vtune) + [
        ".control",
        "set num_threads=1",
        "op",
    ] + [f"let {tap}_op = v(xvco.{tap})" for tap in TAPS] + [
        "print " + " ".join(f"{tap}_op" for tap in TAPS),
        ".endc",
        ".end",
        "",
    ]
    log = spice.run("\n".join(lines), folder, "pfdcp_taps")
    values = spice.require(spice.measures(log), *[f"{tap}_op" for tap in TAPS])
    return dict(zip(TAPS, values))


def vco_run(header, netlist, folder, vtune, start):
    stop = VCO_START + VCO_HOLD
    lines = ["* vco at one vtune"] + vco_common(header, netlist) + vco_lines(vtune, start) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {VCO_STEP} {stop:.4g} 0 {VCO_STEP}",
        "let vdiff = v(lp) - v(ln)",
        "wrdata pfdcp_vco.txt vdiff " + " ".join(f"v(xvco.{tap})" for tap in TAPS),
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, "pfdcp_vco")
    columns = wave.read(folder / "pfdcp_vco.txt")
    time = wave.column(columns, "time")
    inside = time >= VCO_START
    freq = step_frequencies(time, wave.column(columns, "vdiff"), [(VCO_START, stop)])[0]
    taps = {tap: float(np.mean(wave.column(columns, f"v(xvco.{tap})")[inside])) for tap in TAPS}
    return freq, taps


def vco_gain(header, netlist, folder, vtune):
    """Kvco at vtune from two short runs of the oscillator, vtune - DV and vtune + DV. The taps sit on
    megohm dividers, so each run starts them where the start-up kick leaves them at their DC level."""
    freq = []
    for point in (vtune - DV, vtune + DV):
        level = tap_levels(header, netlist, folder, point)
        _, settled = vco_run(header, netlist, folder, point, level)
        start = {tap: 2 * level[tap] - settled[tap] for tap in TAPS}
        found, _ = vco_run(header, netlist, folder, point, start)
        freq.append(found)
    return (freq[1] - freq[0]) / (2 * DV)


def operating_point(header, netlist, folder):
    lines = ["* bias operating point"] + common(header, netlist) + [
        ".control",
        "set num_threads=1",
        "op",
        "let vmid_op = v(vmid)",
        "print vmid_op",
        ".endc",
        ".end",
        "",
    ]
    (vmid,) = spice.require(spice.measures(spice.run("\n".join(lines), folder, "pfdcp_op")), "vmid_op")
    if not 0.4 < vmid < 1.4:
        raise wave.WaveError(f"vmid is {vmid:.3f} V")
    return vmid


def supply(header):
    for line in header.read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise spice.SimError(f"{header} sets no vdd")


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir()
    vdd = supply(header)
    vmid = operating_point(header, netlist, folder)

    # FIRST PASS: the div offset that makes the net pump charge zero, with the output held at vmid
    points = [charge_per_cycle(header, netlist, folder, REF_DELAY + 0.5e-9 + REFBUF_DELAY, TRIALS[0], vmid, vdd)]
    tref = points[0][2]
    points.append(charge_per_cycle(header, netlist, folder, tref, TRIALS[1], vmid, vdd))
    if points[0][1] * points[1][1] > 0:
        points += [charge_per_cycle(header, netlist, folder, tref, offset, vmid, vdd) for offset in WIDER]
    offset = zero_crossing([point[0] for point in points], [point[1] for point in points])
    points.append(charge_per_cycle(header, netlist, folder, tref, offset, vmid, vdd))
    offset = zero_crossing([point[0] for point in points], [point[1] for point in points])
    for actual, charge, _ in points:
        print(f"note: div offset {actual * 1e12:.1f} ps gives {charge * 1e15:.2f} fC a cycle", file=sys.stderr)

    # SECOND PASS: the pump into the filter at that offset
    cload = vtune_load(header, netlist, folder, vmid)
    columns, time, stop = run_loop(header, netlist, folder, "pfdcp_lock", tref, offset, LOCK_CYCLES, True, vmid, cload)
    vtune = wave.column(columns, "v(vtune)")
    start = float(time[-1]) - RIPPLE_CYCLES * PERIOD
    amplitude = tone_amplitude(time, vtune, FREF, RIPPLE_CYCLES)
    ripple = ripple_pp(time, vtune, start, FREF)
    up_rise = crossings(time, wave.column(columns, "vud"), 0.0, "rise")
    up_fall = crossings(time, wave.column(columns, "vud"), 0.0, "fall")
    late = up_rise[up_rise > start]
    if late.size < 2:
        raise wave.WaveError("no up pulses in the lock window")
    width = np.array([up_fall[up_fall > edge][0] - edge for edge in late[:-1]])
    end = float(time[-1])
    power_pfd = net_charge(time, wave.column(columns, "ipfd"), start, end) / (end - start) * vdd
    power_cp = net_charge(time, wave.column(columns, "icp"), start, end) / (end - start) * vdd

    # OSCILLATOR GAIN at the lock point
    kvco = vco_gain(header, netlist, folder, net_charge(time, vtune, start, end) / (end - start))
    if not 1e6 < kvco < 1e9:
        raise wave.WaveError(f"Kvco reads {kvco / 1e6:.3g} MHz/V")

    wave.emit("ref_spur_dbc", reference_spur_dbc(kvco, amplitude, FREF))
    wave.emit("ripple_mv", ripple * 1e3)
    wave.emit("kvco_mhz_v", kvco / 1e6)
    wave.emit("phase_offset_ps", offset * 1e12)
    wave.emit("min_pulse_ps", float(np.median(width)) * 1e12)
    wave.emit("pfd_power_mw", power_pfd * 1e3)
    wave.emit("cp_power_mw", power_cp * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
