import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import mash, phase  # noqa: E402

MODEL_SOURCES = ["bias.sv", "ldo.sv", "pfd.sv", "cp.sv", "lpf.sv", "vco.sv", "mmd.sv", "lockwin.sv",
                 "loop_model.sv"]
BANDS = 16
TRIMS = 4

# key: (kind, positive) for the single-number keys
SCALARS = {
    "vdd_v": True, "fref_hz": True, "vco_vreg_v": True, "vco_pushing_hz_per_v": False, "vmid_v": True,
    "cp_leak_a": False, "lpf_r1_ohm": True, "lpf_c1_f": True, "lpf_c2_f": True, "lpf_r3_ohm": True,
    "lpf_c3_f": True, "vtune_load_f": False, "pfd_pulse_s": True, "pfd_delay_s": False,
    "mmd_delay_s": False, "lockwin_window_s": True, "lockwin_startup_s": False, "bias_startup_s": False,
    "ldo_ready_s": False,
}
STARTUP = ("ldo_time_s", "ldo_departure_v")
STARTUP_POINTS = 64
# a file for the step bench alone leaves out every one of these, and the cases refuse it
STEP_UNUSED = ("lockwin_window_s", "lockwin_startup_s", "bias_startup_s", "ldo_ready_s", *STARTUP)
GRIDS = ("vco_vtune_v", "cp_vout_v")
INDEXED = {"vco_freq_hz": BANDS, "cp_up_a": TRIMS, "cp_dn_a": TRIMS}


class ModelError(RuntimeError):
    pass


# PARAMETER FILE
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value


def parse_params(text, name="parameters"):
    """Model parameters from the characterisation's text, every key checked."""
    found = {}
    indexed = {key: {} for key in INDEXED}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, values, where = line[0], line[1:], f"{name} line {number}"
        if key in indexed:
            if len(values) < 3:
                raise ModelError(f"{where}: {key} needs an index and a row of values")
            index = _number(values[0], where)
            if index != int(index) or not 0 <= index < INDEXED[key]:
                raise ModelError(f"{where}: {key} index {values[0]} is outside 0 to {INDEXED[key] - 1}")
            if int(index) in indexed[key]:
                raise ModelError(f"{where}: {key} {int(index)} is given twice")
            indexed[key][int(index)] = [_number(value, where) for value in values[1:]]
            continue
        if key in found:
            raise ModelError(f"{where}: {key} is given twice")
        if key == "corner":
            if len(values) != 1 or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", values[0]):
                raise ModelError(f"{where}: corner needs one name")
            found[key] = values[0]
        elif key in SCALARS:
            if len(values) != 1:
                raise ModelError(f"{where}: {key} takes one number, not {len(values)}")
            value = _number(values[0], where)
            if SCALARS[key] and value <= 0 or value < 0 and key.endswith(("_s", "_f")):
                raise ModelError(f"{where}: {key} {value} is out of range")
            found[key] = value
        elif key in GRIDS or key in STARTUP or key == "vco_tap_current_a":
            if len(values) < 2:
                raise ModelError(f"{where}: {key} needs at least two values")
            found[key] = [_number(value, where) for value in values]
        elif key == "trim_table":
            codes = [_number(value, where) for value in values]
            if len(codes) != BANDS or any(code not in (0, 1, 2, 3) for code in codes):
                raise ModelError(f"{where}: trim_table needs 16 codes of 0 to 3")
            found[key] = [int(code) for code in codes]
        else:
            raise ModelError(f"{where}: unknown key {key}")

    step_only = not any(key in found for key in STEP_UNUSED)
    needed = ["corner", "trim_table", "vco_tap_current_a", *SCALARS, *GRIDS, *STARTUP]
    missing = [key for key in needed if key not in found and not (step_only and key in STEP_UNUSED)]
    missing += [f"{key} {index}" for key, count in INDEXED.items() for index in range(count)
                if index not in indexed[key]]
    if missing:
        raise ModelError(f"{name}: missing {', '.join(missing)}")
    for key in GRIDS + STARTUP[:1]:
        if key in found and np.any(np.diff(found[key]) <= 0):
            raise ModelError(f"{name}: {key} is not ascending")
    if not step_only:
        times, departures = (found[key] for key in STARTUP)
        if len(times) != len(departures) or len(times) > STARTUP_POINTS:
            raise ModelError(f"{name}: ldo_time_s and ldo_departure_v need the same count of points, "
                             f"{STARTUP_POINTS} at most")
        if times[0] != found["ldo_ready_s"]:
            raise ModelError(f"{name}: ldo_time_s starts at {times[0]!r} s, not at ldo_ready_s")
    sizes = {"vco_tap_current_a": len(found["vco_vtune_v"]), "vco_freq_hz": len(found["vco_vtune_v"]),
             "cp_up_a": len(found["cp_vout_v"]), "cp_dn_a": len(found["cp_vout_v"])}
    for key, size in sizes.items():
        rows = indexed[key].values() if key in indexed else [found[key]]
        if any(len(row) != size for row in rows):
            raise ModelError(f"{name}: a {key} row does not match its grid of {size} points")
    for key in indexed:
        found[key] = [indexed[key][index] for index in range(INDEXED[key])]
    if any(value <= 0 for row in found["vco_freq_hz"] for value in row):
        raise ModelError(f"{name}: vco_freq_hz must be positive")
    found["step_only"] = step_only
    return found


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    return parse_params(path.read_text(), str(path))


