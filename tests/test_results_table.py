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


def test_sources_name_the_extracted_cells(tmp_path):
    config = tmp_path / "models.toml"
    config.write_text('[[cell]]\nname = "pfd"\nlayout = "build/layout/pfd.gds"\n'
                      '[[cell]]\nname = "vco"\nschematic = "vco.spice"\n'
                      '[[bench]]\nname = "pfdcp"\ncell = ["pfd", "vco"]\n'
                      '[[bench]]\nname = "vco"\ncell = ["vco"]\n'
                      '[[bench]]\nname = "model"\ncell = ["pfd", "vco"]\n'
                      '[[spec]]\nname = "ref_spur"\nfigure = "pfdcp.ref_spur_dbc"\n'
                      '[[spec]]\nname = "range_low"\nfigure = "vco.f_low_ghz"\n'
                      '[[spec]]\nname = "bw_min"\nfigure = "model.bw_min_mhz"\n')
    sources = results_table.row_sources(config)
    assert sources == {"ref_spur": "schematic, pfd extracted", "range_low": "schematic",
                       "bw_min": "model fitted at the corner, pfd extracted"}


def test_library_layout_makes_every_held_cell_extracted(tmp_path):
    config = tmp_path / "analog.toml"
    config.write_text('[library]\ncells = ["pfd", "cp"]\nlayout = "build/layout/{cell}.gds"\n'
                      '[[bench]]\nname = "cpmatch"\ncell = ["pfd", "cp"]\n'
                      '[[spec]]\nname = "pump_match"\nfigure = "cpmatch.mismatch_pct"\n')
    assert results_table.row_sources(config) == {"pump_match": "extracted layout"}


def test_a_second_block_is_replaced_by_its_own_key(tmp_path):
    readme = tmp_path / "README.md"
    first, first_end = results_table.markers()
    second, second_end = results_table.markers("pfdcp")
    readme.write_text(f"{first}\nkeep\n{first_end}\n{second}\nstale\n{second_end}\n")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report([{"name": "pump_match", "status": "pass", "text": "1.2 % (at most 2) at tt"}])))
    config = tmp_path / "analog.toml"
    config.write_text('[[spec]]\nname = "pump_match"\nfigure = "cpmatch.mismatch_pct"\n')
    results_table.main([str(path), "--readme", str(readme), "--run", "x", "--config", str(config), "--key", "pfdcp"])
    text = readme.read_text()
    assert "keep" in text and "stale" not in text
    assert "| pump_match | pass | schematic | 1.2 % (at most 2) at tt |" in text


def test_the_corners_item_is_not_taken_for_a_row():
    block = results_table.table("PASS", [("pump_match", "pass", "1.06 % (at most 2) at slow"),
                                         ("corners", "pass", "tt, slow, fast")], "x", {"pump_match": "extracted layout"})
    assert "| corners | pass | configuration | tt, slow, fast |" in block
    with pytest.raises(results_table.ReportError):
        results_table.table("PASS", [("corner", "pass", "tt")], "x", {})
