import json

import pytest

from tools import results_table


def report(items, verdict="OPEN"):
    return {"verdict": verdict, "checks": {"spec": {"items": items}}}


ITEMS = [
    {"name": "power", "status": "pass", "text": "11.9 mW (at most 30) at tt"},
    {"name": "hold10", "status": "fail", "text": "1.5 ns (at most 1.2)\n at slow"},
]


def test_rows_keep_order_status_and_words():
    verdict, found = results_table.rows(report(ITEMS))
    assert verdict == "OPEN"
    assert found == [("power", "pass", "11.9 mW (at most 30) at tt"), ("hold10", "fail", "1.5 ns (at most 1.2) at slow")]


def test_table_replaces_only_the_marked_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results_table.BEGIN}\nstale line\n{results_table.END}\nafter\n")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(ITEMS)))
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "power"\nfigure = "loop.power_mw"\n'
                      '[[spec]]\nname = "hold10"\nfigure = "model.residual_ns"\n')
    cpu = tmp_path / "cpu.txt"
    cpu.write_text("5400 600 1800\n")
    results_table.main([str(path), "--readme", str(readme), "--run", "make ci", "--config", str(config),
                        "--cpu", str(cpu)])
    text = readme.read_text()
    assert "100.0 core-minutes" in text and "30.0 minutes of wall time" in text
    assert text.startswith("intro\n") and text.endswith("\nafter\n")
    assert "stale line" not in text
    assert "| power | pass | schematic | 11.9 mW (at most 30) at tt |" in text
    assert "| hold10 | fail | model fitted at the corner |" in text


def test_row_missing_from_the_configuration_fails(tmp_path):
    with pytest.raises(results_table.ReportError):
        results_table.table("OPEN", [("power", "pass", "1 mW")], "make ci", {})


@pytest.mark.parametrize("bad", [{}, {"verdict": "OPEN"}, report([]), report([{"name": "power"}])])
def test_incomplete_report_fails(bad):
    with pytest.raises(results_table.ReportError):
        results_table.rows(bad)


def test_missing_or_garbled_report_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results_table.BEGIN}\n{results_table.END}\n")
    with pytest.raises(results_table.ReportError):
        results_table.main([str(tmp_path / "none.json"), "--readme", str(readme), "--run", "x"])
    garbled = tmp_path / "report.json"
    garbled.write_text("{not json")
    with pytest.raises(results_table.ReportError):
        results_table.main([str(garbled), "--readme", str(readme), "--run", "x"])


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(ITEMS)))
    with pytest.raises(results_table.ReportError):
        results_table.main([str(path), "--readme", str(readme), "--run", "x"])


def test_stretch_notes_become_rows():
    data = report(ITEMS)
    data["checks"]["spec"]["notes"] = ["note: power: at tt", "stretch row cp_mismatch, met on the schematic: 1.7 % (at most 2)"]
    _, found = results_table.rows(data)
    assert found[-1] == ("cp_mismatch", "stretch", "met on the schematic: 1.7 % (at most 2)")
    assert len(found) == 3
