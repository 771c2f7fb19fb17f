import json
import pathlib

import pytest

from tools import datasheet
from tools.results_table import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE = [CASES / "datasheet_sikspreadclock" / "report.json", CASES / "datasheet_pfdcp" / "report.json"]
CONFIGS = ["--config-dir", str(ROOT / "signoff")]


def sheet(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"head\n{datasheet.BEGIN}\nstale\n{datasheet.END}\ntail\n")
    return path


def table_line(text, parameter):
    lines = [line for line in text.splitlines() if line.startswith(f"| {parameter} |")]
    assert len(lines) == 1, parameter
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def write_run(folder, name, items, values, limits, own="", figures=None):
    """A report, its values.csv and the two configuration files of one run."""
    run = folder / name
    (run / "spec").mkdir(parents=True)
    report = {"name": name, "verdict": "OPEN", "checks": {"spec": {"items": items, "notes": []}}}
    if figures:
        report["figures"] = figures
    (run / "report.json").write_text(json.dumps(report))
    rows = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in values]
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    configs = folder / "signoff"
    configs.mkdir(exist_ok=True)
    (configs / f"{name}.limits.toml").write_text(limits)
    (configs / f"{name}.toml").write_text(own)
    return run / "report.json", configs


# THE SAMPLE RUN (cut down from the clean-clone run of c77d7c7)
def test_sample_run_gives_known_cells(tmp_path):
    path = sheet(tmp_path)
    datasheet.main([str(report) for report in SAMPLE] + ["--run", "the sample", "--sheet", str(path)] + CONFIGS)
    text = path.read_text()
    assert text.startswith("head\n") and text.endswith("\ntail\n") and "stale" not in text
    assert "Figures of the sample. Verdicts: sikspreadclock **FAIL**, pfdcp **PASS**." in text

    assert table_line(text, "lowest frequency of all bands")[2:9] == [
        "2.173 (slow, 125 C)", "2.299 (tt, -40 C), 2.284 (tt, 125 C)", "2.419 (fast, -40 C)", "GHz",
        "at most 2.46", "pass", "schematic"]
    assert table_line(text, "relock after a 200 ns reference dropout")[2:5] == ["0.58 (fast)", "0.78", "0.79 (slow)"]
    assert table_line(text, "reference spur")[2:5] == ["-100 (slow)", "-91.89", "-86.92 (fast)"]
    assert table_line(text, "reference spur with mismatch")[2:5] == ["-91.98 (tt, sample 5)", "", "-80.67 (tt, sample 6)"]
    assert table_line(text, "analog power, whole loop")[2:5] == ["", "10.58", ""]
    assert table_line(text, "model against the transistor loop")[7] == "fail"


def test_sample_run_names_each_source(tmp_path):
    path = sheet(tmp_path)
    datasheet.main([str(report) for report in SAMPLE] + ["--run", "x", "--sheet", str(path)] + CONFIGS)
    text = path.read_text()
    assert table_line(text, "pump up/down mismatch, nominal devices")[8] == "extracted layout"
    assert table_line(text, "reference spur")[8] == "schematic, cp and pfd extracted"
    assert table_line(text, "lock time from reset release")[8] == "model fitted at the corner, cp and pfd extracted"
    assert table_line(text, "highest frequency of all bands")[8] == "schematic"
    assert table_line(text, "lock window, wide side")[8:] == ["schematic, pfd extracted"]
    assert table_line(text, "pfd")[1:4] == ["14967", "866", "extracted layout"]


def test_sample_run_writes_missing_figures_as_not_in_the_run(tmp_path):
    path = sheet(tmp_path)
    datasheet.main([str(report) for report in SAMPLE] + ["--run", "x", "--sheet", str(path)] + CONFIGS)
    text = path.read_text()
    assert table_line(text, "integrated jitter (estimate)")[2:5] == ["", "not in this run", ""]
    assert table_line(text, "fractional spur (stretch)")[2:5] == ["not in this run"] * 3
    assert table_line(text, "setup slack, slow library corner")[3] == "not in this run"
    assert table_line(text, "logic power")[3] == "not in this run"
    assert table_line(text, "total power, analog and logic")[3] == "not in this run"


# MINIMUM, TYPICAL, MAXIMUM
@pytest.mark.parametrize("points, cells", [
    ([("tt", 2.0), ("slow", 1.0), ("fast", 3.0)], ("1 (slow)", "2", "3 (fast)")),
    ([("tt", 2.0), ("slow", 3.0), ("fast", 1.0)], ("1 (fast)", "2", "3 (slow)")),
    ([("tt", 1.0), ("slow", 2.0), ("fast", 2.0)], ("1 (tt)", "1", "2 (slow)")),
])
def test_corners_land_in_their_columns(points, cells):
    assert datasheet.summary(points, datasheet.CORNERS) == cells