def package_text(params):
    """SystemVerilog package of the parameters, tables as functions (Icarus has no array parameters)."""
    lines = ["// Generated by benches/modelrun.py from the model parameter file.", "package model_params;", "",
             "  localparam real PS_PER_S = 1e12;",
             f'  localparam string CORNER = "{params["corner"]}";']
    for key in SCALARS:
        if key in params:
            lines.append(f"  localparam real {key.upper()} = {params[key]!r};")
        elif params.get("step_only") and key in STEP_UNUSED:
            lines.append(f"  localparam real {key.upper()} = 0.0;  // not characterised, the step bench does not use it")
        else:
            raise ModelError(f"no {key} for the model package")
    lines.append(f"  localparam int VCO_POINTS = {len(params['vco_vtune_v'])};")
    lines.append(f"  localparam int CP_POINTS = {len(params['cp_vout_v'])};")
    if params.get("step_only"):
        startup = {key: [0.0] for key in STARTUP}
        lines.append("  localparam int LDO_POINTS = 1;  // VREG settled at once, the step bench has no start-up")
    else:
        startup = {key: params[key] for key in STARTUP}
        lines.append(f"  localparam int LDO_POINTS = {len(startup['ldo_time_s'])};")

    def table(name, rows, index):
        body = [f"  function automatic {'int' if name == 'trim_table' else 'real'} {name}({index});",
                "    case (key)"]
        for key, value in rows:
            body.append(f"      {key}: return {value!r};")
        body += ["      default: $fatal(1, \"model_params: no entry %0d of " + name + "\", key);",
                 "    endcase", "    return 0;", "  endfunction"]
        return body

    def flat(name, row):
        return table(name, list(enumerate(row)), "input int key")

    def nested(name, rows):
        width = len(rows[0])
        entries = [(first * width + second, value) for first, row in enumerate(rows) for second, value in enumerate(row)]
        body = [f"  function automatic real {name}(input int row, input int point);",
                f"    return {name}_entry(row * {width} + point);", "  endfunction"]
        return table(f"{name}_entry", entries, "input int key") + body

    lines.append("")
    lines += flat("vco_vtune_v", params["vco_vtune_v"])
    lines += nested("vco_freq_hz", params["vco_freq_hz"])
    lines += flat("vco_tap_current_a", params["vco_tap_current_a"])
    lines += flat("cp_vout_v", params["cp_vout_v"])
    lines += nested("cp_up_a", params["cp_up_a"])
    lines += nested("cp_dn_a", params["cp_dn_a"])
    lines += flat("trim_table", params["trim_table"])
    lines += flat("ldo_time_s", startup["ldo_time_s"])
    lines += flat("ldo_departure_v", startup["ldo_departure_v"])
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


