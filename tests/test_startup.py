import importlib.util
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from meas import spice
from meas import startup as levels
from meas.wave import WaveError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# loaded by path, so the benches folder does not shadow the model package for later test files
_spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

LEVEL = 1.336
STEP = 0.2
TAU = 6e-6


def approach(stop=40e-6, samples=40001):
    time = np.linspace(0.0, stop, samples)
    return time, LEVEL - STEP * np.exp(-time / TAU)


# SETTLED LEVEL
def test_settled_level_of_an_exponential_approach():
    time, volts = approach()
    stop, span = 40e-6, 1e-6
    mean = LEVEL - STEP * TAU / span * (np.exp(-(stop - span) / TAU) - np.exp(-stop / TAU))
    assert levels.settled(time, volts) == pytest.approx(mean, abs=1e-7)
    assert LEVEL - levels.settled(time, volts) == pytest.approx(0.277e-3, rel=1e-2)


def test_settled_level_of_a_flat_trace_is_its_value():
    time = np.linspace(0.0, 5e-6, 501)
    assert levels.settled(time, np.full(time.size, 1.2)) == pytest.approx(1.2)


def test_run_too_short_to_settle_raises():
    time, volts = approach(stop=15e-6)
    with pytest.raises(WaveError, match="too short"):
        levels.settled(time, volts)


def test_drift_limit_is_peak_to_peak_over_the_last_span():
    time = np.linspace(0.0, 4e-6, 4001)
    ramp = 1.3 + 0.4e-3 * time / 1e-6  # 0.4 mV in the last microsecond
    assert levels.settled(time, ramp) == pytest.approx(1.3 + 0.4e-3 * 3.5, abs=1e-6)
    with pytest.raises(WaveError):
        levels.settled(time, 1.3 + 0.6e-3 * time / 1e-6)


def test_trace_shorter_than_the_span_raises():
    time = np.linspace(0.0, 0.5e-6, 51)
    with pytest.raises(WaveError, match="less than"):
        levels.settled(time, np.full(time.size, 1.3))


# ERROR OVER A WINDOW
def test_worst_departure_of_an_approach_is_at_the_window_start():
    time, volts = approach()
    start, stop = 1.24e-6, 15.14e-6
    error, instant = levels.worst_departure(time, volts, LEVEL, start, stop)
    assert error == pytest.approx(-STEP * np.exp(-start / TAU), rel=1e-4)
    assert error == pytest.approx(-0.16254, rel=1e-3)
    assert instant == pytest.approx(start)


def test_value_at_an_instant_between_samples():
    time, volts = approach(samples=401)
    assert levels.value_at(time, volts, 1.24e-6) - LEVEL == pytest.approx(-STEP * np.exp(-1.24e-6 / TAU), rel=1e-3)


@pytest.mark.parametrize("first, second", [(-0.030, 0.012), (0.012, -0.030), (0.030, -0.012), (-0.012, 0.030)])
def test_worst_departure_picks_the_larger_of_two_either_order(first, second):
    time = np.linspace(0.0, 10e-6, 1001)
    volts = np.full(time.size, 1.3)
    volts[300] += first
    volts[700] += second
    error, instant = levels.worst_departure(time, volts, 1.3, 1e-6, 9e-6)
    larger = first if abs(first) > abs(second) else second
    assert error == pytest.approx(larger)
    assert instant == pytest.approx(time[300] if larger == first else time[700])


def test_worst_departure_reads_only_inside_the_window():
    time = np.linspace(0.0, 10e-6, 1001)
    volts = np.full(time.size, 1.3)
    volts[50] -= 0.5  # before the window
    volts[500] -= 0.01
    error, _ = levels.worst_departure(time, volts, 1.3, 1e-6, 9e-6)
    assert error == pytest.approx(-0.01)


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (1e-6, 12e-6), (5e-6, 5e-6), (6e-6, 5e-6),
                                         (np.nan, 5e-6)])
def test_window_outside_the_run_raises(start, stop):
    time, volts = approach(stop=10e-6, samples=1001)
    with pytest.raises(WaveError):
        levels.worst_departure(time, volts, LEVEL, start, stop)


def test_instant_outside_the_run_raises():
    time, volts = approach(stop=10e-6, samples=1001)
    with pytest.raises(WaveError):
        levels.value_at(time, volts, 11e-6)


# GARBLED INPUT
def garbled():
    time, volts = approach(stop=10e-6, samples=1001)
    with_nan = volts.copy()
    with_nan[400] = np.nan
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    return [
        (np.array([]), np.array([])),
        (time[:1], volts[:1]),
        (time, volts[:-1]),
        (time, with_nan),
        (backwards, volts),
        (np.zeros(5), np.ones(5)),
        (np.vstack([time, time]), np.vstack([volts, volts])),
    ]


@pytest.mark.parametrize("index", range(7))
def test_garbled_trace_raises(index):
    time, volts = garbled()[index]
    with pytest.raises(WaveError):
        levels.settled(time, volts, span=1e-9)
    with pytest.raises(WaveError):
        levels.worst_departure(time, volts, LEVEL, 0.0, 1e-9)
    with pytest.raises(WaveError):
        levels.value_at(time, volts, 0.0)


