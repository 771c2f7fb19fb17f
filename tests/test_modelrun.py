import pathlib
import re

import numpy as np
import pytest

from benches import modelrun
from model import loop_eq

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID = [0.4, 0.9, 1.4]
KVCO = 150e6


def params_text(drop=None, extra=None, replace=None):
    """A small parameter file: linear tuning curves 26 MHz apart at vmid, flat pump tables."""
    lines = ["# written by hand for the tests, tt", "corner tt", "vdd_v 1.8", "fref_hz 100e6",
             "vco_vtune_v " + " ".join(str(v) for v in GRID)]
    for band in range(16):
        middle = 2.72e9 - 26e6 * band
        lines.append(f"vco_freq_hz {band} " + " ".join(f"{middle + KVCO * (v - 0.9):.6e}" for v in GRID))
    lines += ["vco_vreg_v 1.3", "vco_pushing_hz_per_v 0", "vco_tap_current_a 0 0 0", "vmid_v 0.9",
              "cp_vout_v 0 0.3 1.5 1.8"]
    for trim in range(4):
        current = 70e-6 * (1 + 0.2 * trim)
        lines.append(f"cp_up_a {trim} {current} {current} {current} 0")
        lines.append(f"cp_dn_a {trim} 0 {current} {current} {current}")
    lines += ["cp_leak_a 0", "lpf_r1_ohm 9.2e3", "lpf_c1_f 300e-12", "lpf_c2_f 7.6e-12", "lpf_r3_ohm 7.4e3",
              "lpf_c3_f 1.5e-12", "vtune_load_f 1.6e-12", "pfd_pulse_s 0.6e-9", "pfd_delay_s 0.2e-9",
              "mmd_delay_s 0.7e-9", "lockwin_window_s 1.13e-9", "lockwin_startup_s 0.6e-6",
              "bias_startup_s 0.7e-6", "ldo_ready_s 0.1e-6", "ldo_time_s 0.1e-6 2e-6 20e-6",
              "ldo_departure_v -0.2 -0.1 0", "trim_table " + " ".join(["1"] * 16)]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


# PARAMETER FILE
def test_params_known_answer():
    params = modelrun.parse_params(params_text())
    assert params["corner"] == "tt"
    assert params["lpf_c1_f"] == pytest.approx(300e-12)
    assert params["vco_freq_hz"][15][1] == pytest.approx(2.72e9 - 26e6 * 15)
    assert params["cp_dn_a"][1][0] == 0 and params["cp_dn_a"][1][1] == pytest.approx(84e-6)
    assert params["trim_table"] == [1] * 16


@pytest.mark.parametrize("drop", ["lpf_r3_ohm", "vco_freq_hz 7 ", "cp_up_a 3", "trim_table", "corner",
                                  "ldo_departure_v"])
def test_params_missing_key_fails(drop):
    with pytest.raises(modelrun.ModelError, match="missing"):
        modelrun.parse_params(params_text(drop=drop))


def test_a_step_only_file_compiles_but_runs_no_case(tmp_path):
    text = params_text()
    for key in modelrun.STEP_UNUSED:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(key)) + "\n"
    params = modelrun.parse_params(text)
    assert params["step_only"] and not modelrun.parse_params(params_text())["step_only"]
    assert "localparam real LOCKWIN_WINDOW_S = 0.0;" in modelrun.package_text(params)
    assert "localparam int LDO_POINTS = 1;" in modelrun.package_text(params)
    with pytest.raises(modelrun.ModelError, match="cases need"):
        modelrun.run_cases(params, tmp_path)
    # leaving out only some of them is a missing key
    with pytest.raises(modelrun.ModelError, match="missing"):
        modelrun.parse_params(params_text(drop="lockwin_startup_s"))


@pytest.mark.parametrize("extra, message", [
    ("lpf_r2_ohm 1e3", "unknown key"),
    ("lpf_r1_ohm 1e3", "twice"),
    ("vco_freq_hz 16 1 2 3", "outside"),
])
def test_params_extra_line_fails(extra, message):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.parse_params(params_text(extra=extra))


