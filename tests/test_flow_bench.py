import pytest

from benches import flow
from meas import sta
from tests.test_sta import CASES


def work_folder(tmp_path):
    slow = (CASES / "slow.rpt").read_text()
    power = (CASES / "power.rpt").read_text()
    (tmp_path / "sta_slow.rpt").write_text(slow)
    fast = slow.replace("corner slow sky130_fd_sc_hd__ss_100C_1v60.lib",
                        "corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib")
    (tmp_path / "sta_fast.rpt").write_text(fast.replace("0.36   slack (MET)", "0.05   slack (MET)"))
    typical = ("corner typical sky130_fd_sc_hd__tt_025C_1v80.lib\n== power\n" + power
               + "== area\nDesign area 61002 um^2 48% utilization.\n== end\n")
    (tmp_path / "sta_typical.rpt").write_text(typical)
    (tmp_path / "final.sdc").write_text((CASES / "final.sdc").read_text())
    (tmp_path / "detailed_route.log").write_text((CASES / "detailed_route.log").read_text())
    return tmp_path


def test_figures_from_reports(tmp_path):
    figures = flow.figures(work_folder(tmp_path))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.19)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.36)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.05)
    assert figures["p_settle_ns"] == pytest.approx(2.31)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 0
    assert figures["power_mw"] == pytest.approx(2.0)
    assert figures["area_um2"] == pytest.approx(61002)
    assert figures["half_cycle_setup_slack_slow_ns"] == pytest.approx(0.75)
    assert figures["half_cycle_hold_slack_fast_ns"] == pytest.approx(2.52)


@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt", "sta_typical.rpt", "final.sdc",
                                  "detailed_route.log"])
def test_missing_report_fails(tmp_path, name):
    folder = work_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(flow.BenchError, match=name):
        flow.figures(folder)


def test_swapped_corner_reports_fail(tmp_path):
    folder = work_folder(tmp_path)
    slow = (folder / "sta_slow.rpt").read_text()
    (folder / "sta_slow.rpt").write_text((folder / "sta_fast.rpt").read_text())
    (folder / "sta_fast.rpt").write_text(slow)
    with pytest.raises(sta.ReportError, match="corner"):
        flow.figures(folder)


def test_half_cycle_section_missing_fails(tmp_path):
    folder = work_folder(tmp_path)
    text = (folder / "sta_fast.rpt").read_text().replace("== half_cycle_hold\n", "")
    (folder / "sta_fast.rpt").write_text(text)
    with pytest.raises((flow.BenchError, sta.ReportError)):
        flow.figures(folder)


def test_check_setup_warning_fails(tmp_path):
    folder = work_folder(tmp_path)
    text = (folder / "sta_fast.rpt").read_text().replace(
        "== checks\n", "== checks\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    (folder / "sta_fast.rpt").write_text(text)
    with pytest.raises(flow.BenchError, match="check_setup at fast"):
        flow.figures(folder)
