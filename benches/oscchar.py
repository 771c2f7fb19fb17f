import dataclasses
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import spice, tuning, wave

BANDS = tuple(range(16))
VTUNE = tuple(round(0.4 + 0.1 * index, 2) for index in range(11))
VREG = 1.3
PUSH_STEP = 0.05  # VREG either side of nominal for the pushing
PUSH_BANDS = (0, 8, 15)
TSTEP = 6.5e-12  # 50 steps a cycle up to 3.1 GHz
START = 2.5e-9  # start-up from a kick matched to the amplitude
HOLD = 3e-9
MIN_CYCLES = 5
TAPS = ("vlo", "vhi")  # varactor taps inside the vco
TOLERANCE = 2e-3  # tap error allowed after the start-up kick
ZRING = 48.0  # differential ring amplitude per ampere of tank kick
KICK = 10e-3  # tank kick before a swing is known
TEST_CURRENT = 50e-9  # into each tap, for its resistance
RATIO_BITS = {"p3": 1, "p2": 0, "p1": 0, "p0": 1, "pext": 0}  # ratio 25
RELEASE = 1e-9  # mmd reset, released well before the measured window
REFERENCE_BAND = 8
REFERENCE_START = 2.5e-9
CYCLES = 10  # whole cycles for the load admittance
LOAD_DIV = "25f"  # stands for the pfd div input and wire
LOAD_CLKOUT = "200f"  # the SoC clock input and wire
CAP_FREQ = 1e6  # small-signal frequency of the vtune capacitance


class CharError(RuntimeError):
    pass


@dataclasses.dataclass
class Oscillator:
    """Result of characterise(). Frequencies in Hz, voltages in V, currents in A.

    vtune            the grid (ascending numpy array)
    freq             {band: frequencies on the grid} at VREG = vreg
    vmid, vreg, temp pump preset voltage from the bias block, regulator voltage, temperature (C)
    bias             {"vco", "mmd", "outbuf": current from the bias block}
    load             (capacitance F, conductance S) standing for the mmd and outbuf on each side
    load_error       frequency of the equivalent load less that of the real one (band 8, 0.9 V)
    tap_current      current the oscillator draws from vtune on the grid (DC, negative when it gives)
    vtune_capacitance  capacitance seen at vtune on the grid (1 MHz, oscillator off)
    pushing          df/dVREG, mean over PUSH_BANDS at the grid point nearest vmid (None if not run)
    pushing_by_band  {band: df/dVREG}
    amplitude        {band: half the peak-to-peak of lp at the grid point nearest vmid}
    ivreg            {band: current from VREG at that point}
    peak             largest tank node voltage over the second half of any measured window
    cpu_s            CPU time of the ngspice runs
    start            {band: one {"kick", "vlo", "vhi"} a grid point}, the operating-point currents across the
                     tank and into each tap (A) that start that point on its swing with its taps on their DC level
    """

    vtune: np.ndarray
    freq: dict
    vmid: float
    vreg: float
    temp: float
    bias: dict
    load: tuple
    load_error: float
    tap_current: np.ndarray
    vtune_capacitance: np.ndarray
    pushing: float
    pushing_by_band: dict
    amplitude: dict
    ivreg: dict
    peak: float
    cpu_s: float
    start: dict = dataclasses.field(default_factory=dict)

    def frequency(self, band, vtune):
        """Frequency of a band at vtune, linear between grid points."""
        return tuning.frequency_at(self.vtune, self.freq[band], vtune)

    def gain(self, band, vtune):
        """Kvco in Hz/V at vtune: central differences on the grid, linear between grid points."""
        slope = np.gradient(self.freq[band], self.vtune)
        if not self.vtune[0] <= vtune <= self.vtune[-1]:
            raise CharError(f"{vtune} V lies outside the grid")
        return float(np.interp(vtune, self.vtune, slope))

    def curves(self):
        """{band: (vtune, freq)} as meas.tuning takes them."""
        return {band: (self.vtune.copy(), self.freq[band].copy()) for band in sorted(self.freq)}


