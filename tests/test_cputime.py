import pytest

from tools import cputime


def test_reads_user_system_and_wall(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("3000.50 120.25 1800.00\n")
    assert cputime.read(path) == (3000.5, 120.25, 1800.0)
    assert cputime.core_minutes(3000.5, 120.25) == pytest.approx(52.0125)


def test_user_and_system_are_not_swapped_into_wall(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("600 60 6000\n")
    text = cputime.describe(path, "signoff run x")
    assert "11.0 core-minutes" in text and "100.0 minutes of wall time" in text


def test_exit_status_line_before_figures_is_skipped(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("Command exited with non-zero status 1\n120 0 30\n")
    assert cputime.read(path) == (120.0, 0.0, 30.0)


@pytest.mark.parametrize("text", ["", "Command exited with non-zero status 1\n", "12 34\n", "a b c\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(cputime.TimeError):
        cputime.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cputime.TimeError):
        cputime.read(tmp_path / "none.txt")
