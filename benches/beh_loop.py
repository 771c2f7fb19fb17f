import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np
from scipy import signal

from meas import edges, mash, phase, spice, wave
from model import loop_eq

# LOOP
FREF = 100e6
N_INT, N_FRAC = 25, 314573
N = N_INT + N_FRAC / 2 ** 20
KVCO = 60e6  # Hz/V, a placeholder until the vco bench measures it
IB_CP = 20e-6  # the pump multiplies it by 10
LPF = loop_eq.FIRST_CUT
VPRESET = 0.9  # vtune at which the oscillator sits at N fref
LAG = 2.5e-9  # first divided edge after its reference edge

# RUN
RELEASE = 30e-9  # divider reset release, on a reference edge
STOP = 2e-6
MAX_STEP = 20e-12
WINDOW = 1.2e-9
CYCLES = 32
SYNC_CYCLES = 2  # divided cycles at the reset code while the logic's reset synchroniser releases

# LOADS
C_REF = 10e-15  # pfd ref input and the logic's clk_ref pin
C_DIV = 10e-15  # pfd div input and the logic's clk_div pin
C_CODE = 20e-15  # divider code inputs and wiring


def vco_function(curves):
    """.func fvco(code, vt) from per-band tuning curves {code: (vtune, frequency)}.

    A code with no curve of its own takes the highest listed band's curve.
    """
    if not curves:
        raise wave.WaveError("no tuning curve for the oscillator")
    pieces = []
    for code, (volts, hertz) in sorted(curves.items()):
        volts = np.asarray(volts, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
        if volts.size < 2 or volts.shape != hertz.shape or np.any(np.diff(volts) <= 0):
            raise wave.WaveError(f"band {code}: a curve needs two or more points in rising vtune")
        table = ", ".join(f"{v:.6g}, {f:.10g}" for v, f in zip(volts, hertz))
        pieces.append((code, f"pwl(vt, {table})"))
    expression = pieces[-1][1]
    for code, piece in reversed(pieces[:-1]):
        expression = f"(abs(code - {code}) < 0.5 ? {piece} : {expression})"
    return f".func fvco(code, vt) {{{expression}}}\n"


def linear_curve(kvco=KVCO, center=VPRESET, frequency=N * FREF):
    volts = np.array([0.0, 1.8])
    return volts, frequency + kvco * (volts - center)


def header():
    """The signoff header when one is given (models, .temp, .param vdd), else the typical corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {spice.environment_file('SIGNOFF_HEADER')}\n"
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not kit.is_file():
        raise spice.SimError(f"{kit} is missing: set PDK_ROOT")
    return f".lib {kit} tt\n.param vdd=1.8\n.temp 27\n"


def filter_lines(ideal):
    """The kit filter of xschem/lpf.sch, or the first cut as ideal parts."""
    if ideal:
        lpf = LPF
        return f"""R1 cpout lpf_zero {lpf.r1}
C1 lpf_zero 0 {lpf.c1}
C2 cpout 0 {lpf.c2}
R3 cpout vtune {lpf.r3}
C3 vtune 0 {lpf.c3}
.ic v(cpout)={VPRESET} v(lpf_zero)={VPRESET} v(vtune)={VPRESET}
"""
    netlist = ROOT / "build" / "xschem" / "lpf.spice"
    if not netlist.is_file():
        raise spice.SimError(f"{netlist} is missing: run make netlists")
    return f""".include {netlist}
Xlpf cpout vtune 0 lpf
.ic v(cpout)={VPRESET} v(xlpf.nz)={VPRESET} v(vtune)={VPRESET}
"""


def spiceinit(folder):
    """A run folder of our own needs the kit's compatibility mode, which signoff's folder already has."""
    if not os.environ.get("SIGNOFF_DIR"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")


def includes():
    return "".join(f".include {ROOT / 'beh' / name}.spice\n" for name in ("vco_beh", "mmd_beh", "pfd_beh", "cp_beh"))


def logic_vvp():
    path = ROOT / "build" / "rtl" / "loop_logic.vvp"
    if not path.is_file():
        raise spice.SimError(f"{path} is missing: run make rtl")
    return path


# LOOP DECK
def loop_deck(paired, max_step, ideal):
    """paired is the reference edge that the first divided edge meets, and the pfd is held until just before it."""
    first_reference = paired % 10e-9
    return f"""* behavioural loop, fractional N {N:.6f}
{header()}{includes()}{vco_function({0: linear_curve()})}
* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Vreg vreg 0 1.3
Ibcp vdd ib_cp {IB_CP}
Ibpfd vdd ib_pfd 20u
Rmid1 vdd vmid 20k
Rmid2 vmid 0 20k
Vzero zero 0 0

* REFERENCE
* stands for the refbuf output, under 100 ps edges into the pfd and the logic
Vref ref_source 0 PULSE(0 {{vdd}} {first_reference - 25e-12:.6e} 50p 50p 4.95n 10n)
Rref ref_source clk_ref 50
Cref clk_ref 0 {C_REF}

* PFD, PUMP, FILTER
Vhold hold_source 0 PWL(0 {{vdd}} {paired - 4e-9:.6e} {{vdd}} {paired - 3.95e-9:.6e} 0)
Rhold hold_source hold 50
Xpfd vdd 0 clk_ref clk_div hold ib_pfd up upb dn dnb upc dnc pfd_beh
Xcp vdd 0 up upb dn dnb ib_cp zero vmid cpout cp_beh
{filter_lines(ideal)}
* OSCILLATOR AND DIVIDER
Xvco vreg 0 vtune 0 0 0 0 phase vco_beh
Vrst rst_source 0 PWL(0 0 {RELEASE - 25e-12:.6e} 0 {RELEASE + 25e-12:.6e} {{vdd}})
Rrst rst_source rstn 50
Xmmd vdd 0 phase p3 p2 p1 p0 pext rstn clk_div mmd_beh
Cdiv clk_div 0 {C_DIV}

* LOGIC
Vwin win_source 0 {{vdd}}
Rwin win_source inwin 50
aadc [clk_ref clk_div rstn inwin] [d_clk_ref d_clk_div d_rst_n d_inwin] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
alogic [d_clk_ref d_clk_div d_rst_n d_inwin] [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] logic
.model logic d_cosim delay=0.3n simulation="ivlng" sim_args=["{logic_vvp()}" "+n_int={N_INT}" "+n_frac={N_FRAC}"]
adac [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] [p3 p2 p1 p0 pext lock] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
Cp3 p3 0 {C_CODE}
Cp2 p2 0 {C_CODE}
Cp1 p1 0 {C_CODE}
Cp0 p0 0 {C_CODE}
Cpext pext 0 {C_CODE}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p {STOP:.6e} 0 {max_step:.6e}
wrdata beh_loop.txt v(clk_ref) v(clk_div) v(vtune) v(phase)
.endc
.end
"""


def first_divided_edge():
    """Where the first divided edge falls, one reset ratio after release."""
    return RELEASE + mash.RESET_RATIO / (N * FREF)


def model_error(times, lag, walk_times, walk):
    """Linear loop's oscillator phase error after a lag at times[0], driven also by the modulator walk."""
    loop = loop_eq.Loop(IB_CP * 10, KVCO, N, LPF)
    grid = np.arange(times[0], times[-1] + 1e-9, 1e-9)
    step = lag * loop_eq.error_step(loop, grid - grid[0])
    numerator, denominator = loop_eq.closed_loop_polynomials(loop)
    applied = walk[np.clip(np.searchsorted(walk_times, grid, side="right") - 1, 0, walk.size - 1)]
    applied[grid < walk_times[0]] = 0.0
    _, followed, _ = signal.lsim((numerator / N, denominator), applied, grid - grid[0])
    return np.interp(times, grid, step - followed)


def run_loop(folder, max_step, ideal):
    paired = first_divided_edge() - LAG
    spiceinit(folder)
    spice.run(loop_deck(paired, max_step, ideal), folder, "beh_loop")
    columns = wave.read(folder / "beh_loop.txt")
    time = wave.column(columns, "time")
    vdd = float(np.max(wave.column(columns, "v(clk_ref)")))
    reference = edges.crossings(time, wave.column(columns, "v(clk_ref)"), vdd / 2, "rise")
    divided = edges.crossings(time, wave.column(columns, "v(clk_div)"), vdd / 2, "rise")
    if divided.size < 100:
        raise wave.WaveError(f"only {divided.size} divided edges")
    at, errors = phase.phase_errors(reference, divided)
    if at.size != divided.size:
        raise wave.WaveError("a divided edge fell outside the reference edges")

    # MODULATOR WALK
    ratios = phase.divided_ratios(divided, N * FREF)
    expected = np.concatenate((np.full(SYNC_CYCLES, mash.RESET_RATIO), mash.ratios(N_INT, N_FRAC, ratios.size)))
    walk = phase.walk(ratios, N, N * FREF)
    own = errors - walk

    start = at[0]
    model = model_error(at, errors[0], divided, walk)
    excursion = own - np.mean(own[-CYCLES:])

    wave.emit("residual_ns", phase.residual(errors, CYCLES) * 1e9)
    wave.emit("settling_time_ns", phase.settling_time(at, errors, WINDOW, start) * 1e9)
    wave.emit("settling_5pct_ns", phase.settling_time(at, excursion, 0.05 * abs(excursion[0]), start) * 1e9)
    wave.emit("initial_error_ns", errors[0] * 1e9)
    wave.emit("overshoot_pct", phase.overshoot(own, CYCLES) * 100)
    wave.emit("model_overshoot_pct", phase.overshoot(model, CYCLES) * 100)
    wave.emit("model_deviation_ns", np.max(np.abs(own - model)) * 1e9)
    wave.emit("ratio_errors", np.count_nonzero(ratios != expected[:ratios.size]))
    wave.emit("vtune_final_v", float(wave.column(columns, "v(vtune)")[-1]))
    wave.emit("vco_phase_drift_ps", phase_drift(time, columns) / (N * FREF) * 1e12)


def phase_drift(time, columns):
    """Largest drift (cycles) of the oscillator's phase node from the integral of its own tuning curve.

    The first step is left out, because the phase starts integrating there with a backward Euler step.
    """
    volts, hertz = linear_curve()
    frequency = np.interp(wave.column(columns, "v(vtune)"), volts, hertz)
    frequency[0] = 0.0
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    difference = wave.column(columns, "v(phase)") - integral
    return float(np.max(np.abs(difference[1:] - difference[1])))


# DIVIDER CHECK
def divider_deck(ratios, release, stop, frequency, max_step):
    marks = np.floor(frequency * release + 0.5) + np.cumsum(ratios)
    ends = marks / frequency
    vdd = 1.8
    sources = []
    for bit in range(4):
        levels = ((ratios - 16) >> bit) & 1
        points = [f"0 {levels[0] * vdd}"]
        for index in range(1, ratios.size):
            if levels[index] != levels[index - 1] and ends[index - 1] < stop:
                change = ends[index - 1] + 1e-9
                points.append(f"{change:.9e} {levels[index - 1] * vdd} {change + 50e-12:.9e} {levels[index] * vdd}")
        sources.append(f"Vp{bit} p{bit} 0 PWL({' '.join(points)})\n")
    deck = f"""* phase-domain divider against an analytic edge sequence
.param vdd={vdd}
{includes()}{vco_function({0: (np.array([0.0, 1.8]), np.array([frequency, frequency]))})}
Vdd vdd 0 {{vdd}}
Vreg vreg 0 1.3
Vt vtune 0 0.9
Xvco vreg 0 vtune 0 0 0 0 phase vco_beh
Vrst rstn 0 PWL(0 0 {release - 25e-12:.9e} 0 {release + 25e-12:.9e} {{vdd}})
Vpext pext 0 0
{''.join(sources)}Xmmd vdd 0 phase p3 p2 p1 p0 pext rstn clk_div mmd_beh
Cdiv clk_div 0 {C_DIV}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p {stop:.6e} 0 {max_step:.6e}
wrdata divider.txt v(clk_div) v(xmmd.drive)
.endc
.end
"""
    return deck, ends[ends < stop]


def run_divider(folder, max_step):
    frequency = N * FREF
    ratios = np.random.default_rng(7).integers(21, 30, 240)
    deck, ends = divider_deck(ratios, 20.1e-9, 2.05e-6, frequency, max_step)
    spice.run(deck, folder, "divider")
    columns = wave.read(folder / "divider.txt")
    time = wave.column(columns, "time")
    for name, figure in (("v(xmmd.drive)", "divider_internal_error_ps"), ("v(clk_div)", "divider_error_ps")):
        found = edges.crossings(time, wave.column(columns, name), 0.9, "rise")
        if found.size != ends.size:
            raise wave.WaveError(f"{name}: {found.size} divided edges against {ends.size} expected")
        delay = found - ends
        wave.emit(figure, np.max(np.abs(delay - delay[0])) * 1e12)
    wave.emit("divider_edges", ends.size)
    wave.emit("divider_span_us", (ends[-1] - ends[0]) * 1e6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divider", action="store_true", help="the divider against an analytic edge sequence")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step, ps")
    parser.add_argument("--ideal-lpf", action="store_true", help="the first-cut filter as ideal parts")
    options = parser.parse_args()
    max_step = options.max_step * 1e-12
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "beh_loop"))
    try:
        if options.divider:
            run_divider(folder, max_step)
        else:
            run_loop(folder, max_step, options.ideal_lpf)
    except (spice.SimError, wave.WaveError, loop_eq.LoopError) as error:
        print(f"beh_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
