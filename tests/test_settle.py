import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import settle  # noqa: E402

UNTRIMMED = ".subckt cp VDD VSS up upb dn dnb ib preset vmid out\n.ends\n"
TRIMMED = ".subckt cp VDD VSS up upb dn dnb ib\n+ preset trim1 trim0 vmid out\n.ends\n"


def test_pump_line_follows_the_untrimmed_ports():
    line, trimmed = settle.pump_line(UNTRIMMED)
    assert line == "xcp vdd 0 up upb dn dnb ib_cp preset vmid cpout cp"
    assert trimmed is False


def test_pump_line_follows_the_trim_ports_across_a_continuation():
    line, trimmed = settle.pump_line(TRIMMED)
    assert line == "xcp vdd 0 up upb dn dnb ib_cp preset trim1 trim0 vmid cpout cp"
    assert trimmed is True


def test_pump_line_keeps_the_subcircuit_order():
    line, _ = settle.pump_line(".subckt cp VDD VSS dn dnb up upb ib preset vmid out\n")
    assert line == "xcp vdd 0 dn dnb up upb ib_cp preset vmid cpout cp"


def test_pump_line_refuses_an_unknown_port_or_a_missing_pump():
    with pytest.raises(settle.SettleError):
        settle.pump_line(".subckt cp VDD VSS up upb dn dnb ib preset vmid out extra\n")
    with pytest.raises(settle.SettleError):
        settle.pump_line(".subckt pfd VDD VSS ref div hold ib up upb dn dnb upc dnc\n")
