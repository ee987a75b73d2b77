# ------------------------------------------------------------------
# test_waveform.py  wrdata reader
# ------------------------------------------------------------------
import pytest

from measure.waveform import MeasureError, read_table


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "run.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = read_table(path, required=("v(a)",))
    assert list(table["v(b)"]) == [2.0, 4.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_table(str(tmp_path / "absent.dat"))


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a)\n0 1\n1e-9 nan?\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a) v(b)\n0 1 2\n1e-9 3\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a)\n0 1\n")
    with pytest.raises(MeasureError, match="missing"):
        read_table(path, required=("v(b)",))


def test_no_header_fails(tmp_path):
    path = write(tmp_path / "run.dat", "0 1\n1 2\n")
    with pytest.raises(MeasureError, match="names"):
        read_table(path)
