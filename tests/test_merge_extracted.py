import pathlib
import subprocess
import sys

import pytest

from tools import merge_extracted as mx

CASES = pathlib.Path(__file__).parent / "cases"
RAW = (CASES / "extract_pair.magic.spice").read_text()
SCHEMATIC = (CASES / "extract_pair.schematic.spice").read_text()


def lines_of(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def params(words):
    return dict(w.split("=") for w in words if "=" in w)


@pytest.fixture(scope="module")
def merged():
    return mx.convert(RAW, SCHEMATIC)


def test_ports_in_schematic_order(merged):
    text, _ = merged
    assert ".subckt pair in out VDD VSS" in text.splitlines()


def test_fingers_merge_with_m_and_mean_junctions(merged):
    text, stats = merged
    nmos = [w for w in lines_of(text, "XM") if w[5] == "sky130_fd_pr__nfet_01v8" and params(w)["l"] == "0.15"]
    assert len(nmos) == 1
    p = params(nmos[0])
    # the kit's mismatch falls with the square root of mult, so both carry the finger count
    assert p["m"] == "2" and p["mult"] == "2" and p["w"] == "2"
    # the second finger is drawn with drain and source swapped: its areas follow its own terminals
    drain, source = nmos[0][1], nmos[0][3]
    assert drain == "out" and source == "a_10_20_"
    assert float(p["ad"]) == pytest.approx(0.58) and float(p["as"]) == pytest.approx(0.29)
    assert float(p["pd"]) == pytest.approx(4.58) and float(p["ps"]) == pytest.approx(2.29)
    assert stats["transistors_in"] == 6 and stats["transistors_out"] == 4


def test_unequal_widths_stay_apart(merged):
    text, _ = merged
    pmos = [params(w) for w in lines_of(text, "XM") if w[5] == "sky130_fd_pr__pfet_01v8"]
    assert sorted((p["w"], p["m"], p["mult"]) for p in pmos) == [("3", "1", "1"), ("4", "1", "1")]


def test_shorted_dummy_dropped_and_tied_device_kept(merged):
    text, stats = merged
    assert stats["dummies"] == 1
    long = [w for w in lines_of(text, "XM") if params(w)["l"] == "4"]
    assert len(long) == 1 and long[0][1] == "a_10_20_"


def test_capacitance_summed_and_kept(merged):
    text, stats = merged
    caps = {tuple(sorted(w[1:3])): w[3] for w in lines_of(text, "CW")}
    assert caps == {("in", "out"): "0.75f", ("VSS", "out"): "2f"}
    assert stats["capacitance_ff"] == pytest.approx(2.75)


def test_other_devices_written_as_drawn(merged):
    text, _ = merged
    mim = lines_of(text, "XD")
    assert mim == [["XD0", "out", "VSS", "sky130_fd_pr__cap_mim_m3_1", "l=10", "w=10"]]


def test_missing_port_fails():
    schematic = SCHEMATIC.replace("in out VDD VSS", "in out VDD VSS en")
    with pytest.raises(mx.ExtractError, match="ports"):
        mx.convert(RAW, schematic)


def test_garbled_lines_fail():
    with pytest.raises(mx.ExtractError):
        mx.convert(RAW.replace("C0 in out 0.5f", "C0 in out half"), SCHEMATIC)
    with pytest.raises(mx.ExtractError):
        mx.convert(RAW.replace("w=4 l=0.15", "l=0.15"), SCHEMATIC)
    with pytest.raises(mx.ExtractError):
        mx.convert(RAW.replace(".ends", ""), SCHEMATIC)
    with pytest.raises(mx.ExtractError):
        mx.convert("* empty\n", SCHEMATIC)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "tools/merge_extracted.py", str(tmp_path / "none.spice"),
                             str(CASES / "extract_pair.schematic.spice"), str(tmp_path / "out.spice")],
                            cwd=pathlib.Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
