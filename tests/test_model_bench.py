import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# the bench shares its name with the model package, so it is loaded under another
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

from meas import spice  # noqa: E402

LPF = """
.subckt lpf in vtune VSS
*.PININFO in:B vtune:O VSS:B
XR1 nz in VSS sky130_fd_pr__res_high_po W=1 L=27.15 mult=1 m=1
XC1 nz VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=165 m=165
XC2 in VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=31.35 MF=4 m=4
XR3 vtune in VSS sky130_fd_pr__res_high_po W=1 L=21.6 mult=1 m=1
XC3 vtune VSS sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1
.ends
"""


def test_filter_devices_read_from_the_netlist():
    devices = bench.filter_devices(LPF)
    assert [device[0] for device in devices] == ["XR1", "XC1", "XC2", "XR3", "XC3"]
    assert devices[0][1:4] == ("nz", "in", "r")
    assert devices[0][5].startswith("sky130_fd_pr__res_high_po W=1 L=27.15")
    deck = bench.filter_deck(devices, pathlib.Path("header.spice"))
    assert "XXC1_1 a1 b1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=165 m=165" in deck
    assert "XXR1_0 a0 b0 0 sky130_fd_pr__res_high_po" in deck


def test_reduce_filter_known_values():
    devices = bench.filter_devices(LPF)
    values = [9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12]
    found = bench.reduce_filter(devices, values)
    assert found == {"lpf_r1_ohm": 9.2e3, "lpf_c1_f": 300e-12, "lpf_c2_f": 7.6e-12, "lpf_r3_ohm": 7.4e3,
                     "lpf_c3_f": 1.5e-12}


def test_reduce_filter_parallel_devices_and_either_node_order():
    text = LPF.replace("XR1 nz in VSS", "XR1 in nz VSS").replace("XC3 vtune VSS", "XC3 VSS vtune")
    text = text.replace(".ends", "XC4 nz VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
                                 "XR5 in nz VSS sky130_fd_pr__res_high_po W=1 L=27.15 mult=1 m=1\n.ends")
    devices = bench.filter_devices(text)
    found = bench.reduce_filter(devices, [9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12, 0.2e-12, 9.2e3])
    assert found["lpf_c1_f"] == pytest.approx(300.2e-12)
    assert found["lpf_r1_ohm"] == pytest.approx(4.6e3)
    assert found["lpf_c3_f"] == pytest.approx(1.5e-12)


def test_reduce_filter_refuses_another_topology():
    wrong = LPF.replace("XC1 nz VSS", "XC1 nz in")
    with pytest.raises(spice.SimError):
        bench.reduce_filter(bench.filter_devices(wrong), [9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12])
    missing = LPF.replace("XR3 vtune in VSS", "XR3 vtune nz VSS")
    with pytest.raises(spice.SimError):
        bench.reduce_filter(bench.filter_devices(missing), [9.2e3, 300e-12, 7.6e-12, 7.4e3, 1.5e-12])
    with pytest.raises(spice.SimError):
        bench.filter_devices(LPF.replace("sky130_fd_pr__res_high_po W=1 L=21.6", "sky130_fd_pr__nfet_01v8 W=1 L=1"))
    with pytest.raises(spice.SimError):
        bench.filter_devices(".subckt bias VDD VSS\n.ends\n")


def test_stepped_reference_redraws_only_the_late_edges():
    deck = "* t\nVrefin refsrc 0 pulse(0 {vdd} 2e-09 1n 1n 4n 1e-08)\nRrefin refsrc refin 50\n"
    text = bench.stepped_reference(deck, 2e-9, 3, 1e-9, 60e-9)
    line = [line for line in text.splitlines() if line.startswith("Vrefin")][0]
    words = line[line.index("(") + 1:line.index(")")].split()
    rises = [float(words[index]) for index in range(2, len(words), 8)]
    assert rises[:3] == pytest.approx([2e-9, 12e-9, 22e-9])
    assert rises[3:6] == pytest.approx([33e-9, 43e-9, 53e-9])
    assert "pulse(" not in text
    with pytest.raises(spice.SimError):
        bench.stepped_reference("* t\nVrefin refsrc 0 1.8\n", 2e-9, 3, 1e-9, 60e-9)


def test_window_sequence_alternates_then_sweeps_both_sides():
    sequence = bench.window_sequence()
    assert len(sequence) == bench.STARTUP_CYCLES + 2 * len(bench.WINDOW_SWEEP) + 1
    assert sequence[0] == -bench.STARTUP_ERROR and sequence[1] == bench.STARTUP_ERROR
    swept = np.array(sequence[bench.STARTUP_CYCLES:-1])
    assert np.allclose(np.sort(np.abs(swept[swept > 0])), bench.WINDOW_SWEEP)
    assert np.allclose(np.sort(np.abs(swept[swept < 0])), bench.WINDOW_SWEEP)


