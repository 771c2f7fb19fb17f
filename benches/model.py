import argparse
import os
import pathlib
import re
import resource
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

import cpmatch
import lockwin
import loopdeck
import mmd
import pfdcp
import oscchar
import startup
from meas import counts, edges, fits, mash, phase, spice, wave
from meas.window import levels
from model import loop_eq, trim

GENERATOR = "benches/model.py"
FREF = 100e6
PERIOD = 1 / FREF

# pfd: the divided edge leads, so each up pulse is the reset pulse alone
PFD_LEAD = -0.5e-9
PFD_LEAD_LEAST = 0.25e-9
PFD_CYCLES = 4

# lock window: errors as large as the modulator's own walk alternate from power-up, then the sweep
STARTUP_ERROR = 0.8e-9
STARTUP_CYCLES = 60
WINDOW_SWEEP = np.round(np.arange(1.00, 1.24001, 0.04), 3) * 1e-9  # 20 ps either side is close enough for the model

# start-up of bias and regulator
ENABLE_AT = 10e-9
BIAS_RUN = 2e-6
SETTLED = 0.01  # within 1 % of the final value
READY_FRACTION = 0.25  # VREG past its fast rise, before the first count at every corner
SETTLED_SPAN = 1e-6  # the end of the start-up run that gives VREG's settled level
DRIFT_LIMIT = 0.5e-3  # largest move of VREG over that span
TABLE_ERROR = 0.25e-3  # largest error of the thinned table against the run
BIAS_OUTPUTS = ("ib_cp", "ib_pfd", "ib_mmd", "ib_outbuf", "ib_vco", "ib_ldo", "ib_lockwin")

# agreement: a locked transistor loop and the model, the same reference phase step
AGREE_N = 25.3
STEP = 1e-9  # later reference edges
# The divider's first cycles run at the reset code and walk the divided edge 0.12 ns a cycle, so the
# pump waits OPEN reference cycles and closes the loop onto the modulated sequence.
OPEN = 4
BEFORE = 4  # reference cycles from closure to the step, which set the level and its drift
AFTER = 60  # 0.6 us
AGREE_WAVES = ["v(clk_ref)", "v(clk_div)", "vcodiff", "v(vtune)"]

# loop equations against the model's own step response
CHECK_CYCLES = 60
CHECK_LIMIT = 20

# filter devices at the corner
PROBE_HZ = 1e6
LPF_PORTS = ("in", "vtune", "vss")


# CORNER
def corner_inputs():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise spice.SimError("SIGNOFF_CORNER is not set: run the bench through signoff")
    return header, netlist, pfdcp.supply(header), corner


# OSCILLATOR
def oscillator(header, netlist, folder, vdd):
    """Tuning table, pushing, tap current and vtune capacitance from the oscillator's characterisation,
    and the current it draws from VREG in the reference band."""
    found = oscchar.characterise(header, netlist, folder / "oscillator", vdd)
    if sorted(found.freq) != list(range(fits.BANDS)):
        raise wave.WaveError(f"the oscillator characterisation gave bands {sorted(found.freq)}")
    if found.pushing is None:
        raise wave.WaveError("the oscillator characterisation gave no pushing")
    return found, {
        "vco_vtune_v": np.asarray(found.vtune, dtype=float),
        "vco_freq_hz": {band: np.asarray(found.freq[band], dtype=float) for band in range(fits.BANDS)},
        "vco_vreg_v": found.vreg,
        "vco_pushing_hz_per_v": found.pushing,
        "vco_tap_current_a": np.asarray(found.tap_current, dtype=float),
        "vtune_load_f": float(np.interp(found.vmid, found.vtune, found.vtune_capacitance)),
    }, found.ivreg[oscchar.REFERENCE_BAND]