# BUILD AND RUN
def compile_model(params, folder, top, sources, options=(), roots=()):
    """Compiles the package, the model and the given sources into folder, every time."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    package = folder / "model_params.sv"
    package.write_text(package_text(params))
    output = folder / f"{top}.vvp"
    if output.exists():
        output.unlink()
    files = [str(package)] + [str(ROOT / "model" / name) for name in MODEL_SOURCES] + [str(source) for source in sources]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *options, "-I", str(ROOT / "rtl"), "-s", top,
               *[word for root in roots for word in ("-s", root)], "-o", str(output)] + files
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise ModelError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return output


def run_vvp(vvp, folder, arguments, log_name):
    folder = pathlib.Path(folder).resolve()
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise ModelError(f"vvp {vvp.name} {' '.join(arguments)} failed (exit {result.returncode}):\n{text[-3000:]}")
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("check ", "figure ", "case ", "end ", "ref ", "div ", "step_tb: done")):
            continue
        if re.search(r"error|fatal|warning", line, re.IGNORECASE):
            raise ModelError(f"vvp {vvp.name} {' '.join(arguments)}: {line}")
    return text


# STEP RESPONSE
def lock_voltage(params, band, frequency):
    """vtune at which the band's table gives frequency, linear between grid points."""
    grid = np.asarray(params["vco_vtune_v"])
    curve = np.asarray(params["vco_freq_hz"][band])
    if np.any(np.diff(curve) <= 0):
        raise ModelError(f"band {band} is not monotonic, so its lock voltage is ambiguous")
    if not curve[0] <= frequency <= curve[-1]:
        raise ModelError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    return float(np.interp(frequency, curve, grid))


def parse_edges(text):
    """Reference and divided edge times (s) from the step bench's log."""
    reference, divided, done = [], [], False
    for line in text.splitlines():
        match = re.fullmatch(r"(ref|div) (\d+\.\d+)", line.strip())
        if match:
            (reference if match.group(1) == "ref" else divided).append(float(match.group(2)) * 1e-12)
        elif line.startswith("step_tb: done"):
            done = True
        elif line.startswith(("ref", "div")):
            raise ModelError(f"garbled edge line: {line}")
    if not done:
        raise ModelError("the step bench did not finish")
    if len(reference) < 2 or len(divided) < 2:
        raise ModelError("the step bench printed too few edges")
    return np.array(reference), np.array(divided)


def step_errors(reference, divided, settle, cycles):
    """Phase error (divided minus reference) of each reference cycle from the step on, and its time
    from the step's reference edge."""
    if len(reference) < settle + cycles:
        raise ModelError(f"{len(reference)} reference edges, fewer than {settle + cycles}")
    edges, errors = phase.phase_errors(reference, divided)
    step_edge = reference[settle]
    chosen = [(edge, error) for edge, error in zip(edges, errors) if edge >= step_edge - 1e-15]
    if len(chosen) < cycles:
        raise ModelError(f"only {len(chosen)} divided edges after the step, {cycles} wanted")
    chosen = chosen[:cycles]
    return (np.array([edge - step_edge for edge, _ in chosen]), np.array([error for _, error in chosen]))


def step_response(params, folder, band, n, step_s, ratios=None, cycles=60, settle=600):
    """Locked model loop without the logic: reference phase step of step_s (s, later reference edges)
    after settle reference cycles, phase error of each of the next cycles.

    The divider runs a MASH 1-1-1 sequence at n while the loop settles, then ratios (one a divided
    cycle) from the step on if given, else the same MASH sequence continued.
    """
    if isinstance(params, (str, os.PathLike)):
        params = read_params(params)
    folder = pathlib.Path(folder)
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} is outside 0 to 15")
    n_int, n_frac = mash.fraction_code(n)
    total = settle + cycles + 8
    sequence = list(mash.ratios(n_int, n_frac, total))
    if ratios is not None:
        ratios = [int(ratio) for ratio in ratios]
        if not ratios:
            raise ModelError("an empty ratio sequence")
        sequence = sequence[:settle] + ratios + sequence[settle:]
    vstart = lock_voltage(params, band, n * params["fref_hz"])
    vvp = compile_model(params, folder, "step_tb", [ROOT / "model" / "step_tb.sv"])
    ratio_file = folder / "ratios.txt"
    ratio_file.write_text("\n".join(str(ratio) for ratio in sequence) + "\n")
    text = run_vvp(vvp, folder, [f"+band={band}", f"+vstart={vstart:.9f}", f"+step_s={step_s:.6e}",
                                 f"+settle={settle}", f"+cycles={cycles}", f"+ratios={ratio_file.name}"],
                   "step.log")
    reference, divided = parse_edges(text)
    return step_errors(reference, divided, settle, cycles)


