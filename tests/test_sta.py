import pathlib

import pytest

from meas import sta

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sta"
PORTS = ("p[0]", "p[1]", "p[2]", "p[3]", "pext")


def slow_report():
    return (CASES / "slow.rpt").read_text()


# KNOWN ANSWERS
def test_corner_report_worst_setup_and_hold():
    figures = sta.corner_report(slow_report(), "slow")
    assert figures["setup"] == pytest.approx(0.19)
    assert figures["hold"] == pytest.approx(0.36)


def test_latest_code_arrival_and_negative_slack_kept():
    _, sections = sta.sections(slow_report())
    assert sta.latest_arrival(sections["divider_code"], PORTS) == pytest.approx(2.31)
    assert sta.worst_slack(sections["divider_code"]) == pytest.approx(-0.31)


def test_route_violations_last_iteration():
    assert sta.route_violations((CASES / "detailed_route.log").read_text()) == 0


def test_route_violations_left_over():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
    assert sta.route_violations(log + "[INFO DRT-0198] Complete detail routing.\n") == 7


def test_derate_from_written_sdc():
    assert sta.derate_pct((CASES / "final.sdc").read_text()) == pytest.approx(5.0)


def test_derate_smaller_side_wins():
    sdc = ("set_timing_derate -early -cell_delay 0.98\nset_timing_derate -late -cell_delay 1.05\n"
           "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late -net_delay 1.05\n")
    assert sta.derate_pct(sdc) == pytest.approx(2.0)


def test_power_in_milliwatts():
    assert sta.total_power_mw((CASES / "power.rpt").read_text()) == pytest.approx(2.0)


def test_design_area():
    text = "Design area 23456.7 u^2 41% utilization.\n"
    assert sta.design_area(text) == (pytest.approx(23456.7), pytest.approx(41.0))


# WORST OF UNEQUAL VALUES, BOTH ORDERS
def two_paths(first, second):
    def path(slack, arrival):
        mark = "MET" if slack >= 0 else "VIOLATED"
        return (f"Startpoint: a\nEndpoint: {'b' if arrival < 5 else 'c'}\n"
                f"  {arrival:.2f}   data arrival time\n  {slack:.2f}   slack ({mark})\n\n")
    return path(*first) + path(*second)


@pytest.mark.parametrize("order", [((0.5, 3.0), (-0.2, 6.0)), ((-0.2, 6.0), (0.5, 3.0))])
def test_worst_slack_and_latest_arrival_either_order(order):
    text = two_paths(*order)
    assert sta.worst_slack(text) == pytest.approx(-0.2)
    assert sta.latest_arrival(text, ("b", "c")) == pytest.approx(6.0)


@pytest.mark.parametrize("order", [(0.97, 0.94), (0.94, 0.97)])
def test_derate_either_order(order):
    sdc = "".join(f"set_timing_derate -early -cell_delay {value}\n" for value in order)
    sdc += "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late 1.05\n"
    # the later command of the same kind replaces the earlier one, as in OpenSTA
    assert sta.derate_pct(sdc) == pytest.approx(min(5.0, 100 * (1 - order[1])))


# MISSING OR GARBLED INPUT
def test_cut_report_fails():
    text = slow_report().replace("== end\n", "")
    with pytest.raises(sta.ReportError, match="end marker"):
        sta.corner_report(text, "slow")


def test_wrong_corner_fails():
    with pytest.raises(sta.ReportError, match="not fast"):
        sta.corner_report(slow_report(), "fast")


def test_empty_report_fails():
    with pytest.raises(sta.ReportError):
        sta.corner_report("", "slow")


def test_section_without_paths_fails():
    text = slow_report().replace("== hold\n", "== hold\nNo paths found.\n== hold_unused\n")
    with pytest.raises(sta.ReportError, match="hold lists no timing path"):
        sta.corner_report(text, "slow")


def test_garbled_slack_fails():
    text = slow_report().replace("0.19   slack (MET)", "0.19   slack (MEET)")
    with pytest.raises(sta.ReportError):
        sta.corner_report(text, "slow")


def test_slack_sign_against_its_mark_fails():
    text = slow_report().replace("0.19   slack (MET)", "-0.19   slack (MET)")
    with pytest.raises(sta.ReportError, match="marked"):
        sta.corner_report(text, "slow")


def test_missing_code_port_fails():
    _, sections = sta.sections(slow_report())
    with pytest.raises(sta.ReportError, match="pext"):
        sta.latest_arrival(sections["divider_code"].split("Startpoint: modulator.pext")[0], PORTS)


def test_route_log_without_count_fails():
    with pytest.raises(sta.ReportError):
        sta.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_log_cut_short_fails():
    with pytest.raises(sta.ReportError, match="end of routing"):
        sta.route_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_sdc_without_late_derate_fails():
    with pytest.raises(sta.ReportError, match="late"):
        sta.derate_pct("set_timing_derate -early 0.95\n")


def test_derate_on_objects_fails():
    with pytest.raises(sta.ReportError):
        sta.derate_pct("set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05\n")


def test_power_without_total_fails():
    with pytest.raises(sta.ReportError):
        sta.total_power_mw((CASES / "power.rpt").read_text().replace("Total  ", "Sum  "))
