import os
import pathlib
import shutil
import string
import subprocess

import numpy as np
import pytest

from meas import spice, wave
from meas.edges import crossings
from meas.mash import fraction_code, latest_change, ratios, sampled_ratios

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
VDD = 1.8


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_top(folder, top, *extra):
    output = pathlib.Path(folder) / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(output)]
    done = subprocess.run(command + [str(path) for path in RTL + list(extra)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    assert "warning" not in done.stdout.lower(), done.stdout
    return output


def simulate(vvp, *plusargs):
    done = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.returncode, done.stdout


def passes(vvp, *plusargs):
    code, text = simulate(vvp, *plusargs)
    assert code == 0 and "FAIL" not in text and "PASS" in text, text
    return text


@pytest.fixture(scope="module")
def modulator_bench(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("mash"), "tb_mash111", BENCHES / "tb_mash111.sv")


# MODULATOR
@pytest.mark.parametrize("n", [25.3, 25.02, 24.8, 25.5, 15.5])
def test_modulator_matches_reference(modulator_bench, tmp_path, n):
    n_int, n_frac = fraction_code(n)
    trace = tmp_path / "ratios.txt"
    passes(modulator_bench, f"+n_int={n_int}", f"+n_frac={n_frac}", f"+trace={trace}")
    found = np.loadtxt(trace, dtype=int)
    assert found.size == 1 << 16
    assert np.array_equal(found, ratios(n_int, n_frac, found.size))


def test_modulator_bench_fails_on_unwritable_trace(modulator_bench, tmp_path):
    code, _ = simulate(modulator_bench, f"+trace={tmp_path / 'missing' / 'ratios.txt'}")
    assert code != 0


# LOCK DETECTOR
def test_lock_detector_sequences(tmp_path):
    passes(compile_top(tmp_path, "tb_lock_detect", BENCHES / "tb_lock_detect.sv"))


# LOOP WRAPPER
@pytest.mark.parametrize("n", [25.3, 24.8])
def test_loop_logic_reset_and_plusargs(tmp_path, n):
    n_int, n_frac = fraction_code(n)
    vvp = compile_top(tmp_path, "tb_loop_logic", BENCHES / "tb_loop_logic.sv")
    text = passes(vvp, f"+n_int={n_int}", f"+n_frac={n_frac}")
    assert f"N is {n_int} + {n_frac} / 2^20" in text


@pytest.mark.parametrize("plusarg", ["+n_int=40", "+n_frac=1048576"])
def test_loop_logic_rejects_n_out_of_range(tmp_path, plusarg):
    vvp = compile_top(tmp_path, "tb_loop_logic", BENCHES / "tb_loop_logic.sv")
    code, _ = simulate(vvp, plusarg)
    assert code != 0


# CO-SIMULATION IN NGSPICE
def test_cosimulation_drives_the_reference_sequence(tmp_path):
    tool("ngspice")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not pathlib.Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder holding sky130A")
    n_int, n_frac = fraction_code(24.8)
    vvp = compile_top(tmp_path, "loop_logic")
    deck = string.Template((ROOT / "tests" / "cases" / "logic_cosim.sp").read_text()).substitute(
        PDK_ROOT=pdk, REPO=ROOT, VVP=vvp, N_INT=n_int, N_FRAC=n_frac)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = spice.run(deck, tmp_path, "logic_cosim")
    assert f"N is {n_int} + {n_frac} / 2^20" in log

    columns = wave.read(tmp_path / "logic_cosim.txt")
    time = wave.column(columns, "time")
    clk_div = crossings(time, wave.column(columns, "v(clk_div)"), VDD / 2, "rise")
    clk_ref = crossings(time, wave.column(columns, "v(clk_ref)"), VDD / 2, "rise")
    bits = [wave.column(columns, f"v(m{bit})") for bit in (3, 2, 1, 0)]
    pext = wave.column(columns, "v(mext)")

    # Reset code until the third divided edge after the release at 20.5 ns, then the reference
    release = 20.5e-9
    first = int(np.searchsorted(clk_div, release)) + 2
    read = sampled_ratios(time, bits, pext, clk_div[:-1] + 5e-9, VDD)
    assert set(read[:first]) == {25}
    assert np.array_equal(read[first:], ratios(n_int, n_frac, read.size - first))
    assert read.size - first >= 30

    # Lock on the 35th reference edge after the release (2 to synchronise, 32 samples, 1)
    lock = crossings(time, wave.column(columns, "v(lock)"), VDD / 2, "rise")
    assert lock.size == 1
    after = clk_ref[clk_ref > release]
    assert after[34] < lock[0] < after[35]

    # Code settled well inside the 2 ns that the divider allows
    assert latest_change(time, bits + [pext], VDD / 2, clk_div) < 1e-9