# PUMP
def pump(header, netlist, folder):
    """Up and dn currents against the output voltage at every trim code, on one grid, the idle pump's
    leakage at vmid and vmid itself."""
    bias, leak = cpmatch.operating_point(folder, header, netlist, cpmatch.pfd_netlist(netlist))
    grid = cpmatch.TRIMMED_GRID
    spice.run(cpmatch.deck(header, netlist, bias, cpmatch.CODES, grid), folder, "pump")
    table = {"up": {}, "dn": {}}
    for code in range(fits.CODES):
        for state in table:
            volts, current = cpmatch.sweep(folder, code, state, grid)
            inside = (volts >= cpmatch.RANGE[0]) & (volts <= cpmatch.RANGE[1])
            if np.any(current[inside] <= 0):
                raise wave.WaveError(f"trim {code}: the {state} current is not positive over {cpmatch.RANGE} V")
            table[state][code] = current
    return {"vmid_v": bias["vmid"], "cp_vout_v": np.array(grid), "cp_up_a": table["up"], "cp_dn_a": table["dn"],
            "cp_leak_a": leak}


# FILTER
def subcircuit(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise spice.SimError(f"no subcircuit {cell} in the netlist")
    lines = body.group(1).replace("\n+", " ").splitlines()
    ports = [word.lower() for word in lines[0].split()]
    return ports, [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]


def filter_devices(text):
    """Resistors and capacitors of the filter as (name, node a, node b, kind, the rest of the line)."""
    ports, lines = subcircuit(text, "lpf")
    if ports != list(LPF_PORTS):
        raise spice.SimError(f"lpf ports are {ports}, not {list(LPF_PORTS)}")
    devices = []
    for line in lines:
        words = line.split()
        model = next((word for word in words if "res_high_po" in word.lower() or "cap_mim" in word.lower()), None)
        if model is None or not words[0].lower().startswith("x"):
            raise spice.SimError(f"lpf holds a device the bench does not know: {line.strip()}")
        kind = "r" if "res_" in model.lower() else "c"
        position = words.index(model)
        devices.append((words[0], words[1].lower(), words[2].lower(), kind, words[3:position], " ".join(words[position:])))
    return devices


def filter_deck(devices, header):
    """Each filter device alone between a 0.9 V node with an AC source and ground (capacitors) or a
    second 0.9 V node (resistors), so that one AC point reads every value at the corner."""
    lines = ["* filter devices at the corner", f".include {header}", ""]
    names = []
    for index, (name, _, _, kind, middle, rest) in enumerate(devices):
        a, b = f"a{index}", f"b{index}"
        lines.append(f"Va{index} {a} 0 dc 0.9 ac 1")
        lines.append(f"Vb{index} {b} 0 dc {0.9 if kind == 'r' else 0}")
        body = " ".join(["0"] * len(middle))
        lines.append(f"X{name}_{index} {a} {b} {body} {rest}".replace("  ", " "))
        names.append((index, kind))
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for index, kind in names:
        if kind == "r":
            lines.append(f"let value{index} = 1 / real(-i(va{index}))")
        else:
            lines.append(f"let value{index} = imag(-i(va{index})) / (2 * pi * {PROBE_HZ:g})")
    lines += ["print " + " ".join(f"value{index}" for index, _ in names), ".endc", ".end", ""]
    return "\n".join(lines)


def reduce_filter(devices, values):
    """R1, C1, C2, R3 and C3 from the devices: R3 joins in and vtune, R1 joins in to the node that C1
    takes to ground, C2 and C3 take in and vtune to ground. Parallel devices add."""
    resistors, capacitors = {}, {}
    for (_, a, b, kind, _, _), value in zip(devices, values):
        if kind == "r":
            key = frozenset((a, b))
            resistors[key] = 1 / (1 / resistors[key] + 1 / value) if key in resistors else value
        else:
            if "vss" not in (a, b) or a == b:
                raise spice.SimError(f"filter capacitor between {a} and {b} does not go to ground")
            node = a if b == "vss" else b
            capacitors[node] = capacitors.get(node, 0.0) + value
    r3 = resistors.pop(frozenset(("in", "vtune")), None)
    inner = [node for node in capacitors if node not in ("in", "vtune")]
    if r3 is None or len(resistors) != 1 or len(inner) != 1 or set(capacitors) != {"in", "vtune", inner[0]}:
        raise spice.SimError("the filter is not R1 C1 to ground, C2, R3 and C3")
    (r1_key, r1), = resistors.items()
    if r1_key != frozenset(("in", inner[0])):
        raise spice.SimError("R1 does not join in to C1")
    return {"lpf_r1_ohm": r1, "lpf_c1_f": capacitors[inner[0]], "lpf_c2_f": capacitors["in"],
            "lpf_r3_ohm": r3, "lpf_c3_f": capacitors["vtune"]}


def loop_filter(header, text, folder):
    devices = filter_devices(text)
    log = spice.run(filter_deck(devices, header), folder, "filter")
    values = spice.require(spice.measures(log), *[f"value{index}" for index in range(len(devices))])
    if any(not value > 0 for value in values):
        raise wave.WaveError(f"filter devices read {values}")
    return reduce_filter(devices, values)


# PFD
def pfd_timing(header, netlist, folder, vmid, vdd):
    """Width of the up pulses with the divided edge leading, which is the reset pulse alone, and the
    delay from the reference edge at the pfd to the pump's up switch crossing over."""
    guess = pfdcp.REF_DELAY + 0.5e-9 + pfdcp.REFBUF_DELAY
    columns, time, _ = pfdcp.run_loop(header, netlist, folder, "pfd_timing", guess, PFD_LEAD, PFD_CYCLES, vmid, 0)
    released = guess + 2 * PERIOD
    reference = edges.crossings(time, wave.column(columns, "v(ref)"), vdd / 2, "rise")
    divided = edges.crossings(time, wave.column(columns, "v(div)"), vdd / 2, "rise")
    reference = reference[reference > released]
    lead = fits.edge_delays(divided[divided > released], reference, PERIOD / 2)
    if np.min(lead) < PFD_LEAD_LEAST:
        raise wave.WaveError(f"the divided edge leads by only {np.min(lead) * 1e12:.0f} ps")
    vud = wave.column(columns, "vud")
    widths = fits.pulse_widths(time[time > released], vud[time > released])
    rises = edges.crossings(time, vud, 0.0, "rise")
    # the drawn pfd takes 1.0 to 1.3 ns from its ref edge to the up switch, so the pairing bound is a
    # quarter period, well clear of the next reference edge
    delays = fits.edge_delays(reference, rises[rises > released], PERIOD / 4)
    if widths.size < PFD_CYCLES - 1:
        raise wave.WaveError(f"{widths.size} up pulses after the hold")
    return float(np.median(widths)), float(np.median(delays))


# DIVIDER
def divider_delay(header, netlist, folder, vdd):
    tank = mmd.Tank()
    _, _, _, div = mmd.simulate("mmd_probe", header, netlist, mmd.stdcell_text(), tank, [],
                                mmd.RELEASE + (mmd.INITIAL + 8) / mmd.LOW, vdd, folder)
    return mmd.divider_delay(tank, div[0])


# LOCK WINDOW
def window_sequence():
    startup = [STARTUP_ERROR * (1 if cycle % 2 else -1) for cycle in range(STARTUP_CYCLES)]
    sweep = [sign * magnitude for magnitude in WINDOW_SWEEP for sign in (1, -1)]
    return startup + sweep + [0.2e-9]


def lock_window(header, netlist, folder, vdd):
    """Narrower side of the window, and the time from the bias's operating point until errors as large
    as the modulator's walk read inside."""
    sequence = window_sequence()
    spice.run(lockwin.deck(header, netlist, "window.txt", sequence), folder, "window")
    columns = wave.read(folder / "window.txt")
    samples = (np.arange(len(sequence)) + 2) * lockwin.PERIOD
    inside = levels(wave.column(columns, "time"), wave.column(columns, "v(inwin)"), samples, vdd)
    cycles = (np.arange(STARTUP_CYCLES) + 1) * lockwin.PERIOD
    if not inside[STARTUP_CYCLES - 10:STARTUP_CYCLES].all():
        raise wave.WaveError(f"errors of {STARTUP_ERROR * 1e9:.2g} ns still read outside the window late in start-up")
    startup = fits.startup_cycles(cycles, inside[:STARTUP_CYCLES], 0.0)
    lead, lag = lockwin.window(np.array(sequence[STARTUP_CYCLES:-1]), inside[STARTUP_CYCLES:-1])
    return min(lead, lag), startup


# START-UP
def supplies(header, netlist):
    return [f".include {header}", f".include {netlist}", "", "* SUPPLY", "Vdd vdd 0 {vdd}"]


def bias_lines(enable):
    lines = [f"Ven en_src 0 {enable}", "Ren en_src en 300",
             "Xbias vdd 0 en " + " ".join(f"{output}_s" for output in BIAS_OUTPUTS) + " vref vmid bias",
             "Cvref vref 0 1p", "Cvmid vmid 0 1p"]
    for output in BIAS_OUTPUTS:
        # each stands for the consumer's own diode
        lines.append(f"V{output} {output}_s {output} 0")
        lines.append(f"X{output} {output} {output} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1")
    return lines


def transient(stop, step, waves, wavefile):
    # gear: trap rings on the diode currents from sample to sample by about 1 %
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=gear",
            f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata {wavefile} {' '.join(waves)}", ".endc", ".end", ""]


def bias_startup(header, netlist, folder):
    """Enable to the last of vref, vmid and every output current within 1 % of its final value."""
    enable = f"pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 1e-10:.6g} {{vdd}})"
    waves = ["v(vref)", "v(vmid)"] + [f"i(v{output})" for output in BIAS_OUTPUTS]
    deck = ["* bias start-up"] + supplies(header, netlist) + bias_lines(enable) + transient(BIAS_RUN, 2e-9, waves, "bias.txt")
    spice.run("\n".join(deck), folder, "bias_startup")
    columns = wave.read(folder / "bias.txt")
    time = wave.column(columns, "time")
    return max(fits.settle_time(time, wave.column(columns, name), ENABLE_AT, SETTLED) for name in waves)


def thinned(time, values, tolerance):
    """Indices of the fewest points found greedily whose linear interpolation stays within tolerance
    of every sample."""
    def holds(first, last):
        chord = np.interp(time[first:last + 1], time[[first, last]], values[[first, last]])
        return np.max(np.abs(chord - values[first:last + 1])) <= tolerance

    kept = [0]
    while kept[-1] < time.size - 1:
        first = kept[-1]
        good, span = first + 1, 1
        while good + span < time.size and holds(first, good + span):
            good += span
            span *= 2
        bad = min(good + span, time.size)
        while bad - good > 1:
            middle = (good + bad) // 2
            if holds(first, middle):
                good = middle
            else:
                bad = middle
        kept.append(good)
    return np.array(kept)


def vreg_table(time, vreg, ready_fraction=READY_FRACTION, tolerance=TABLE_ERROR):
    """From a start-up run with time from en_reg (s) and VREG (V): the settled level (the mean of the
    last SETTLED_SPAN), the time from which VREG stays within ready_fraction of it, and VREG's
    departure from it from then on, thinned to a table that interpolates the run within tolerance."""
    time = np.asarray(time, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if time.ndim != 1 or time.shape != vreg.shape or time.size < 3:
        raise wave.WaveError("the start-up run gave no VREG waveform")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vreg))) or np.any(np.diff(time) <= 0):
        raise wave.WaveError("the start-up waveform is not finite or its time does not ascend")
    if time[0] > 0 or time[-1] < 2 * SETTLED_SPAN:
        raise wave.WaveError(f"the start-up run covers {time[0]:.3g} to {time[-1]:.3g} s from en_reg")

    end = time >= time[-1] - SETTLED_SPAN
    settled = float(np.mean(vreg[end]))
    drift = np.polyfit(time[end] - time[-1], vreg[end], 1)[0] * SETTLED_SPAN
    if not settled > 0:
        raise wave.WaveError(f"VREG settles at {settled:.3f} V")
    if abs(drift) > DRIFT_LIMIT:
        raise wave.WaveError(f"VREG still moves {drift * 1e3:.2f} mV over the last {SETTLED_SPAN * 1e6:g} us")

    after = time >= 0
    time, departure = time[after], vreg[after] - settled
    outside = np.flatnonzero(np.abs(departure) > ready_fraction * settled)
    if outside.size == 0:
        raise wave.WaveError("VREG is already within its ready band at en_reg")
    last = outside[-1]
    if last >= time.size - 1 or time[last] >= time[-1] - SETTLED_SPAN:
        raise wave.WaveError("VREG does not stay within its ready band before the end of the run")
    # the crossing into the band, between the last sample outside and the next
    gap = np.abs(departure[last:last + 2]) - ready_fraction * settled
    ready = float(time[last] + (time[last + 1] - time[last]) * gap[0] / (gap[0] - gap[1]))
    level = float(np.interp(ready, time[last:last + 2], departure[last:last + 2]))
    time = np.concatenate([[ready], time[last + 1:]])
    departure = np.concatenate([[level], departure[last + 1:]])

    kept = thinned(time, departure, tolerance)
    if kept.size > fits.STARTUP_POINTS:
        raise wave.WaveError(f"VREG's start-up needs {kept.size} points to stay within {tolerance * 1e3:g} mV, "
                             f"more than {fits.STARTUP_POINTS}")
    return settled, ready, time[kept], departure[kept]


