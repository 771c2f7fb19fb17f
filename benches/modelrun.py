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
    "ldo_startup_s": False,
}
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
        elif key in GRIDS or key == "vco_tap_current_a":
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

    needed = ["corner", "trim_table", "vco_tap_current_a", *SCALARS, *GRIDS]
    missing = [key for key in needed if key not in found]
    missing += [f"{key} {index}" for key, count in INDEXED.items() for index in range(count)
                if index not in indexed[key]]
    if missing:
        raise ModelError(f"{name}: missing {', '.join(missing)}")
    for key in GRIDS:
        if np.any(np.diff(found[key]) <= 0):
            raise ModelError(f"{name}: {key} is not ascending")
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
        lines.append(f"  localparam real {key.upper()} = {params[key]!r};")
    lines.append(f"  localparam int VCO_POINTS = {len(params['vco_vtune_v'])};")
    lines.append(f"  localparam int CP_POINTS = {len(params['cp_vout_v'])};")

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
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


# BUILD AND RUN
def compile_model(params, folder, top, sources):
    """Compiles the package, the model and the given sources into folder, every time."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    package = folder / "model_params.sv"
    package.write_text(package_text(params))
    output = folder / f"{top}.vvp"
    if output.exists():
        output.unlink()
    files = [str(package)] + [str(ROOT / "model" / name) for name in MODEL_SOURCES] + [str(source) for source in sources]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(output)] + files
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
        if re.match(r"(ERROR|FATAL|Error|Fatal)\b", line.strip()):
            raise ModelError(f"vvp {vvp.name} {' '.join(arguments)}: {line.strip()}")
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
