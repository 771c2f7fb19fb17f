import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

# a 10 x 4 um met1 box with a poly strip 0.5 um past it on both sides, so the cell is 10 x 5 um
DEMO = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("demo")
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 4000))
cell.shapes(layout.layer(66, 20)).insert(db.Box(1000, -500, 1500, 4500))
layout.write(sys.argv[1])
"""


def plot(gds, out):
    return subprocess.run([PYTHON, str(ROOT / "tools/plot_layout.py"), str(gds), "--out", str(out),
                           "--run", "pytest"], capture_output=True, text=True, timeout=120)


def test_size_in_title_is_the_cell_box(tmp_path):
    gds = tmp_path / "demo.gds"
    subprocess.run([PYTHON, "-c", DEMO, str(gds)], check=True, timeout=60)
    result = plot(gds, tmp_path / "demo.png")
    assert result.returncode == 0, result.stderr
    assert "demo  10.00 x 5.00 um" in result.stdout
    assert (tmp_path / "demo.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_fails(tmp_path):
    result = plot(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "none.png").exists()


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_file_fails(tmp_path, content):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    result = plot(gds, tmp_path / "bad.png")
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr or "unreadable GDS" in result.stderr
    assert not (tmp_path / "bad.png").exists()