def replay_response(params, folder, band, n, step_s, ratios, open_cycles, before, cycles, first_error, frequency):
    """The step bench started as a transistor loop run is: the oscillator at frequency with the filter
    at rest, the divider released on reference edge 0 and running ratios (one a divided cycle from
    the release), the PFD held until half a period after edge open_cycles, the first divided edge
    first_error (s) after reference edge 1, and the step before cycles after the closing edge.

    Returns the time from the step of each of the next cycles, and the phase error there with the
    divider's walk taken out and measured from its mean over the before cycles, as
    meas.fits.split_step measures the transistor loop."""
    if isinstance(params, (str, os.PathLike)):
        params = read_params(params)
    folder = pathlib.Path(folder)
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} is outside 0 to 15")
    ratios = [int(ratio) for ratio in ratios]
    period = 1 / params["fref_hz"]
    settle = 1 + open_cycles + before
    if open_cycles < 0 or before < 1 or len(ratios) < settle + cycles + 4:
        raise ModelError(f"{len(ratios)} ratios do not cover {open_cycles} open, {before} and {cycles} cycles")
    vstart = lock_voltage(params, band, frequency)
    vvp = compile_model(params, folder, "step_tb", [ROOT / "model" / "step_tb.sv"])
    (folder / "ratios.txt").write_text("\n".join(str(ratio) for ratio in ratios) + "\n")

    # a first run finds where the divider's first edge falls, a second moves the reference to it
    shift = 0.0
    for attempt in range(2):
        text = run_vvp(vvp, folder, [f"+band={band}", f"+vstart={vstart:.9f}", f"+step_s={step_s:.6e}",
                                     f"+settle={settle}", f"+cycles={cycles}", "+ratios=ratios.txt",
                                     f"+open={open_cycles}", f"+shift_s={shift:.6e}"], f"replay{attempt}.log")
        reference, divided = parse_edges(text)
        divided = divided[divided > reference[0]]
        if divided.size == 0 or abs(divided[0] - reference[1]) > period / 2:
            raise ModelError("the step bench's first divided edge is not paired with reference edge 1")
        shift += divided[0] - reference[1] - first_error
        if abs(shift) > 0.4 * period:
            raise ModelError(f"the first divided edge needs the reference moved by {shift * 1e9:.2f} ns")
    if abs(divided[0] - reference[1] - first_error) > 1e-12:
        raise ModelError("the step bench's first divided edge did not move with the reference")

    # pair k is divided edge k + 1, and the cycle after it ran ratios[k + 1]
    pairs, errors = phase.phase_errors(reference[1:], divided)
    closing, step = open_cycles, open_cycles + before
    if errors.size < step + cycles or abs(pairs[step] - reference[settle]) > 1e-15:
        raise ModelError(f"the step bench gave {errors.size} paired cycles, not {step + cycles}")
    errors = errors[closing:step + cycles]
    untilted = errors - phase.walk(ratios[closing + 1:step + cycles], n, n * params["fref_hz"])
    level = float(np.mean(untilted[:before]))
    return pairs[step:step + cycles] - pairs[step], untilted[before:] - level


# CASES OF THE MODEL TESTBENCH
CASES = ["cold_start", "cold_start_low", "cold_start_high", "cold_start_settled", "cold_start_low_settled",
         "cold_start_high_settled", "near_band", "spread_on", "spread_off", "dropout_locked", "dropout_search", "unreachable",
         "out_of_reach", "spread_after", "n_steps", "band_boundary", "acquisition", "refused_write",
         "override", "override_cold", "long_lock"]
