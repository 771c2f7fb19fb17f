import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import oscchar  # noqa: E402

GRID = np.round(np.arange(0.4, 1.41, 0.1), 2)


def oscillator(freq):
    return oscchar.Oscillator(
        vtune=GRID.copy(), freq=freq, vmid=0.9, vreg=1.3, temp=27.0, bias={}, load=(20e-15, 1e-4), load_error=0.0,
        tap_current=np.zeros(GRID.size), vtune_capacitance=np.ones(GRID.size) * 1.5e-12, pushing=None,
        pushing_by_band={}, amplitude={}, ivreg={}, peak=1.7, cpu_s=0.0)


def setting(levels, resistance=None):
    return oscchar.Setting("header.spice", "cells.spice", 1.8, {"vco": 50e-6}, (20e-15, 1e-4), GRID, pathlib.Path("."),
                           levels, resistance or {"vlo": 500e3, "vhi": 400e3})


def flat_levels(vreg=1.3):
    return {vreg: [{"vlo": 0.6 * volts, "vhi": 0.6 * volts + 0.52} for volts in GRID]}


# CURVES
def test_frequency_and_gain_of_a_known_curve():
    # 120 MHz/V below 0.9 V and 200 MHz/V above it
    curve = 2.5e9 + np.where(GRID < 0.9, 120e6, 200e6) * (GRID - 0.9)
    found = oscillator({3: curve})
    assert found.frequency(3, 0.9) == pytest.approx(2.5e9)
    assert found.frequency(3, 1.05) == pytest.approx(2.5e9 + 200e6 * 0.15)
    assert found.gain(3, 0.5) == pytest.approx(120e6)
    assert found.gain(3, 1.3) == pytest.approx(200e6)
    assert found.gain(3, 0.9) == pytest.approx(160e6)


def test_gain_and_frequency_refuse_a_point_off_the_grid():
    found = oscillator({0: 2.5e9 + 150e6 * (GRID - 0.9)})
    with pytest.raises(oscchar.CharError):
        found.gain(0, 1.5)
    with pytest.raises(Exception):
        found.frequency(0, 0.3)
    with pytest.raises(KeyError):
        found.frequency(5, 0.9)


def test_curves_keep_the_bands_apart():
    found = oscillator({1: 2.6e9 + 0 * GRID, 0: 2.7e9 + 0 * GRID})
    curves = found.curves()
    assert sorted(curves) == [0, 1]
    assert curves[0][1][0] == pytest.approx(2.7e9)
    assert curves[1][1][0] == pytest.approx(2.6e9)


# HEADER
def test_header_at_rewrites_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    path = oscchar.header_at(header, tmp_path, -40)
    assert oscchar.header_temp(path) == -40
    assert oscchar.header_temp(header) == 27


def test_a_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(oscchar.CharError):
        oscchar.header_temp(header)
    with pytest.raises(oscchar.CharError):
        oscchar.header_at(header, tmp_path, 125)


def test_characterise_refuses_a_bad_grid_or_band(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(oscchar.CharError):
        oscchar.characterise(header, header, tmp_path, 1.8, vtune=(1.4, 0.4))
    with pytest.raises(oscchar.CharError):
        oscchar.characterise(header, header, tmp_path, 1.8, vtune=(0.9,))
    with pytest.raises(oscchar.CharError):
        oscchar.characterise(header, header, tmp_path, 1.8, bands=[16])


# START-UP CURRENTS
def test_tap_currents_move_the_taps_by_their_error():
    levels = flat_levels()
    runs = [(0, 1.3)]
    results = [{2: {"means": {"vlo": levels[1.3][2]["vlo"] + 5e-3, "vhi": levels[1.3][2]["vhi"] - 2e-3},
                    "next": {"kick": 0.01}}}]
    used = [("kick02", "0.01"), ("vlo02", "1e-8"), ("vhi02", "-2e-8")]
    setting(levels)._currents(used, runs, [2], results)
    # a tap that ended 5 mV high needs 5 mV / 500 kOhm less current, one 2 mV low 2 mV / 400 kOhm more
    assert results[0][2]["next"]["vlo"] == pytest.approx(1e-8 - 5e-3 / 500e3)
    assert results[0][2]["next"]["vhi"] == pytest.approx(-2e-8 + 2e-3 / 400e3)


def test_a_missing_current_printout_fails():
    levels = flat_levels()
    results = [{2: {"means": {"vlo": 0.6, "vhi": 1.1}, "next": {"kick": 0.01}}}] * 2
    with pytest.raises(oscchar.CharError):
        setting(levels)._currents([("vlo02", "1e-8"), ("vhi02", "0")], [(0, 1.3), (1, 1.3)], [2], results)


def test_the_first_run_needs_a_seed_for_every_point():
    with pytest.raises(oscchar.CharError):
        setting(flat_levels()).run("bands", [(0, 1.3)], [0, 1], {0: {0: {"kick": 0.01, "vlo": 0, "vhi": 0}}})


def test_the_deck_sets_the_bank_code_and_aims_the_taps_at_the_next_run():
    levels = flat_levels()
    levels[1.25] = [{"vlo": 0.6 * volts, "vhi": 0.6 * volts + 0.50} for volts in GRID]
    seed = {index: {"kick": 0.01, "vlo": 0.0, "vhi": 0.0} for index in (0, 10)}
    deck = setting(levels).deck("bands", [(5, 1.3), (10, 1.25)], [0, 10], {0: seed}, 2.5e-9, 3e-9)
    runs = deck.split("* RUN ")
    assert len(runs) == 3
    # band 5 sets b2 and b0, band 10 sets b3 and b1
    assert "alter vb0 dc=1.8" in runs[1] and "alter vb2 dc=1.8" in runs[1] and "alter vb1 dc=0" in runs[1]
    assert "alter vb1 dc=1.8" in runs[2] and "alter vb3 dc=1.8" in runs[2] and "alter vb0 dc=0" in runs[2]
    assert "alter vreg dc=1.25" in runs[2]
    # the first run steers vhi at 1.4 V toward its level at the second run's VREG
    assert f"({0.6 * 1.4 + 0.50:.6g} - meanvhi)" in runs[1]
    assert "meas tran" not in runs[2]
