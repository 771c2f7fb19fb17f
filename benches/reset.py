import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "rtl" / "reset_tb.sv"
PHASES = ("unknown_inputs", "known_inputs", "released")
OUTPUTS = ("reg_rdata", "lock", "fail", "en_bias", "en_reg", "bank", "hold", "preset", "mmd_rst",
           "trim", "p", "pext")
LINE = re.compile(r"^unknown (\w+) (\w+) (\d+)$")


class BenchError(RuntimeError):
    pass


def unknown_outputs(text):
    """Unknown output bits over every phase of the reset test's log."""
    found = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in found:
                raise BenchError(f"output {key[1]} reported twice in phase {key[0]}")
            found[key] = int(match.group(3))
        elif line.startswith("total "):
            total = int(line.split()[1])
    missing = [f"{phase} {name}" for phase in PHASES for name in OUTPUTS if (phase, name) not in found]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    if total is None or total != sum(found.values()):
        raise BenchError("the log's total is missing or disagrees with its lines")
    return total


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "sscg_ctrl.sv" for path in sources):
        raise BenchError("rtl/sscg_ctrl.sv is missing")

    vvp = folder / "reset_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "reset_tb",
               "-o", str(vvp)] + [str(path) for path in sources + [TESTBENCH]]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "compile.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}")

    done = subprocess.run([tool("vvp"), "-n", str(vvp)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder)
    (folder / "reset.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"vvp failed:\n{done.stdout}")
    print(f"unknown_outputs = {unknown_outputs(done.stdout)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"reset bench: {error}", file=sys.stderr)
        sys.exit(1)