SEARCH_CENTRE = 0.9975   # the search aims at the middle of the down-spread
N_DEFAULT = 25 + 314573 / mash.MODULUS
ACQUISITION_OFFSET = 30e6   # half a band step, a count and the spread's centre
# cold starts over the range of N, each also run with VREG settled from the regulator's ready time
COLD_STARTS = {"n248": ("cold_start_low", 24.8), "n253": ("cold_start", N_DEFAULT),
               "n258": ("cold_start_high", 25.8)}


def vmid_frequency(params, band):
    return float(np.interp(params["vmid_v"], params["vco_vtune_v"], params["vco_freq_hz"][band]))


def boundary_n(params, above_hz=1e6):
    """N whose search target lies above_hz over the middle of two neighbouring bands' vmid
    frequencies, for the pair that puts N nearest 25.3 inside 24.8 to 25.8."""
    best = None
    for band in range(BANDS - 1):
        middle = 0.5 * (vmid_frequency(params, band) + vmid_frequency(params, band + 1))
        n = (middle + above_hz) / (SEARCH_CENTRE * params["fref_hz"])
        if 24.8 <= n <= 25.8 and (best is None or abs(n - 25.3) < abs(best - 25.3)):
            best = n
    if best is None:
        raise ModelError("no band boundary puts N within 24.8 to 25.8")
    return mash.fraction_code(best)


def near_n(params, above_hz=2e6):
    """N whose search target lies above_hz over one band's vmid frequency, nearest 25.3."""
    choices = [(vmid_frequency(params, band) + above_hz) / (SEARCH_CENTRE * params["fref_hz"]) for band in range(BANDS)]
    choices = [n for n in choices if 24.8 <= n <= 25.8]
    if not choices:
        raise ModelError("no band puts N within 24.8 to 25.8")
    return mash.fraction_code(min(choices, key=lambda n: abs(n - 25.3)))


def far_band(params, offset_hz=ACQUISITION_OFFSET):
    """Band and N that put the target offset_hz above the band's vmid frequency, N nearest 25.3."""
    choices = [(band, (vmid_frequency(params, band) + offset_hz) / params["fref_hz"]) for band in range(BANDS)]
    choices = [(band, n) for band, n in choices
               if 24.8 <= n <= 25.8 and 24.8 <= vmid_frequency(params, band) / params["fref_hz"] <= 25.8]
    if not choices:
        raise ModelError("no band puts N within 24.8 to 25.8")
    return min(choices, key=lambda choice: abs(choice[1] - 25.3))


def case_arguments(params, name):
    """Plusargs of one case, from the parameters."""
    top = max(row[-1] for row in params["vco_freq_hz"])
    if name == "unreachable":
        return [f"+fref_hz={(top + 100e6) / N_DEFAULT:.6f}"]
    if name == "out_of_reach":
        return [f"+fref_hz={(top + 1e6) / N_DEFAULT:.6f}"]
    if name == "near_band":
        n_int, n_frac = near_n(params)
        return [f"+n_int={n_int}", f"+n_frac={n_frac}"]
    if name == "band_boundary":
        n_int, n_frac = boundary_n(params)
        return [f"+n_int={n_int}", f"+n_frac={n_frac}"]
    if name == "override_cold":
        band, _ = far_band(params)
        first_int, first_frac = mash.fraction_code(vmid_frequency(params, band) / params["fref_hz"])
        return [f"+override={band}", f"+n0_int={first_int}", f"+n0_frac={first_frac}"]
    if name == "acquisition":
        band, n = far_band(params)
        n_int, n_frac = mash.fraction_code(n)
        first_int, first_frac = mash.fraction_code(vmid_frequency(params, band) / params["fref_hz"])
        return [f"+n_int={n_int}", f"+n_frac={n_frac}", f"+override={band}", f"+n0_int={first_int}",
                f"+n0_frac={first_frac}"]
    if name not in CASES:
        raise ModelError(f"no case {name}")
    for case, n in COLD_STARTS.values():
        if name in (case, f"{case}_settled"):
            arguments = ["+vreg_settled"] if name.endswith("_settled") else []
            # N_DEFAULT is the logic's own reset value, so that cold start writes no N
            if n != N_DEFAULT:
                n_int, n_frac = mash.fraction_code(n)
                arguments += [f"+n_int={n_int}", f"+n_frac={n_frac}"]
            return arguments
    return []