@pytest.mark.parametrize("replace, message", [
    (("lpf_c2_f", "lpf_c2_f 7.6p"), "not a number"),
    (("lpf_c2_f", "lpf_c2_f 7.6e-12 1"), "one number"),
    (("lpf_c2_f", "lpf_c2_f -7.6e-12"), "out of range"),
    (("vco_vtune_v", "vco_vtune_v 0.4 1.4 0.9"), "ascending"),
    (("vco_tap_current_a", "vco_tap_current_a 0 0"), "grid"),
    (("trim_table", "trim_table " + " ".join(["4"] * 16)), "16 codes"),
    (("lpf_r1_ohm", "lpf_r1_ohm nan"), "not finite"),
    (("ldo_time_s", "ldo_time_s 0.1e-6 20e-6 2e-6"), "ascending"),
    (("ldo_time_s", "ldo_time_s 0.1e-6 20e-6"), "same count"),
    (("ldo_time_s", "ldo_time_s 0.2e-6 2e-6 20e-6"), "not at ldo_ready_s"),
    (("ldo_departure_v", "ldo_departure_v " + " ".join(["0"] * 65)), "same count"),
])
def test_params_garbled_fails(replace, message):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.parse_params(params_text(replace=replace))


def test_params_file_missing(tmp_path):
    with pytest.raises(modelrun.ModelError, match="no parameter file"):
        modelrun.read_params(tmp_path / "none.params")


def test_package_holds_the_tables():
    text = modelrun.package_text(modelrun.parse_params(params_text()))
    assert "localparam real LPF_R1_OHM = 9200.0;" in text
    assert "localparam int VCO_POINTS = 3;" in text
    # band 1, point 2 is entry 1 * 3 + 2
    assert f"      5: return {2.72e9 - 26e6 + KVCO * 0.5!r};" in text
    assert "localparam int LDO_POINTS = 3;" in text
    assert "  function automatic real ldo_departure_v(input int key);\n    case (key)\n      0: return -0.2;" in text


# CASE LOGS
LOG = """case cold_start
check lock_within_25us PASS lock 16.5 us after reset release
figure lock_time_us = 16.525
check lock_holds FAIL 1 lock drops over 5.0 us
end cold_start failures=1 checks=2
../../model/model_tb.sv:677: $finish called at 21730002000 (1fs)
"""


def test_case_log_known_answer():
    result = modelrun.parse_case(LOG, "cold_start")
    assert result["failures"] == 1
    assert [check["pass"] for check in result["checks"]] == [True, False]
    assert result["figures"] == {"lock_time_us": pytest.approx(16.525)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("end cold_start failures=1 checks=2\n", ""), "no end"),
    (LOG.replace("case cold_start\n", ""), "unexpected line"),
    (LOG.replace("failures=1", "failures=0"), "does not match"),
    (LOG.replace("figure lock_time_us = 16.525", "figure lock_time_us = fast"), "not a number"),
    (LOG.replace("check lock_holds FAIL", "check lock_holds MAYBE"), "unexpected line"),
    (LOG + "VCD warning: something\n", "unexpected line"),
    ("", "no start"),
])
def test_case_log_garbled_fails(log, message):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.parse_case(log, "cold_start")


def test_case_log_other_case_fails():
    with pytest.raises(modelrun.ModelError):
        modelrun.parse_case(LOG, "spread_on")


# STEP BENCH OUTPUT
def edges_text(lag_ps, settle=5, cycles=4):
    lines = []
    for index in range(settle + cycles + 1):
        lines.append(f"ref {index * 10000:.3f}")
        lines.append(f"div {index * 10000 + (lag_ps if index >= settle else 0.0):.3f}")
    return "\n".join(lines) + "\nstep_tb: done, vtune 0.9 V\n"


@pytest.mark.parametrize("lag_ps", [300.0, -450.0])
def test_step_errors_sign_and_size(lag_ps):
    reference, divided = modelrun.parse_edges(edges_text(lag_ps))
    times, errors = modelrun.step_errors(reference, divided, 5, 4)
    assert np.allclose(errors, lag_ps * 1e-12, atol=1e-15)
    assert np.allclose(times, np.arange(4) * 10e-9)


