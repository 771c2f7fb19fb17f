import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import loopdeck  # noqa: E402


def columns(time, current):
    return {"time": np.asarray(time, float), "ivdd": np.asarray(current, float)}


# SUPPLY POWER
def test_supply_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 4e-3, 8e-3)
    assert loopdeck.supply_power(columns(time, current), 1.8, 0, 100e-9) == pytest.approx(1.8 * 6e-3, rel=1e-3)
    assert loopdeck.supply_power(columns(time, current), 1.8, 50e-9, 100e-9) == pytest.approx(1.8 * 8e-3, rel=1e-3)


def test_supply_power_needs_samples_and_the_column():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(loopdeck.LoopError):
        loopdeck.supply_power(columns(time, np.ones_like(time)), 1.8, 200e-9, 300e-9)
    with pytest.raises(Exception):
        loopdeck.supply_power({"time": time}, 1.8, 0, 100e-9)


# FILTER CAPACITORS
NETLIST = """
.subckt lpf in vtune VSS
XR1 in nz VSS sky130_fd_pr__res_high_po W=1 L=27.15
XC1 nz VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=1
XC2 in VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
.ends
"""


def test_mim_farads_by_node_pair():
    found = loopdeck.mim_farads(NETLIST, "lpf")
    assert found[("nz", "vss")] == pytest.approx(2e-15 * 900 * 2)
    assert found[("in", "vss")] == pytest.approx(2e-15 * 200)


def test_mim_farads_fails_without_the_cell_or_a_capacitor():
    with pytest.raises(loopdeck.LoopError):
        loopdeck.mim_farads(NETLIST, "pfd")
    with pytest.raises(loopdeck.LoopError):
        loopdeck.mim_farads(".subckt lpf a b\nR1 a b 1k\n.ends\n", "lpf")


# EDGE PLACEMENT
def test_release_time_puts_the_divided_edge_late_by_the_error():
    assert loopdeck.release_time(10e-9, 100e-9, 0.3e-9) == pytest.approx(90.3e-9)
    assert loopdeck.release_time(10e-9, 100e-9, -0.3e-9) == pytest.approx(89.7e-9)


def test_expected_walk_of_the_reset_cycles():
    walk = loopdeck.expected_walk(25.5, 4, 2.55e9)
    # three cycles at 25 against 25.5: each divided edge comes half a VCO cycle earlier
    assert walk[:4] == pytest.approx(np.array([0.0, -0.5, -1.0, -1.5]) / 2.55e9)
    assert loopdeck.expected_walk(25.0, 6, 2.5e9) == pytest.approx(np.zeros(6))


def test_retune_moves_vtune_toward_the_target_and_refuses_the_rails():
    vtune, delay = loopdeck.retune(0.9, 10e-9, 2.52e9, 2.53e9, 175e6)
    assert vtune == pytest.approx(0.9 + 10e6 / 175e6)
    assert delay == pytest.approx(10e-9 - 25 / 2.52e9 + 25 / 2.53e9)
    vtune, _ = loopdeck.retune(0.9, 10e-9, 2.54e9, 2.53e9, 175e6)
    assert vtune < 0.9
    with pytest.raises(loopdeck.LoopError):
        loopdeck.retune(0.9, 10e-9, 2.40e9, 2.53e9, 175e6)


# BAND CHOICE
def curves(at_vmid):
    preset = object.__new__(loopdeck.Preset)
    preset.at_vmid = dict(at_vmid)
    return preset


def test_band_for_takes_the_nearest_band_either_side():
    step = 25e6
    preset = curves({band: 2.70e9 - band * step for band in range(16)})
    assert preset.band_for(2.70e9 - 6 * step - 0.4 * step) == 6
    assert preset.band_for(2.70e9 - 6 * step - 0.6 * step) == 7
    assert preset.band_for(2.70e9 - 6 * step + 0.4 * step) == 6
    assert preset.band_for(2.70e9 - 6 * step + 0.6 * step) == 5