def cold_start_figures(results):
    """Band and lock time of each cold start and its settled twin, the largest lock time with the
    regulator's start-up over the range of N, and the number of N whose band the start-up moves.
    The last two need all six runs, and a run that never locked leaves lock_time_us out."""
    figures, complete, locked = {}, True, True
    for label, (case, _) in COLD_STARTS.items():
        for name, suffix in ((case, ""), (f"{case}_settled", "_settled")):
            if name not in results:
                complete = False
                continue
            printed = results[name]["figures"]
            missing = [figure for figure in ("band", "lock_time_us") if figure not in printed]
            if missing:
                raise ModelError(f"case {name} printed no {', '.join(missing)}")
            figures[f"band_{label}{suffix}"] = printed["band"]
            figures[f"lock_time_{label}{suffix}_us"] = printed["lock_time_us"]
            locked = locked and printed["lock_time_us"] >= 0
    if complete:
        figures["startup_band_moves"] = sum(figures[f"band_{label}"] != figures[f"band_{label}_settled"]
                                            for label in COLD_STARTS)
        if locked:
            figures["lock_time_us"] = max(figures[f"lock_time_{label}_us"] for label in COLD_STARTS)
    return figures


def parse_case(text, name):
    """Checks and figures of one case from its log; anything unexpected is an error."""
    checks, figures, started, ended = [], {}, False, None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+: \$finish called at \d+ \(\w+\)", line):
            continue
        if re.fullmatch(r"VCD info: dumpfile \S+ opened for output\.", line):
            continue
        match = re.fullmatch(r"case (\S+)", line)
        if match:
            if match.group(1) != name or started:
                raise ModelError(f"case {name}: unexpected line '{line}'")
            started = True
            continue
        match = re.fullmatch(r"check (\S+) (PASS|FAIL)(?: (.*))?", line)
        if match and started and ended is None:
            checks.append({"name": match.group(1), "pass": match.group(2) == "PASS", "detail": match.group(3) or ""})
            continue
        match = re.fullmatch(r"figure (\S+) = (\S+)", line)
        if match and started and ended is None:
            figures[match.group(1)] = _number(match.group(2), f"case {name}")
            continue
        match = re.fullmatch(r"end (\S+) failures=(\d+) checks=(\d+)", line)
        if match and started and ended is None and match.group(1) == name:
            ended = (int(match.group(2)), int(match.group(3)))
            continue
        raise ModelError(f"case {name}: unexpected line '{line}'")
    if not started or ended is None:
        raise ModelError(f"case {name}: the log has no {'start' if not started else 'end'}")
    failed = sum(not check["pass"] for check in checks)
    if ended != (failed, len(checks)) or not checks:
        raise ModelError(f"case {name}: the end line does not match the checks printed")
    return {"failures": failed, "checks": checks, "figures": figures}


# The kit's cell models are functional, and every flop gets a clock-to-output delay, so that the
# clock tree's zero-delay buffers cannot race the data.
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.3")


def cell_models():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"no cell models {', '.join(missing)} (is PDK_ROOT set?)")
    return paths


def renamed(text, old, new, origin):
    """Verilog text with module old renamed new, marked as generated from origin."""
    pattern = re.compile(rf"^(\s*module\s+){re.escape(old)}\b", re.M)
    if len(pattern.findall(text)) != 1:
        raise ModelError(f"{origin} does not define module {old} exactly once")
    return f"// Generated by benches/modelrun.py from {origin}, module {old} renamed {new}.\n" + \
        pattern.sub(rf"\g<1>{new}", text)