def test_step_output_garbled_or_short_fails():
    with pytest.raises(modelrun.ModelError, match="did not finish"):
        modelrun.parse_edges(edges_text(100.0).replace("step_tb: done", "step_tb: stopped"))
    with pytest.raises(modelrun.ModelError, match="garbled"):
        modelrun.parse_edges(edges_text(100.0).replace("div 0.000", "div zero"))
    reference, divided = modelrun.parse_edges(edges_text(100.0))
    with pytest.raises(modelrun.ModelError, match="fewer than"):
        modelrun.step_errors(reference, divided, 5, 40)


# CASE SETTINGS
def test_lock_voltage_and_case_targets():
    params = modelrun.parse_params(params_text())
    assert modelrun.lock_voltage(params, 4, 2.72e9 - 104e6 + 15e6) == pytest.approx(1.0)
    with pytest.raises(modelrun.ModelError, match="does not reach"):
        modelrun.lock_voltage(params, 0, 3.0e9)
    band, n = modelrun.far_band(params)
    assert n * 100e6 == pytest.approx(modelrun.vmid_frequency(params, band) + 30e6)
    n_int, n_frac = modelrun.boundary_n(params)
    target = (n_int + n_frac / 2 ** 20) * 100e6 * modelrun.SEARCH_CENTRE
    # one megahertz above the middle of two neighbouring bands
    remainder = (target - 1e6 - 2.72e9 + 13e6) % 26e6
    assert min(remainder, 26e6 - remainder) < 1e3


# MODEL AGAINST THE LOOP EQUATIONS
def test_step_response_follows_the_loop_equations(tmp_path):
    params = modelrun.parse_params(params_text())
    times, errors = modelrun.step_response(params, tmp_path, 7, 25.0, 0.5e-9, cycles=60, settle=1500)
    lpf = loop_eq.Filter(9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12 + 1.6e-12)
    # trim code 1 from the table is 84 uA
    expected = -0.5e-9 * loop_eq.error_step(loop_eq.Loop(84e-6, KVCO, 25.0, lpf), times)
    assert errors[0] == pytest.approx(-0.5e-9, abs=5e-12)
    assert np.max(np.abs(errors - expected)) < 0.03 * 0.5e-9


def test_replay_from_a_locked_start_follows_the_loop_equations(tmp_path):
    # the oscillator on the target, whole ratios and the divided edge on its reference edge: at rest
    params = modelrun.parse_params(params_text())
    ratios = [25] * 90
    times, errors = modelrun.replay_response(params, tmp_path, 7, 25.0, 0.5e-9, ratios, 4, 8, 60, 0.0, 25 * 100e6)
    lpf = loop_eq.Filter(9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12 + 1.6e-12)
    expected = -0.5e-9 * loop_eq.error_step(loop_eq.Loop(84e-6, KVCO, 25.0, lpf), times)
    assert times.size == 60 and times[0] == 0.0
    assert errors[0] == pytest.approx(-0.5e-9, abs=5e-12)
    assert np.max(np.abs(errors - expected)) < 0.03 * 0.5e-9


def test_replay_keeps_the_start_and_refuses_too_few_ratios(tmp_path):
    params = modelrun.parse_params(params_text())
    # a divided edge 0.3 ns late and an oscillator 1 MHz slow, with the pump held: the level takes the start
    _, late = modelrun.replay_response(params, tmp_path / "late", 7, 25.0, 0.5e-9, [25] * 90, 4, 8, 60, 0.3e-9,
                                       25 * 100e6 - 1e6)
    _, rest = modelrun.replay_response(params, tmp_path / "rest", 7, 25.0, 0.5e-9, [25] * 90, 4, 8, 60, 0.0,
                                       25 * 100e6)
    assert np.max(np.abs(late - rest)) > 0.02e-9
    with pytest.raises(modelrun.ModelError):
        modelrun.replay_response(params, tmp_path / "short", 7, 25.0, 0.5e-9, [25] * 70, 4, 8, 60, 0.0, 25 * 100e6)