def ldo_startup(header, netlist, folder, load):
    """The regulator's ready time and VREG's departure table from a start-up of bias and regulator
    with the logic's own waits, the oscillator's supply current drawn by a resistor. The oscillating
    cell itself would cost a 2.5 GHz time step over the whole start-up for a load whose DC current is
    what matters."""
    time, vreg, _ = startup.run(header, netlist, folder, oscchar.VREG / load)
    settled, ready, times, departures = vreg_table(time, vreg)
    if abs(settled - oscchar.VREG) > 0.1:
        raise wave.WaveError(f"VREG settles at {settled:.3f} V")
    return {"ldo_ready_s": ready, "ldo_time_s": times, "ldo_departure_v": departures}


# CHARACTERISATION
def characterise(header, netlist, folder, vdd, corner, costs, step=False):
    text = pathlib.Path(netlist).read_text()
    params = {"corner": corner, "vdd_v": vdd, "fref_hz": FREF}

    def timed(name, function, *args):
        began = clock.time()
        result = function(*args)
        costs[name] = clock.time() - began
        return result

    params.update(timed("pump", pump, header, netlist, folder))
    vmid = params["vmid_v"]
    found, oscillator_params, load = timed("oscillator", oscillator, header, netlist, folder, vdd)
    params.update(oscillator_params)
    params.update(timed("filter", loop_filter, header, text, folder))
    params["pfd_pulse_s"], params["pfd_delay_s"] = timed("pfd", pfd_timing, header, netlist, folder, vmid, vdd)
    params["mmd_delay_s"] = timed("mmd", divider_delay, header, netlist, folder, vdd)
    # the step bench uses neither the lock window nor the start-up times
    if not step:
        params["lockwin_window_s"], params["lockwin_startup_s"] = timed("lockwin", lock_window, header, netlist, folder,
                                                                        vdd)
        params["bias_startup_s"] = timed("bias", bias_startup, header, netlist, folder)
        params.update(timed("ldo", ldo_startup, header, netlist, folder, load))
    params["trim_table"] = trim.table()
    return fits.check_params(params, step), found