def characterise(header, netlist, folder, vdd, temp=None, vtune=VTUNE, bands=BANDS, vreg=VREG, pushing=True):
    """Tuning curves of the vco with its coil, biased by the bias block and loaded by the mmd and outbuf.

    header, netlist  the corner's model header (with .temp) and a netlist holding vco, coil, mmd, outbuf
                     and bias, as signoff hands them to a command bench
    folder           run folder for the decks and waveforms (created, never shared)
    vdd              supply voltage of the corner (V)
    temp             temperature in C, or None for the header's own
    vtune            ascending grid of tuning voltages (V); the default is 0.4 to 1.4 V by 0.1 V
    bands            bank codes to run (a higher code is a lower frequency)
    vreg             regulator voltage on the coil's centre tap (V) for the curves
    pushing          False skips the df/dVREG runs (vreg +- PUSH_STEP at the grid point nearest vmid)

    Returns an Oscillator. Raises CharError (or spice.SimError, wave.WaveError) when a run fails, the
    oscillator stops or the taps cannot be brought within TOLERANCE of their DC level.

    Each point is one transient of START + HOLD with trap steps of TSTEP, its frequency from rising
    zero crossings of lp - ln over HOLD. Against 6 ns windows after 3.5 ns of start-up the points lie
    within -0.9 to +0.5 MHz and the vco rows within 0.6 MHz (tt, -40 C, every band and point). The full
    grid and 16 bands take about 75 s of one core; the vco note gives the runs.
    """
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(header)
    if temp is not None:
        header = header_at(header, folder, temp)
    temp = header_temp(header)
    grid = np.asarray(vtune, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise CharError("the vtune grid must hold two or more ascending points")
    bands = list(bands)
    if not bands or any(band not in BANDS for band in bands):
        raise CharError(f"bands {bands} are not bank codes")

    # BIAS AND OPERATING LEVELS
    log = spice.run(bias_deck(header, netlist, vdd), folder, "bias")
    vmid, vco, mmd, outbuf = spice.require(spice.measures(log), "vmid_op", "ibvco_op", "ibmmd_op", "iboutbuf_op")
    if not 10e-6 < vco < 200e-6:
        raise CharError(f"the bias block gives {vco * 1e6:.3g} uA to the vco")
    if not grid[0] < vmid < grid[-1]:
        raise CharError(f"vmid is {vmid:.3f} V, outside the grid")
    bias = {"vco": vco, "mmd": mmd, "outbuf": outbuf}
    middle = int(np.argmin(np.abs(grid - vmid)))
    vregs = (vreg, vreg - PUSH_STEP, vreg + PUSH_STEP) if pushing else (vreg,)
    levels, current, capacitance, resistance = tap_levels(header, netlist, folder, vdd, bias, grid, vregs)

    # LOAD
    centre = int(np.argmin(np.abs(grid - 0.9)))
    load, real_freq = real_load(header, netlist, folder, vdd, bias, grid[centre], vreg)
    setting = Setting(header, netlist, vdd, bias, load, grid, folder, levels, resistance)
    quiet = {"kick": KICK, **{tap: 0.0 for tap in TAPS}}
    check = setting.run("check", [(REFERENCE_BAND, vreg)], [centre], {0: {centre: quiet}}, REFERENCE_START,
                        reference_hold())
    load_error = check[0][centre]["freq"] - real_freq

    # BANDS
    # The first run only finds the kicks and swings for the next.
    everywhere = range(grid.size)
    runs = [(bands[0], vreg)] + [(band, vreg) for band in bands]
    found = setting.settled("bands", runs, everywhere, {0: {index: quiet for index in everywhere}})[1:]
    freq, amplitude, ivreg, peak, results, start = {}, {}, {}, 0.0, {}, {}
    for band, points in zip(bands, found):
        freq[band] = np.array([points[index]["freq"] for index in everywhere])
        start[band] = [dict(points[index]["next"]) for index in everywhere]
        amplitude[band] = points[middle]["amplitude"]
        ivreg[band] = points[middle]["ivreg"]
        peak = max(peak, max(point["peak"] for point in points.values()))
        results[band] = points

    # PUSHING
    by_band = {}
    if pushing:
        runs, seeds = [], {}
        for band in PUSH_BANDS:
            own = results.get(band, results[bands[-1]])[middle]["next"]
            for shifted in vregs[1:]:
                seeds[len(runs)] = {middle: {"kick": own["kick"], **{
                    tap: own[tap] + (levels[shifted][middle][tap] - levels[vreg][middle][tap]) / resistance[tap]
                    for tap in TAPS}}}
                runs.append((band, shifted))
        found = setting.settled("push", runs, [middle], seeds)
        for number, band in enumerate(PUSH_BANDS):
            low, high = found[2 * number][middle]["freq"], found[2 * number + 1][middle]["freq"]
            by_band[band] = (high - low) / (2 * PUSH_STEP)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Oscillator(
        vtune=grid, freq=freq, vmid=vmid, vreg=vreg, temp=temp, bias=bias, load=load, load_error=load_error,
        tap_current=current, vtune_capacitance=capacitance,
        pushing=float(np.mean(list(by_band.values()))) if by_band else None, pushing_by_band=by_band,
        amplitude=amplitude, ivreg=ivreg, peak=peak,
        cpu_s=(spent.ru_utime + spent.ru_stime) - (began.ru_utime + began.ru_stime), start=start)


# HEADER

def header_temp(header):
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", pathlib.Path(header).read_text())
    if not match:
        raise CharError(f"{header} has no .temp line")
    return float(match.group(1))


def header_at(header, folder, temp):
    text = pathlib.Path(header).read_text()
    if not re.search(r"(?im)^\.temp\s", text):
        raise CharError(f"{header} has no .temp line")
    path = pathlib.Path(folder) / f"header_{temp:g}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temp:g}", text))
    return path