def test_reference_level_not_finite_raises():
    time, volts = approach(stop=10e-6, samples=1001)
    with pytest.raises(WaveError):
        levels.worst_departure(time, volts, np.nan, 1e-6, 9e-6)


# WAITS FROM THE LOGIC
def test_waits_read_from_parameter_defaults():
    assert bench.waits(CASES / "startup_waits.sv") == {
        "BIAS_WAIT": 37, "VREG_WAIT": 250, "SETTLE_CYCLES": 12, "COUNT_CYCLES": 128}


@pytest.mark.parametrize("name", bench.WAITS)
def test_missing_wait_raises(tmp_path, name):
    text = (CASES / "startup_waits.sv").read_text()
    cut = re.sub(rf"(?m)^.*\bparameter\s+int\s+{name}\s*=.*\n", "", text)
    assert cut != text
    source = tmp_path / "cut.sv"
    source.write_text(cut)
    with pytest.raises(spice.SimError, match=name):
        bench.waits(source)


def test_waits_of_the_control_logic():
    found = bench.waits()
    assert set(found) == set(bench.WAITS)
    assert all(value > 0 for value in found.values())


# COUNT WINDOWS
def test_count_windows_of_the_default_waits():
    windows, closure = bench.count_windows({"BIAS_WAIT": 100, "VREG_WAIT": 100, "SETTLE_CYCLES": 24,
                                            "COUNT_CYCLES": 256})
    assert len(windows) == 5
    assert windows[0] == pytest.approx((1.24e-6, 3.80e-6))
    assert windows[1] == pytest.approx((4.05e-6, 6.61e-6))
    assert windows[-1] == pytest.approx((12.48e-6, 15.04e-6))
    assert closure == pytest.approx(15.14e-6)


def test_count_windows_follow_each_wait():
    windows, closure = bench.count_windows({"VREG_WAIT": 10, "SETTLE_CYCLES": 2, "COUNT_CYCLES": 8})
    assert [round(start * 1e8) for start, _ in windows] == [12, 23, 34, 45, 56]
    assert [round(end * 1e8) for _, end in windows] == [20, 31, 42, 53, 64]
    assert round(closure * 1e8) == 74


@pytest.mark.parametrize("found", [{"VREG_WAIT": 100, "SETTLE_CYCLES": 24},
                                   {"VREG_WAIT": 100, "SETTLE_CYCLES": 0, "COUNT_CYCLES": 256}])
def test_count_windows_refuse_missing_or_empty_waits(found):
    with pytest.raises(spice.SimError):
        bench.count_windows(found)


LOGIC_BENCH = """`timescale 1ps / 1ps
module tb_startup_windows;
  logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0;
  logic reg_we = 1'b0, inwin = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  wire [15:0] reg_rdata;
  wire lock, fail, en_bias, en_reg, hold, preset, mmd_rst, pext;
  wire [3:0] bank, p;
  wire [1:0] trim;

  sscg_ctrl dut (.*);

  always #5000 clk_ref = !clk_ref;
  always #HALF clk_div = !clk_div;

  initial begin
    #23000 rst_n = 1'b1;
    #40000000 $display("TIMEOUT");
    $finish;
  end

  always @(posedge en_reg) $display("en_reg %0t", $time);
  always @(posedge clk_ref) begin
    if (dut.window_start) $display("start %0t", $time);
    if (dut.window_end) $display("end %0t", $time);
  end
  always @(negedge preset) begin
    $display("closure %0t", $time);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("half_ps", [4900, 5020, 5250])
def test_count_windows_match_the_control_logic(tmp_path, half_ps):
    tools = [shutil.which(name) for name in ("iverilog", "vvp")]
    if None in tools:
        pytest.fail("Icarus Verilog is not installed")
    source = tmp_path / "tb_startup_windows.sv"
    source.write_text(LOGIC_BENCH.replace("HALF", str(half_ps)))
    output = tmp_path / "tb.vvp"
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    done = subprocess.run([tools[0], "-g2012", "-I", str(ROOT / "rtl"), "-s", "tb_startup_windows", "-o",
                           str(output), *map(str, rtl), str(source)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    done = subprocess.run([tools[1], "-n", str(output)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    events = re.findall(r"(?m)^(en_reg|start|end|closure) (\d+)$", done.stdout)
    assert "TIMEOUT" not in done.stdout and events, done.stdout
    enable = [int(ps) for name, ps in events if name == "en_reg"]
    assert len(enable) == 1, done.stdout

    def after(name):
        return [(int(ps) - enable[0]) * 1e-12 for kind, ps in events if kind == name]

    windows, closure = bench.count_windows(bench.waits())
    assert after("start") == pytest.approx([start for start, _ in windows], abs=1e-12)
    assert after("end") == pytest.approx([end for _, end in windows], abs=1e-12)
    assert after("closure") == pytest.approx([closure], abs=1e-12)