def write_params(params, folder, step=False):
    path = pathlib.Path(folder) / "model.params"
    path.write_text(fits.format_params(params, GENERATOR, step))
    return path


# LOOP FIGURES
def model_response(path, folder, band, n, cycles, ratios=None):
    """The model's phase error after a reference phase step, less its run without the step, so that
    the divider's walk and the loop's static error drop out."""
    import modelrun

    runs = []
    for name, step in (("step", STEP), ("still", 0.0)):
        times, errors = modelrun.step_response(path, folder / name, band, n, step, ratios=ratios, cycles=cycles)
        runs.append(np.asarray(errors, dtype=float))
    return np.asarray(times, dtype=float), runs[0] - runs[1]


def loop_rows(params, path, folder):
    """Bandwidth and peaking over every band's lock points, and the largest difference between the
    model's step response and the loop equations' at the bands of lowest and highest bandwidth."""
    figures = fits.loop_figures(params)
    checks = []
    for row in (figures["at_bw_min"], figures["at_bw_max"]):
        times, errors = model_response(path, folder / f"check_band{row['band']:02d}", row["band"], row["loop"].n,
                                       CHECK_CYCLES)
        checks.append(fits.response_error_pct(row["loop"], times, errors, STEP))
    return figures, max(checks)


# AGREEMENT
def lock_offset(params, band, vtune):
    """Phase error (s) at which the pump's charge in a reference cycle carries the oscillator's tap
    current at vtune, the loop's static error apart from the PFD's and pump's own mismatch."""
    code = params["trim_table"][band]
    current = float(np.interp(vtune, params["vco_vtune_v"], params["vco_tap_current_a"]))
    return current / params["fref_hz"] / fits.icp_at(params, code, vtune)