@pytest.mark.parametrize("first, second", [(-0.5, 0.25), (0.25, -0.5)])
def test_samples_give_the_extremes_in_either_order(first, second):
    points = [("tt sample 1", first), ("tt sample 2", second)]
    low, typ, high = datasheet.summary(points, ["tt"])
    assert low == f"{min(first, second):g} (tt, sample {1 if first < second else 2})"
    assert high == f"{max(first, second):g} (tt, sample {2 if first < second else 1})"
    assert typ == ""


def test_temperatures_of_a_corner_keep_their_places():
    points = [("tt temp=-40", 2.5), ("tt temp=125", 2.4), ("slow temp=125", 2.2), ("fast temp=-40", 2.6)]
    assert datasheet.summary(points, datasheet.CORNERS) == (
        "2.2 (slow, 125 C)", "2.5 (tt, -40 C), 2.4 (tt, 125 C)", "2.6 (fast, -40 C)")


# SOURCES, MISSING FIGURES, POWER
LIMITS = ('[[spec]]\nname = "spur"\nfigure = "pfdcp.ref_spur_dbc"\nmax = -45\nunit = "dBc"\n'
          '[[spec]]\nname = "range"\nfigure = "vco.fmin_ghz"\nmax = 2.46\n'
          '[[spec]]\nname = "bw"\nfigure = "model.bw_min_mhz"\nmin = 0.6\n'
          '[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 30\ncorners = ["tt"]\n')
OWN = ('[[cell]]\nname = "pfd"\nlayout = "build/layout/pfd.gds"\n'
       '[[cell]]\nname = "vco"\nschematic = "build/xschem/vco.spice"\n'
       '[[bench]]\nname = "pfdcp"\ncell = ["pfd", "vco"]\n'
       '[[bench]]\nname = "vco"\ncell = ["vco"]\n'
       '[[bench]]\nname = "model"\ncell = ["pfd", "vco"]\n'
       '[[spec]]\nname = "leak"\nfigure = "pfdcp.leak_na"\nmin = -10\nmax = 10\n')
ITEMS = [{"name": name, "status": "pass", "text": "x"} for name in ("spur", "range", "bw", "power", "leak")]


def small_run(tmp_path, values, figures=None, items=ITEMS):
    report, configs = write_run(tmp_path, "small", items, values, LIMITS, OWN, figures)
    return datasheet.Run(report, configs)


def test_a_bench_holding_a_drawn_cell_names_it(tmp_path):
    run = small_run(tmp_path, [("spur", "tt", -60), ("range", "tt", 2.4), ("bw", "tt", 1.0)])
    assert datasheet.row_line(run, "spur", "s", "").endswith("| schematic, pfd extracted |")
    assert datasheet.row_line(run, "range", "r", "").endswith("| schematic |")
    assert datasheet.row_line(run, "bw", "b", "").endswith("| model fitted at the corner, pfd extracted |")


def test_limits_say_whether_they_are_the_specifications(tmp_path):
    run = small_run(tmp_path, [("leak", "tt", 0.5)])
    assert "| at most -45 |" in datasheet.row_line(run, "spur", "s", "")
    assert "| -10 to 10 (budget) |" in datasheet.row_line(run, "leak", "l", "")


def test_a_figure_the_run_did_not_print_is_never_zero(tmp_path):
    run = small_run(tmp_path, [("range", "tt", 2.4)])
    cells = datasheet.row_line(run, "spur", "s", "").split(" | ")
    assert cells[2:5] == ["not in this run"] * 3
    assert " 0 " not in datasheet.row_line(run, "spur", "s", "")


def test_a_corner_without_a_value_is_named(tmp_path):
    run = small_run(tmp_path, [("spur", "tt", -60), ("spur", "fast", -55)])
    assert "| pass, no value at slow |" in datasheet.row_line(run, "spur", "s", "")


# A ROW WHOSE RUN FAILED AT ONE CORNER
# signoff's text of such a row; the bench's own message may name another corner in other words
SILENT_SLOW = ("1 of 3 runs gave no value: at slow, the command of bench b exited with 1: b bench: the fast "
               "and tt references never came; see build/signoff/small/spec/b/slow/command.log")


def error_run(tmp_path, logs, name="spur", text=SILENT_SLOW):
    """A run in which signoff gives the row as error and keeps no value of it; logs maps each corner
    to what its command bench printed."""
    items = [dict(item, status="error", text=text) if item["name"] == name else item for item in ITEMS]
    report, configs = write_run(tmp_path, "small", items, [], LIMITS, OWN)
    run = datasheet.Run(report, configs)
    bench = {"spur": "pfdcp", "bw": "model", "range": "vco"}[name]
    for corner, log in logs.items():
        folder = run.folder / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return run


def cells_of(text):
    return [cell.strip() for cell in text.strip().strip("|").split("|")]