# LOCK OFFSET
def offset_params():
    grid = [0.4, 0.9, 1.4]
    return {"fref_hz": 100e6, "vco_vtune_v": grid, "vco_tap_current_a": [-0.25e-6, 0.25e-6, 0.75e-6],
            "cp_vout_v": [0.3, 1.5], "cp_up_a": {0: [70e-6, 70e-6], 1: [80e-6, 80e-6]},
            "cp_dn_a": {0: [70e-6, 70e-6], 1: [80e-6, 80e-6]}, "trim_table": [0] * 12 + [1] * 4}


def test_lock_offset_carries_the_tap_current():
    params = offset_params()
    # 0.5 uA drawn for 10 ns from a 70 uA pump: the divided edge lags 71.4 ps
    assert bench.lock_offset(params, 3, 1.15) == pytest.approx(0.5e-6 * 10e-9 / 70e-6)
    # the taps give current below 0.65 V, so the divided edge leads
    assert bench.lock_offset(params, 3, 0.4) == pytest.approx(-0.25e-6 * 10e-9 / 70e-6)
    # band 13 pumps at trim code 1
    assert bench.lock_offset(params, 13, 1.15) == pytest.approx(0.5e-6 * 10e-9 / 80e-6)


def test_lock_offset_refuses_a_missing_table():
    params = offset_params()
    del params["vco_tap_current_a"]
    with pytest.raises(KeyError):
        bench.lock_offset(params, 3, 0.9)


# REGULATOR START-UP
def creeping_vreg(creep_s=5e-6, stop=38.9e-6):
    """VREG from en_reg: a ramp over 100 ns onto 1.33 V less 0.2 V that decays with creep_s."""
    time = np.arange(-1.1e-6, stop + 1e-12, 5e-9)
    level = 1.33 - 0.2 * np.exp(-np.maximum(time, 0.1e-6) / creep_s)
    vreg = np.where(time < 0.1e-6, level * np.clip(time / 0.1e-6, 0, 1), level)
    return time, vreg


def test_vreg_table_known_answer():
    time, vreg = creeping_vreg()
    settled, ready, times, departures = bench.vreg_table(time, vreg)
    assert settled == pytest.approx(1.33 - 0.2 * np.exp(-38.4e-6 / 5e-6), abs=20e-6)
    # within 25 % of 1.33 V on the ramp
    assert ready == pytest.approx(0.1e-6 * 0.75 * settled / (1.33 - 0.2 * np.exp(-0.02)), abs=0.5e-9)
    assert times[0] == ready and 10 <= times.size <= 64
    assert np.interp(10e-6, times, departures) == pytest.approx(1.33 - 0.2 * np.exp(-2) - settled, abs=0.3e-3)
    after = time >= ready
    error = np.interp(time[after], times, departures) - (vreg[after] - settled)
    assert np.max(np.abs(error)) <= bench.TABLE_ERROR + 1e-9


def test_vreg_table_ready_at_another_fraction():
    time, vreg = creeping_vreg()
    _, ready, _, _ = bench.vreg_table(time, vreg, ready_fraction=0.1)
    # 0.2 exp(-t / 5 us) = 0.133 V
    assert ready == pytest.approx(5e-6 * np.log(0.2 / (0.1 * 1.33)), rel=2e-3)


def test_vreg_table_refuses_a_drifting_run():
    time, vreg = creeping_vreg(creep_s=30e-6)
    with pytest.raises(bench.wave.WaveError, match="still moves"):
        bench.vreg_table(time, vreg)


def garbled(time, vreg):
    vreg = vreg.copy()
    vreg[4000] = np.nan
    return time, vreg


@pytest.mark.parametrize("change", [
    garbled,
    lambda time, vreg: (time[::-1], vreg[::-1]),
    lambda time, vreg: (time[:0], vreg[:0]),
    lambda time, vreg: (time, vreg[:-1]),
    lambda time, vreg: (time[time < 1.5e-6], vreg[time < 1.5e-6]),
    lambda time, vreg: (time, np.full_like(vreg, 1.33)),
    lambda time, vreg: (time[time > 0.5e-6], vreg[time > 0.5e-6]),
])
def test_vreg_table_refuses_a_garbled_or_missing_run(change):
    with pytest.raises(bench.wave.WaveError):
        bench.vreg_table(*change(*creeping_vreg()))


def test_thinned_keeps_the_ends_and_the_tolerance():
    time = np.linspace(0, 1, 1001)
    values = time ** 2
    kept = bench.thinned(time, values, 1e-3)
    assert kept[0] == 0 and kept[-1] == 1000
    assert np.max(np.abs(np.interp(time, time[kept], values[kept]) - values)) <= 1e-3
    # a parabola needs segments of about sqrt(8 tolerance / 2) = 0.063
    assert 14 <= kept.size <= 20