def stepped_reference(deck, first, step_index, step, stop):
    """The loop deck with its reference source redrawn as the same pulses, those from step_index on
    step later."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("Vrefin refsrc 0 pulse(")]
    if len(found) != 1:
        raise spice.SimError("the loop deck's reference source is not the pulse the bench redraws")
    points = ["0 0"]
    edge = 0
    while True:
        start = first + edge * loopdeck.TREF + (step if edge >= step_index else 0.0)
        if start > stop:
            break
        points += [f"{start:.12g} 0", f"{start + 1e-9:.12g} {{vdd}}", f"{start + 5e-9:.12g} {{vdd}}",
                   f"{start + 6e-9:.12g} 0"]
        edge += 1
    lines[found[0]] = "Vrefin refsrc 0 pwl(" + " ".join(points) + ")"
    return "\n".join(lines) + "\n"


def transistor_step(header, netlist, folder, vdd, params, found, solver):
    """Phase error of each reference cycle around a reference phase step on the whole transistor loop
    started locked, the oscillator cycles that the divider counted in each divided period, and the
    oscillator's frequency against the target while the pump waits."""
    target = AGREE_N * FREF
    setup = loopdeck.preset(header, netlist, folder, vdd, AGREE_N, target, solver, found)
    band, vtune, pair = setup["band"], setup["vtune"], setup["pair"]

    # The mean error from closure to the step starts at zero. A divided edge can only be placed to the
    # nearest oscillator cycle, so the reference takes up the rest.
    walk = loopdeck.expected_walk(AGREE_N, OPEN + BEFORE, target)
    wanted = pair - float(np.mean(walk[OPEN:])) + lock_offset(params, band, vtune)
    release, first = loopdeck.aligned_release(setup["probe_timing"], setup["probe_frequency"], target, wanted)
    shift = first - wanted
    reference_start = loopdeck.REFERENCE_START + shift
    pair_index = int(round((pair - loopdeck.REFERENCE_START) / loopdeck.TREF))
    close = pair + shift + OPEN * loopdeck.TREF
    hold = close - 2e-9
    stop = close + (BEFORE + AFTER) * loopdeck.TREF + STEP + 3e-9
    deck = loopdeck.loop_deck(header, netlist, vdd, AGREE_N, band, vtune, release, hold, reference_start, stop,
                              AGREE_WAVES, solver)
    deck = stepped_reference(deck, reference_start, pair_index + OPEN + BEFORE, STEP, stop)
    spice.run(deck, folder, "agree_loop")
    columns = wave.read(folder / "loop.txt")

    reference = loopdeck.edges_of(columns, "v(clk_ref)", vdd)
    reference = reference[reference > hold]
    divided = loopdeck.edges_of(columns, "v(clk_div)", vdd)
    divided = divided[divided > release]
    oscillator_edges = edges.crossings(wave.column(columns, "time"), wave.column(columns, "vcodiff"), 0.0, "rise",
                                       hysteresis=0.1)
    waiting = oscillator_edges[(oscillator_edges >= divided[0]) & (oscillator_edges <= hold)]
    if waiting.size < (OPEN - 1) * AGREE_N:
        raise wave.WaveError(f"{waiting.size} oscillator edges while the pump waits")
    loop = fits.lock_loop(params, band, AGREE_N)
    step = fits.split_step(reference, divided, oscillator_edges, STEP, BEFORE, AFTER, AGREE_N, FREF, BEFORE, loop)

    # the start as the model is to repeat it: the first divided edge's error, the oscillator while the
    # pump waits, and every ratio from the release (the first one the reset code)
    every = loopdeck.edges_of(columns, "v(clk_ref)", vdd)
    paired, errors = phase.phase_errors(every, divided[:1])
    if abs(paired[0] - (pair + shift)) > loopdeck.TREF / 2:
        raise wave.WaveError("the first divided edge is not paired with the reference edge it was placed on")
    start = {"first_error": float(errors[0]), "offset": lock_offset(params, band, vtune),
             "frequency": (waiting.size - 1) / float(waiting[-1] - waiting[0]),
             "ratios": [mash.RESET_RATIO] + [int(ratio) for ratio in counts.cycle_counts(oscillator_edges, divided)]}
    # the bench reads a few codes past its last edge, which no compared edge depends on
    start["ratios"] += [mash.RESET_RATIO] * 4
    return band, step, start


