import pytest

from meas.wave import WaveError, column, emit, read


def test_reads_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 0.9\n 2e-9 1.8 0\n")
    columns = read(path)
    assert column(columns, "V(A)")[2] == 1.8
    assert column(columns, "v(b)")[0] == 1.8


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "absent.txt")


def test_garbled_sample_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(WaveError):
        read(path)


def test_ragged_row_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(WaveError):
        read(path)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(WaveError):
        read(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(WaveError):
        column(read(path), "v(z)")


def test_emit_refuses_nan(capsys):
    emit("x_ns", 1.25)
    assert capsys.readouterr().out == "x_ns = 1.25\n"
    with pytest.raises(WaveError):
        emit("y_ns", float("nan"))