@pytest.mark.parametrize("tt, fast, low, high", [
    (-40.0, -50.0, "-50 (fast)", "-40 (tt)"),
    (-50.0, -40.0, "-50 (tt)", "-40 (fast)"),
])
def test_an_error_row_gives_what_the_other_corners_printed_and_fails(tmp_path, tt, fast, low, high):
    run = error_run(tmp_path, {"tt": f"note: x\nref_spur_dbc = {tt}\n", "fast": f"ref_spur_dbc = {fast}\n",
                               "slow": "pfdcp bench: the run stopped\n"})
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == [low, f"{tt:g}", high]
    assert cells[7] == "fail, no value at slow"


def test_an_error_row_keeps_the_values_signoff_kept(tmp_path):
    items = [dict(item, status="error", text=SILENT_SLOW) if item["name"] == "spur" else item for item in ITEMS]
    report, configs = write_run(tmp_path, "small", items, [("spur", "tt", -50)], LIMITS, OWN)
    run = datasheet.Run(report, configs)
    for corner, value in (("tt", -40), ("fast", -60)):
        folder = run.folder / "spec" / "pfdcp" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"ref_spur_dbc = {value}\n")
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == ["-60 (fast)", "-50", "-50 (tt)"]
    assert cells[7] == "error, no value at slow"


def test_an_error_row_within_its_limit_stays_an_error(tmp_path):
    run = error_run(tmp_path, {"tt": "ref_spur_dbc = -50\n", "fast": "ref_spur_dbc = -60\n"})
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == ["-60 (fast)", "-50", "-50 (tt)"]
    assert cells[7] == "error, no value at slow"


@pytest.mark.parametrize("value, status", [(0.5, "fail, no value at fast"), (0.7, "error, no value at fast")])
def test_an_error_row_with_a_lower_limit(tmp_path, value, status):
    run = error_run(tmp_path, {"tt": "bw_min_mhz = 0.9\n", "slow": f"bw_min_mhz = {value}\n"}, name="bw",
                    text="1 of 3 runs gave no value: at fast, the command of bench model exited with 1")
    assert cells_of(datasheet.row_line(run, "bw", "b", ""))[7] == status


def test_an_error_row_that_printed_nothing_stays_an_error(tmp_path):
    run = error_run(tmp_path, {"tt": "ref_spur_dbc_other = -80\n", "slow": "pfdcp bench: stopped\n"})
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == ["not in this run"] * 3
    assert cells[7] == "error"


def test_a_corner_signoff_names_without_a_value_is_never_read(tmp_path):
    # the slow run printed a figure inside the limit and then failed; signoff names it as giving none
    run = error_run(tmp_path, {"tt": "ref_spur_dbc = -50\n", "fast": "ref_spur_dbc = -60\n",
                               "slow": "ref_spur_dbc = -70\nb bench: stopped\n"})
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == ["-60 (fast)", "-50", "-50 (tt)"]
    assert cells[7] == "error, no value at slow"


def test_an_error_of_another_kind_reads_no_log(tmp_path):
    run = error_run(tmp_path, {"tt": "ref_spur_dbc = -40\n", "fast": "ref_spur_dbc = -50\n"},
                    text="figure ref_spur_dbc seems to lack its unit's prefix")
    cells = cells_of(datasheet.row_line(run, "spur", "s", ""))
    assert cells[2:5] == ["not in this run"] * 3
    assert cells[7] == "error"


@pytest.mark.parametrize("text", ["2 of 3 runs gave no value: at slow, stopped",
                                  "1 of 3 runs gave no value: the command exited with 1"])
def test_a_count_that_disagrees_with_the_corners_named_fails(tmp_path, text):
    run = error_run(tmp_path, {"tt": "ref_spur_dbc = -40\n"}, text=text)
    with pytest.raises(ReportError):
        datasheet.row_line(run, "spur", "s", "")


def test_logs_of_a_row_signoff_judged_are_not_read(tmp_path):
    run = small_run(tmp_path, [("spur", "tt", -60), ("spur", "fast", -55)])
    folder = run.folder / "spec" / "pfdcp" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ref_spur_dbc = -10\n")
    assert "| pass, no value at slow |" in datasheet.row_line(run, "spur", "s", "")


@pytest.mark.parametrize("log", ["ref_spur_dbc = loud\n", "ref_spur_dbc = nan\n"])
def test_a_garbled_printed_figure_of_an_error_row_fails(tmp_path, log):
    run = error_run(tmp_path, {"tt": log})
    with pytest.raises(ReportError):
        datasheet.row_line(run, "spur", "s", "")


def test_logic_power_adds_to_the_loop_power(tmp_path):
    run = small_run(tmp_path, [("power", "tt", 10.5)], figures={"flow.logic_power_mw": 0.75})
    logic, total = datasheet.power_lines(run)
    assert "| 0.75 |" in logic
    assert "| 11.25 |" in total
    assert "10.5 analog and 0.75 logic" in total
    assert "not in this run" not in total