def compile_testbench(params, folder, netlist=None):
    """The testbench around the RTL, or around a gate netlist of sscg_ctrl with the kit's cell
    models. The netlist sits in benches/rtl/netlist_shell.sv beside an RTL copy that serves the
    testbench's internal probes, and a second root dumps its nets to the file given by +vcd."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if netlist is None:
        return compile_model(params, folder, "model_tb", [ROOT / "model" / "model_tb.sv"] + rtl)
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise ModelError(f"no netlist {netlist}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gates = folder / "sscg_ctrl_netlist.v"
    gates.write_text(renamed(netlist.read_text(), "sscg_ctrl", "sscg_ctrl_netlist", str(netlist)))
    top = ROOT / "rtl" / "sscg_ctrl.sv"
    copy = folder / "sscg_ctrl_rtl.sv"
    copy.write_text(renamed(top.read_text(), "sscg_ctrl", "sscg_ctrl_rtl", "rtl/sscg_ctrl.sv"))
    # the cell models turn implicit nets off, so they come last
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "benches" / "rtl" / "model_dump.sv",
               ROOT / "benches" / "rtl" / "netlist_shell.sv", copy, *[path for path in rtl if path != top], gates,
               *cell_models()]
    return compile_model(params, folder, "model_tb", sources, options=CELL_DEFINES, roots=["model_dump"])


def run_cases(params, folder, cases=None, netlist=None):
    """Compiles the testbench with the control logic (or its gate netlist) into folder, runs the
    cases and returns the figures: failures, cases, relock_us, fail_flag, those of the cold starts
    (cold_start_figures) and the results of each case. With a netlist, each case dumps the logic's
    nets to NAME.vcd."""
    if isinstance(params, (str, os.PathLike)):
        params = read_params(params)
    if params.get("step_only"):
        raise ModelError("the parameter file leaves out the lock window and start-up, which the cases need")
    cases = list(CASES if cases is None else cases)
    for name in cases:
        if name not in CASES:
            raise ModelError(f"no case {name}")
    folder = pathlib.Path(folder).resolve()
    vvp = compile_testbench(params, folder, netlist)
    results = {}
    for name in cases:
        dump = [f"+vcd={name}.vcd"] if netlist is not None else []
        text = run_vvp(vvp, folder, [f"+case={name}", *case_arguments(params, name), *dump], f"{name}.log")
        results[name] = parse_case(text, name)
    figures = {"failures": sum(result["failures"] for result in results.values()), "cases": len(results)}
    figures.update(cold_start_figures(results))
    sources = {"relock_us": ("dropout_locked", "relock_us"), "fail_flag": ("unreachable", "fail_flag")}
    for key, (name, figure) in sources.items():
        if name in results:
            if figure not in results[name]["figures"]:
                raise ModelError(f"case {name} printed no {figure}")
            figures[key] = results[name]["figures"][figure]
    figures["results"] = results
    return figures


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="model testbench and step bench")
    parser.add_argument("action", choices=["compile", "cases", "step"])
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.params"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--case", action="append", help="a case to run (repeatable)")
    parser.add_argument("--netlist", help="gate netlist of sscg_ctrl in place of the RTL")
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--n", type=float, default=N_DEFAULT)
    parser.add_argument("--step", type=float, default=1e-9, help="reference phase step (s)")
    args = parser.parse_args(argv)

    if args.action == "compile":
        print(compile_testbench(read_params(args.params), args.folder, args.netlist))
    elif args.action == "cases":
        figures = run_cases(args.params, args.folder, args.case, args.netlist)
        for name, result in figures["results"].items():
            print(f"{name}: {result['failures']} failed of {len(result['checks'])}, {result['figures']}")
            for check in result["checks"]:
                if not check["pass"]:
                    print(f"  {check['name']}: {check['detail']}")
        for key, value in figures.items():
            if key != "results":
                print(f"{key} = {value}")
    else:
        times, errors = step_response(args.params, args.folder, args.band, args.n, args.step)
        for time, error in zip(times, errors):
            print(f"{time * 1e9:9.2f} ns  {error * 1e12:9.2f} ps")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"modelrun: {error}", file=sys.stderr)
        sys.exit(1)