# SIMULATOR MESSAGES
@pytest.mark.parametrize("message", [
    "ERROR: model/vco.sv:180: vco_model: phase 12.5 passed the target 11.0 unseen",
    "VVP ERROR: %cmp/u operand width mismatch",
    "FATAL: model/mmd.sv:33: mmd_model: divider code is unknown",
    "WARNING: model/model_tb.sv:10: something",
])
def test_simulator_messages_fail(tmp_path, monkeypatch, message):
    class Done:
        returncode = 0
        stdout = "case cold_start\n" + message + "\n"
        stderr = ""

    monkeypatch.setattr(modelrun.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(modelrun.ModelError, match="vvp"):
        modelrun.run_vvp(tmp_path / "model_tb.vvp", tmp_path, ["+case=cold_start"], "cold_start.log")


def test_simulator_exit_code_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = "case cold_start\n"
        stderr = ""

    monkeypatch.setattr(modelrun.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(modelrun.ModelError, match="exit 1"):
        modelrun.run_vvp(tmp_path / "model_tb.vvp", tmp_path, ["+case=cold_start"], "cold_start.log")


# GATE NETLIST
def test_missing_netlist_fails(tmp_path):
    params = modelrun.parse_params(params_text())
    with pytest.raises(modelrun.ModelError, match="no netlist"):
        modelrun.compile_testbench(params, tmp_path, netlist=tmp_path / "6_final.v")


def test_netlist_without_cell_models_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module sscg_ctrl; endmodule\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(modelrun.ModelError, match="cell models"):
        modelrun.compile_testbench(modelrun.parse_params(params_text()), tmp_path, netlist=netlist)


def test_netlist_top_is_renamed_once():
    text = "module ALU_20 (A);\nendmodule\nmodule sscg_ctrl (clk_ref,\n    p);\nendmodule\n"
    out = modelrun.renamed(text, "sscg_ctrl", "sscg_ctrl_netlist", "6_final.v")
    assert out.splitlines()[0].startswith("// Generated by benches/modelrun.py from 6_final.v")
    assert "module sscg_ctrl_netlist (clk_ref," in out
    assert "module ALU_20 (A);" in out
    assert not any(line.startswith("module sscg_ctrl ") for line in out.splitlines())


@pytest.mark.parametrize("text", ["module sscg_ctrl_top (a);\nendmodule\n",
                                  "module sscg_ctrl (a);\nendmodule\nmodule sscg_ctrl (b);\nendmodule\n"])
def test_netlist_without_one_top_fails(text):
    with pytest.raises(modelrun.ModelError, match="exactly once"):
        modelrun.renamed(text, "sscg_ctrl", "sscg_ctrl_netlist", "6_final.v")


def test_vcd_line_of_a_netlist_run_is_read():
    log = ("VCD info: dumpfile spread_on.vcd opened for output.\ncase spread_on\ncheck a PASS x\n"
           "end spread_on failures=0 checks=1\n")
    assert modelrun.parse_case(log, "spread_on")["failures"] == 0
    with pytest.raises(modelrun.ModelError):
        modelrun.parse_case(log.replace("VCD info: dumpfile", "VCD info: dump"), "spread_on")


# COLD STARTS OVER N
def cold_results(bands, times):
    """Results of the six cold starts, each name with its band and lock time."""
    names = ["cold_start_low", "cold_start_low_settled", "cold_start", "cold_start_settled", "cold_start_high",
             "cold_start_high_settled"]
    return {name: {"failures": 0, "checks": [], "figures": {"band": float(band), "lock_time_us": time}}
            for name, band, time in zip(names, bands, times)}


def test_cold_start_figures_known_answer():
    figures = modelrun.cold_start_figures(cold_results([3, 2, 7, 7, 13, 12], [21.9, 16.5, 17.7, 18.6, 19.5, 16.5]))
    assert figures["lock_time_us"] == pytest.approx(21.9)
    assert figures["startup_band_moves"] == 2
    assert figures["band_n248"] == 3 and figures["band_n248_settled"] == 2
    assert figures["lock_time_n258_settled_us"] == pytest.approx(16.5)
    assert figures["lock_time_n253_us"] == pytest.approx(17.7)
    assert len(figures) == 14


def test_cold_start_figures_need_every_run_and_a_lock():
    results = cold_results([3, 2, 7, 7, 13, 12], [21.9, 16.5, 17.7, 18.6, 19.5, 16.5])
    del results["cold_start_high_settled"]
    figures = modelrun.cold_start_figures(results)
    assert "lock_time_us" not in figures and "startup_band_moves" not in figures
    # a run that never locked prints -1, which must not pass as the largest lock time
    figures = modelrun.cold_start_figures(cold_results([3, 2, 7, 7, 13, 12], [21.9, 16.5, -1.0, 18.6, 19.5, 16.5]))
    assert "lock_time_us" not in figures and figures["lock_time_n253_us"] == -1.0
    results = cold_results([3, 2, 7, 7, 13, 12], [21.9, 16.5, 17.7, 18.6, 19.5, 16.5])
    del results["cold_start"]["figures"]["band"]
    with pytest.raises(modelrun.ModelError, match="printed no band"):
        modelrun.cold_start_figures(results)


def test_cold_start_arguments():
    params = modelrun.parse_params(params_text())
    assert modelrun.case_arguments(params, "cold_start") == []
    assert modelrun.case_arguments(params, "cold_start_settled") == ["+vreg_settled"]
    assert modelrun.case_arguments(params, "cold_start_low") == ["+n_int=24", "+n_frac=838861"]
    assert modelrun.case_arguments(params, "cold_start_high_settled") == ["+vreg_settled", "+n_int=25",
                                                                          "+n_frac=838861"]


def test_cold_start_log_figures():
    log = ("case cold_start_low_settled\ncheck lock_within_25us PASS lock 16.525 us after reset release\n"
           "figure lock_time_us = 16.525\nfigure band = 2\nend cold_start_low_settled failures=0 checks=1\n")
    result = modelrun.parse_case(log, "cold_start_low_settled")
    assert result["figures"] == {"lock_time_us": pytest.approx(16.525), "band": 2.0}
    with pytest.raises(modelrun.ModelError, match="not a number"):
        modelrun.parse_case(log.replace("band = 2", "band = 2x"), "cold_start_low_settled")
    with pytest.raises(modelrun.ModelError):
        modelrun.parse_case(log, "cold_start_low")


# REGULATOR MODEL
def ldo_readings(tmp_path, arguments):
    params = modelrun.parse_params(params_text())
    vvp = modelrun.compile_model(params, tmp_path, "ldo_model_tb", [CASES / "ldo_model_tb.sv"])
    text = modelrun.run_vvp(vvp, tmp_path, arguments, "ldo.log")
    found = re.findall(r"at (\S+) us: ready (\S) vreg (\S+)", text)
    assert len(found) == 4, text
    return [(float(at), ready, float(vreg)) for at, ready, vreg in found]


def test_regulator_model_follows_its_start_up_table(tmp_path):
    # table: ready 0.1 us, departure -0.2 V there, -0.1 V at 2 us, 0 at 20 us, settled level 1.3 V
    before, early, late, dropped = ldo_readings(tmp_path, [])
    assert before[1] == "0" and before[2] == 0.0
    assert early[1] == "1" and early[2] == pytest.approx(1.3 - 0.2 + 0.1 * (1.05 - 0.1) / 1.9, abs=2e-3)
    assert late[2] == pytest.approx(1.3, abs=1e-6)
    assert dropped[1] == "0" and dropped[2] == 0.0


def test_regulator_model_settled_twin(tmp_path):
    _, early, late, _ = ldo_readings(tmp_path, ["+vreg_settled"])
    assert early[1] == "1" and early[2] == pytest.approx(1.3, abs=1e-6)
    assert late[2] == pytest.approx(1.3, abs=1e-6)