# DECKS

def circuit(header, netlist, vdd, bias=None, load=None, vreg=VREG):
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
        f"Vreg vreg 0 {vreg}",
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


def parameters(vdd, band=0, vtune=0.9):
    """.param line for the bank code and vtune."""
    values = {f"vb{bit}": vdd if band >> bit & 1 else 0 for bit in range(4)}
    values["vtp"] = vtune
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


def levels_deck(header, netlist, vdd, bias, grid, vregs):
    """Operating point at each grid point and VREG: the taps' DC levels, the DC current into vtune and the
    small-signal capacitance at vtune. The taps carry no DC current, so the oscillating circuit settles
    to the same levels. vtune is driven straight from its source here."""
    lines = ["* vco tap levels"] + circuit(header, netlist, vdd, bias)
    lines[lines.index("Vtune vtune_src 0 {vtp}")] = "Vtune vtune_src 0 dc {vtp} ac 1"
    lines[lines.index("Rtune vtune_src vtune 100")] = "Rtune vtune_src vtune 1m"
    lines.remove("Ctune vtune 0 1.5p")
    lines += [f"Itest{tap} 0 xvco.{tap} 0" for tap in TAPS]
    lines += [parameters(vdd), ".control", "set num_threads=1"]
    for set_index, vreg in enumerate(vregs):
        lines.append(f"alter vreg dc={vreg}")
        for index, volts in enumerate(grid):
            name = f"{set_index}_{index}"
            lines += [
                f"alter vtune dc={volts}",
                "op",
                f"let vlo_{name} = v(xvco.vlo)",
                f"let vhi_{name} = v(xvco.vhi)",
                f"let itap_{name} = -i(vtune)",
                f"print vlo_{name} vhi_{name} itap_{name}",
            ]
            if set_index == 0:
                lines += [
                    f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
                    f"let cap_{name} = imag(-i(vtune)) / (2 * pi * {CAP_FREQ:g})",
                    f"print cap_{name}",
                ]
    middle = grid.size // 2
    lines += [f"alter vreg dc={vregs[0]}", f"alter vtune dc={grid[middle]}"]
    for tap in TAPS:
        lines += [f"alter itest{tap} dc={TEST_CURRENT}", "op", f"let shift_{tap} = v(xvco.{tap})",
                  f"print shift_{tap}", f"alter itest{tap} dc=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tap_levels(header, netlist, folder, vdd, bias, grid, vregs):
    log = spice.run(levels_deck(header, netlist, vdd, bias, grid, vregs), folder, "levels")
    found = spice.measures(log)
    levels = {}
    for set_index, vreg in enumerate(vregs):
        levels[vreg] = []
        for index in range(grid.size):
            name = f"{set_index}_{index}"
            low, high = spice.require(found, f"vlo_{name}", f"vhi_{name}")
            levels[vreg].append({"vlo": low, "vhi": high})
    current = np.array([spice.require(found, f"itap_0_{index}")[0] for index in range(grid.size)])
    capacitance = np.array([spice.require(found, f"cap_0_{index}")[0] for index in range(grid.size)])
    if not np.all((capacitance > 0.1e-12) & (capacitance < 20e-12)):
        raise CharError(f"the vtune capacitance reads {capacitance}")
    resistance = {}
    for tap in TAPS:
        shifted = spice.require(found, f"shift_{tap}")[0]
        resistance[tap] = (shifted - levels[vregs[0]][grid.size // 2][tap]) / TEST_CURRENT
        if not 10e3 < resistance[tap] < 100e6:
            raise CharError(f"the tap {tap} reads {resistance[tap]:.3g} ohm")
    return levels, current, capacitance, resistance


def reference_hold():
    return (CYCLES + 1) / 2.2e9


def reference_deck(header, netlist, vdd, bias, vtune, vreg, wavefile):
    """One transient with the mmd and outbuf as the real load, started as Setting starts its runs."""
    stop = REFERENCE_START + reference_hold()
    lines = ["* vco with its real loads"] + circuit(header, netlist, vdd, bias, "real", vreg) + [
        parameters(vdd, REFERENCE_BAND, vtune),
        "Vgate gate 0 pwl(0 1 10p 0)",
        f"Gkick lp ln gate 0 {KICK}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {TSTEP} {stop:.4g} {REFERENCE_START:.4g} {TSTEP}",
        "let vdiff = v(lp) - v(ln)",
        f"wrdata {wavefile} vdiff v(outp) v(outn) i(vsensep) i(vsensen)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def real_load(header, netlist, folder, vdd, bias, vtune, vreg):
    """The mmd and outbuf inputs' admittance at the carrier, from the circuit with those cells in it.
    Each load is then replaced by that admittance, because the divider running at the carrier costs
    twenty times the oscillator's own time points."""
    deck = reference_deck(header, netlist, vdd, bias, vtune, vreg, "real.txt")
    spice.run(deck, folder, "real")
    columns = wave.read(folder / "real.txt")
    time = wave.column(columns, "time")
    freq = tuning.step_frequencies(time, wave.column(columns, "vdiff"),
                                   [(REFERENCE_START, REFERENCE_START + reference_hold())], MIN_CYCLES)[0]
    first = REFERENCE_START + 0.05e-9
    if first + CYCLES / freq > time[-1]:
        raise CharError(f"{CYCLES} cycles at {freq / 1e9:.4g} GHz do not fit in the record")
    sides = [tuning.admittance(time, wave.column(columns, f"v(out{side})"), wave.column(columns, f"i(vsense{side})"),
                               freq, first, CYCLES) for side in ("p", "n")]
    admittance = sum(sides) / 2
    capacitance, conductance = admittance.imag / (2 * np.pi * freq), admittance.real
    if not (0 < capacitance < 1e-12 and 0 < conductance < 1e-2):
        raise CharError(f"the loads read {capacitance * 1e15:.3g} fF and {conductance * 1e6:.3g} uS a side")
    return (capacitance, conductance), freq


class Setting:
    """Transients of the vco with the equivalent load: one copy of the vco, coil and load a point, and a
    sequence of runs (band, VREG) in one ngspice process, because loading the kit's models costs as
    much as a transient. Each run changes only the bank code and the sources, so the circuit is never
    reloaded. The start-up is set by currents that flow only in the operating point: one across the
    tank, whose ring starts the oscillation near its final swing, and one into each tap.

    The taps sit on megohm dividers, so the kick that the start-up gives them would last the whole run.
    Each run sets its tap currents from the run before it, so that the kick lands the taps on their DC
    level, as the kick barely changes from band to band."""

    def __init__(self, header, netlist, vdd, bias, load, grid, folder, levels, resistance):
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.bias, self.load, self.grid, self.folder = bias, load, grid, folder
        self.levels, self.resistance = levels, resistance

    def deck(self, name, runs, points, seeds, start, hold):
        capacitance, conductance = self.load
        lines = [
            f"* vco {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            "* SUPPLIES, BIAS AND START-UP",
            f"Vreg vreg 0 {VREG}",
            f"Iib 0 ib {self.bias['vco']:.6g}",
            "Vgate gate 0 pwl(0 1 10p 0)",  # operating-point currents end at time zero
            "Gkick lp ln gate 0 0",
        ]
        lines += [f"G{tap} 0 xvco.{tap} gate 0 0" for tap in TAPS]
        lines += [
            "",
            "* TUNING VOLTAGE AND BANK CODE",
            f"Vtune vtune_src 0 {self.grid[points[0]]:.6g}",
            "Rtune vtune_src vtune 100",
            "Ctune vtune 0 1.5p",  # the filter's last capacitor
        ]
        for bit in range(4):
            lines += [f"Vb{bit} b{bit}_src 0 0", f"Rb{bit} b{bit}_src b{bit} 300"]  # kit buffer output
        lines += [
            "",
            "* DEVICE UNDER TEST AND LOAD",
            "Xvco vreg 0 vtune b3 b2 b1 b0 lp ln outp outn ib vco",
            "Xcoil lp ln vreg 0 coil",
        ]
        for side in ("p", "n"):
            lines += [f"Cload{side} out{side} 0 {capacitance:.6g}", f"Rload{side} out{side} 0 {1 / conductance:.6g}"]
        lines += [
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option method=trap",
        ]
        stop = start + hold
        probes = "vdiff v(lp) v(ln) ivreg " + " ".join(f"v(xvco.{tap})" for tap in TAPS)
        for number, (band, vreg) in enumerate(runs):
            lines += ["", f"* RUN {number}: BAND {band}, VREG {vreg:g} V"]
            for index, seed in seeds.get(number, {}).items():
                copy = f"{index:02d}"
                lines.append(f"let kick{copy} = {seed['kick']:.6g}")
                lines += [f"let {tap}{copy} = {seed[tap]:.6g}" for tap in TAPS]
            lines += [f"alter vb{bit} dc={self.vdd if band >> bit & 1 else 0}" for bit in range(4)]
            lines.append(f"alter vreg dc={vreg}")
            for index in points:
                copy = f"{index:02d}"
                lines += [f"alter vtune dc={self.grid[index]:.6g}", f"alter gkick gain=$&kick{copy}"]
                lines += [f"alter g{tap} gain=$&{tap}{copy}" for tap in TAPS]
                lines.append(f"print kick{copy} " + " ".join(f"{tap}{copy}" for tap in TAPS))
                lines += [
                    f"tran {TSTEP} {stop:.4g} {start:.4g} {TSTEP}",
                    "let vdiff = v(lp) - v(ln)",
                    "let ivreg = -i(vreg)",
                    f"wrdata {name}_{number:02d}_{copy}.txt {probes}",
                ]
                if number + 1 < len(runs):
                    following = runs[number + 1][1]
                    lines += [f"meas tran swing max vdiff from={start:.4g} to={stop:.4g}",
                              f"let kick{copy} = swing / {ZRING}"]
                    for tap in TAPS:
                        target = self.levels[following][index][tap]
                        lines += [f"meas tran mean{tap} avg v(xvco.{tap}) from={start:.4g} to={stop:.4g}",
                                  f"let {tap}{copy} = {tap}{copy} + ({target:.6g} - mean{tap}) / "
                                  f"{self.resistance[tap]:.6g}"]
                lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, runs, points, seeds, start=START, hold=HOLD):
        """Run the sequence. seeds maps a run's number to each point's currents for that run: kick (A
        across the tank) and one current a tap (A into it); runs without seeds take them from the run
        before. Run 0 needs seeds. Returns a list, a run, of {point: figures}."""
        points = list(points)
        if set(seeds.get(0, {})) != set(points):
            raise CharError(f"{name}: the first run has no seed for every point")
        log = spice.run(self.deck(name, runs, points, seeds, start, hold), self.folder, name)
        used = re.findall(r"(?m)^\s*((?:kick|vlo|vhi)\d\d)\s*=\s*([-+0-9.eE]+)", log)
        results = []
        for number, (band, vreg) in enumerate(runs):
            found = {}
            for index in points:
                columns = wave.read(self.folder / f"{name}_{number:02d}_{index:02d}.txt")
                time = wave.column(columns, "time")
                inside = (time >= start) & (time <= start + hold)
                if inside.sum() < 10:
                    raise CharError(f"{name}: no samples after start-up")
                level = self.levels[vreg][index]
                taps = {tap: float(np.mean(wave.column(columns, f"v(xvco.{tap})")[inside])) for tap in TAPS}
                vdiff = wave.column(columns, "vdiff")
                lp = wave.column(columns, "v(lp)")[inside]
                late = time >= start + hold / 2  # the start-up ring still lifts the first peaks
                tank = np.concatenate((wave.column(columns, "v(lp)")[late], wave.column(columns, "v(ln)")[late]))
                swing = float(np.max(vdiff[inside]))
                found[index] = {
                    "freq": tuning.step_frequencies(time, vdiff, [(start, start + hold)], MIN_CYCLES)[0],
                    "error": max(abs(taps[tap] - level[tap]) for tap in TAPS),
                    "amplitude": float(lp.max() - lp.min()) / 2,
                    "peak": float(tank.max()),
                    "ivreg": float(np.mean(wave.column(columns, "ivreg")[inside])),
                    "next": {"kick": swing / ZRING},
                }
                found[index]["next"].update({tap: 0.0 for tap in TAPS})
                found[index]["means"] = taps
            results.append(found)
        self._currents(used, runs, points, results)
        return results

    def settled(self, name, runs, points, seeds):
        """run(), then each run whose taps ended off their DC level once more with its own currents."""
        results = self.run(name, runs, points, seeds)
        points = list(points)
        again = [number for number, found in enumerate(results)
                 if max(found[index]["error"] for index in points) > TOLERANCE]
        if again:
            own = {place: {index: results[number][index]["next"] for index in points}
                   for place, number in enumerate(again)}
            redone = self.run(f"{name}_again", [runs[number] for number in again], points, own)
            for place, number in enumerate(again):
                results[number] = redone[place]
        for number, found in enumerate(results):
            worst = max(found[index]["error"] for index in points)
            if worst > TOLERANCE:
                band, vreg = runs[number]
                raise CharError(f"band {band} at VREG {vreg:g} V: the taps end {worst * 1e3:.2g} mV from their "
                                f"DC level")
        return results

    def _currents(self, used, runs, points, results):
        """The currents each run used, from the deck's printout, and those that would land its own taps."""
        values = {}
        for key, value in used:
            values.setdefault(key, []).append(float(value))
        for index in points:
            copy = f"{index:02d}"
            for tap in TAPS:
                series = values.get(f"{tap}{copy}", [])
                if len(series) != len(runs):
                    raise CharError(f"the deck printed {len(series)} currents for {tap}{copy}, not {len(runs)}")
                for number, (band, vreg) in enumerate(runs):
                    point = results[number][index]
                    level = self.levels[vreg][index][tap]
                    point["next"][tap] = series[number] + (level - point["means"][tap]) / self.resistance[tap]