def agreement(params, path, header, netlist, folder, vdd, oscillator_found, solver):
    """step_error_pct is the largest difference, over the 60 reference cycles from the step, between
    the transistor loop's and the model's phase error after a 1 ns reference phase step, in % of the
    step. The transistor's error has the divider's walk taken out and is measured from its mean level
    over the cycles from closure to the step (fits.split_step), and the model's is its run with the
    step less its run without, both with the ratios that the transistor divider counted.
    step_error_fitted_pct takes out a constant and a pull-in from a frequency offset fitted to the
    cycles before the step instead, which preset_offset_mhz gives."""
    import modelrun

    band, found, start = transistor_step(header, netlist, folder, vdd, params, oscillator_found, solver)
    # the model starts as far from its own lock point as the transistor loop from its own
    model_offset = lock_offset(params, band, modelrun.lock_voltage(params, band, start["frequency"]))
    times, model = modelrun.replay_response(path, folder / "agree_model", band, AGREE_N, STEP, start["ratios"], OPEN,
                                            BEFORE, AFTER, start["first_error"] - start["offset"] + model_offset,
                                            start["frequency"])
    _, settled = model_response(path, folder / "agree_settled", band, AGREE_N, AFTER, list(found["ratios"]))
    transistor = found["plain"]
    error = fits.step_error_pct(transistor, model, STEP)
    with open(folder / "agree_response.csv", "w") as handle:
        handle.write("time_ns,transistor_ns,transistor_fitted_ns,model_ns,ratio\n")
        for time, plain, fitted, second, ratio in zip(times, transistor, found["response"], model, found["ratios"]):
            handle.write(f"{time * 1e9:.3f},{plain * 1e9:.5f},{fitted * 1e9:.5f},{second * 1e9:.5f},{ratio}\n")
    wave.emit("step_error_pct", error)
    wave.emit("step_error_settled_pct", fits.step_error_pct(transistor, settled, STEP))
    wave.emit("step_error_fitted_pct", fits.step_error_pct(found["response"], settled, STEP))
    wave.emit("step_rms_pct", 100 * float(np.sqrt(np.mean((transistor - model) ** 2))) / STEP)
    wave.emit("start_error_mhz", (start["frequency"] - AGREE_N * FREF) / 1e6)
    wave.emit("start_phase_ns", start["first_error"] * 1e9)
    wave.emit("preset_offset_mhz", found["offset_hz"] / 1e6)
    wave.emit("first_error_ns", transistor[0] * 1e9)
    wave.emit("transistor_overshoot_pct", 100 * max(0.0, float(np.max(transistor))) / STEP)
    wave.emit("model_overshoot_pct", 100 * max(0.0, float(np.max(model))) / STEP)
    wave.emit("level_ns", found["level"] * 1e9)
    wave.emit("drift_before_ps", found["drift"] * 1e12)
    wave.emit("band", band)


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterisation at the corner, then the model's figures")
    parser.add_argument("--agree", action="store_true", help="go on to the phase step on the whole transistor loop")
    args = parser.parse_args(argv)
    began = clock.time()
    header, netlist, vdd, corner = corner_inputs()
    folder = spice.workdir().resolve()
    costs = {}
    params, found = characterise(header, netlist, folder, vdd, corner, costs, args.agree)
    path = write_params(params, folder, args.agree)
    for name, seconds in costs.items():
        print(f"note: {name} characterisation {seconds:.1f} s", file=sys.stderr)
    wave.emit("characterisation_s", clock.time() - began)
    if args.agree:
        agreement(params, path, header, netlist, folder, vdd, found, loopdeck.SETTLING)
        wave.emit("wall_time_s", clock.time() - began)
        wave.emit("cpu_s", children_cpu())
        return

    import modelrun

    figures, check = loop_rows(params, path, folder)
    if check > CHECK_LIMIT:
        raise wave.WaveError(f"the model's step response is {check:.1f} % of the step from the loop equations'")
    results = modelrun.run_cases(path, folder / "cases")
    if "lock_time_us" not in results:
        unlocked = [key for key, value in results.items() if key.startswith("lock_time_") and value < 0]
        raise wave.WaveError(f"no lock time: {', '.join(unlocked) or 'a cold start did not run'}")
    wave.emit("lock_time_us", results["lock_time_us"])
    wave.emit("startup_band_moves", results["startup_band_moves"])
    for label in modelrun.COLD_STARTS:
        for suffix in ("", "_settled"):
            wave.emit(f"band_{label}{suffix}", results[f"band_{label}{suffix}"])
            wave.emit(f"lock_time_{label}{suffix}_us", results[f"lock_time_{label}{suffix}_us"])
    wave.emit("relock_us", results["relock_us"])
    wave.emit("bw_min_mhz", figures["bw_min"] / 1e6)
    wave.emit("bw_max_mhz", figures["bw_max"] / 1e6)
    wave.emit("peaking_db", figures["peaking"])
    wave.emit("bw_min_band", figures["at_bw_min"]["band"])
    wave.emit("bw_max_band", figures["at_bw_max"]["band"])
    wave.emit("step_check_pct", check)
    wave.emit("failures", results["failures"])
    wave.emit("cases", results["cases"])
    wave.emit("fail_flag", results["fail_flag"])
    import jitter
    for name, value in jitter.model_figures(params, path, header, netlist, folder, vdd, found, corner).items():
        wave.emit(name, value)
    wave.emit("wall_time_s", clock.time() - began)
    wave.emit("cpu_s", children_cpu())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, loop_eq.LoopError, trim.TrimError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
