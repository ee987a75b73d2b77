# ------------------------------------------------------------------
# test_bench.py  bench figures from waveform files
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure import bench
from measure.waveform import MeasureError

PINS = ("v(sign)", "v(half)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def code_table(path, levels):
    t = np.linspace(0, 10e-9, 11)
    columns = {"time": t, "v(vdd)": 1.2 + 0 * t}
    columns.update({pin: level + 0 * t for pin, level in zip(PINS, levels)})
    write_table(path, columns)


def test_positive_code(tmp_path):
    code_table(tmp_path / "cal.dat", [1.2, 1.2, 0, 1.2, 0, 0, 1.2])
    assert bench.trim_code(tmp_path / "cal.dat") == (9, True, True)


def test_negative_code(tmp_path):
    code_table(tmp_path / "cal.dat", [0, 1.2, 1.2, 0, 0, 1.2, 0])
    assert bench.trim_code(tmp_path / "cal.dat") == (-18, False, True)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench.main(["cal", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_short_run_fails(tmp_path):
    t = np.linspace(0, 100e-9, 101)
    zero = 0 * t
    write_table(tmp_path / "main.dat", {"time": t, "v(if_p)": zero, "v(if_n)": zero,
                                        "v(rf_p)": zero, "v(rf_n)": zero, "v(vdd)": zero,
                                        "i(vdd)": zero})
    with pytest.raises(MeasureError, match="before"):
        bench.main_figures(tmp_path / "main.dat")