def test_logic_power_row_gives_its_limit_and_status(tmp_path):
    limits = LIMITS + '[[spec]]\nname = "logic_power"\nfigure = "flow.logic_power_mw"\nmax = 3\ncorners = ["tt"]\n'
    items = ITEMS + [{"name": "logic_power", "status": "pass", "text": "x"}]
    report, configs = write_run(tmp_path, "small", items, [("power", "tt", 10.5), ("logic_power", "tt", 1.25)],
                                limits, OWN, {"flow.logic_power_mw": 1.25})
    logic, total = datasheet.power_lines(datasheet.Run(report, configs))
    assert [cell.strip() for cell in logic.strip("|").split("|")][3:8] == ["1.25", "", "mW", "at most 3", "pass"]
    assert "| 11.75 |" in total


@pytest.mark.parametrize("log", ["setup_slack_slow_ns = 1.5\nlogic_power_mw = 0.75\n",
                                 "logic_power_mw=2\nlogic_power_mw = 0.75\n"])
def test_logic_power_printed_by_the_flow_bench_is_read_from_its_run(tmp_path, log):
    run = small_run(tmp_path, [("power", "tt", 10.5)])
    folder = run.folder / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    logic, total = datasheet.power_lines(run)
    assert "| 0.75 |" in logic and "| 11.25 |" in total


@pytest.mark.parametrize("log", ["logic_power_mw = lots\n", "logic_power_mw = inf\n"])
def test_garbled_logic_power_fails(tmp_path, log):
    run = small_run(tmp_path, [("power", "tt", 10.5)])
    folder = run.folder / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    with pytest.raises(ReportError):
        datasheet.power_lines(run)


def test_default_activity_power_is_never_the_logic_power(tmp_path):
    run = small_run(tmp_path, [("power", "tt", 10.5)], figures={"flow.power_mw": 34.5})
    folder = run.folder / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("setup_slack_slow_ns = 1.5\npower_mw = 34.5\n")
    logic, total = datasheet.power_lines(run)
    assert "not in this run" in logic and "not in this run" in total


def test_total_power_without_the_flow_is_not_in_the_run(tmp_path):
    run = small_run(tmp_path, [("power", "tt", 10.5)])
    logic, total = datasheet.power_lines(run)
    assert "not in this run" in logic and "not in this run" in total
    assert "10.5" not in total


# BROKEN INPUTS
def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        datasheet.main([str(tmp_path / "none.json"), "--run", "x", "--sheet", str(sheet(tmp_path))])


def test_garbled_report_fails(tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text("{not json")
    with pytest.raises(ReportError):
        datasheet.main([str(garbled), "--run", "x", "--sheet", str(sheet(tmp_path))])


@pytest.mark.parametrize("report", [{"name": "small"}, {"name": "small", "verdict": "PASS", "checks": {"spec": {"items": []}}}, []])
def test_report_without_rows_fails(tmp_path, report):
    path, configs = write_run(tmp_path, "small", ITEMS, [], LIMITS, OWN)
    path.write_text(json.dumps(report))
    with pytest.raises(ReportError):
        datasheet.Run(path, configs)


@pytest.mark.parametrize("text", ["row,where,value\nspur,tt,minus sixty\n", "row,value\nspur,-60\n",
                                  "row,where,value\nspur,tt,nan\n", "row,where,value\nspur,,-60\n"])
def test_garbled_values_fail(tmp_path, text):
    path, configs = write_run(tmp_path, "small", ITEMS, [], LIMITS, OWN)
    (path.parent / "spec" / "values.csv").write_text(text)
    with pytest.raises(ReportError):
        datasheet.Run(path, configs)


def test_missing_values_fail(tmp_path):
    path, configs = write_run(tmp_path, "small", ITEMS, [], LIMITS, OWN)
    (path.parent / "spec" / "values.csv").unlink()
    with pytest.raises(ReportError):
        datasheet.Run(path, configs)


def test_missing_configuration_fails(tmp_path):
    path, configs = write_run(tmp_path, "small", ITEMS, [], LIMITS, OWN)
    (configs / "small.limits.toml").unlink()
    with pytest.raises(ReportError):
        datasheet.Run(path, configs)


def test_missing_report_of_a_configuration_fails(tmp_path):
    with pytest.raises(ReportError):
        datasheet.main([str(SAMPLE[0]), "--run", "x", "--sheet", str(sheet(tmp_path))] + CONFIGS)


def test_sheet_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("no markers\n")
    with pytest.raises(ReportError):
        datasheet.main([str(report) for report in SAMPLE] + ["--run", "x", "--sheet", str(path)] + CONFIGS)
