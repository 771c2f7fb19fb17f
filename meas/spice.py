import os
import pathlib
import re
import subprocess

from meas.wave import WaveError

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                    r"too (few|many) parameters for subcircuit|^.*measure.*failed!")


class SimError(RuntimeError):
    pass


def environment_file(name):
    """The header or netlist that signoff hands a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run the bench through signoff")
    path = pathlib.Path(value)
    if not path.is_file():
        raise SimError(f"{name} names {path}, which is missing")
    return path


def workdir():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name, timeout_steps=None):
    """Write deck into folder as NAME.sp, run ngspice in batch mode there, and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    text += done.stdout
    if done.returncode != 0:
        raise SimError(f"ngspice exited {done.returncode} on {path}; see {log}")
    bad = ERRORS.search(text)
    if bad:
        raise SimError(f"ngspice on {path}: {bad.group(0).strip()}")
    return text


def measures(text):
    """Values printed by .meas lines (name = number), after checking none failed."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name.lower()] = float(value)
    return found


def require(found, *names):
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise WaveError(f"measures not found: {', '.join(missing)}")
    return [found[name.lower()] for name in names]
