# ------------------------------------------------------------------
# test_datasheet_records.py  datasheet curves from waveform files
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.records import cal_sequence_rows, spectrum_rows, trim_code_rows
from measure.waveform import MeasureError
from test_bench import write_table


def test_cal_sequence_slots_and_code(tmp_path):
    t = np.linspace(0, 40e-9, 4001)
    low, high = 0 * t, 1.2 + 0 * t
    step = np.where(t < 20e-9, 0.0, 1.2)
    columns = {"time": t, "v(if_p)": 0.8 + np.where(t < 20e-9, 0.005, -0.001), "v(if_n)": 0.8 + 0 * t,
               "v(clk)": low, "v(rst_n)": high, "v(stop)": step, "v(vdd)": high,
               "v(sign)": step, "v(half)": step, "v(m4)": low, "v(m3)": step, "v(m2)": low,
               "v(m1)": step, "v(m0)": low}
    write_table(tmp_path / "cal.dat", columns)
    rows = cal_sequence_rows(tmp_path / "cal.dat")
    assert [row["time_ns"] for row in rows] == ["10", "20", "30", "40"]
    assert float(rows[0]["offset_mv"]) == pytest.approx(5.0, abs=1e-3)
    assert float(rows[3]["offset_mv"]) == pytest.approx(-1.0, abs=1e-3)
    assert (rows[0]["mag"], rows[0]["sign"], rows[0]["done"]) == (0, 0, 0)
    assert (rows[3]["mag"], rows[3]["sign"], rows[3]["half"], rows[3]["done"]) == (10, 1, 1, 1)


def test_spectrum_line_on_its_bin(tmp_path):
    t = np.linspace(0, 120e-9, 24001)
    if_p = 0.8 + 0.05 * np.sin(2 * np.pi * 20e6 * t)
    columns = {"time": t, "v(if_p)": if_p, "v(if_n)": 1.6 - if_p, "v(rf_p)": 0 * t, "v(rf_n)": 0 * t}
    write_table(tmp_path / "main.dat", columns)
    rows = {row["frequency_mhz"]: float(row["amplitude_dbv"]) for row in spectrum_rows(tmp_path / "main.dat")}
    assert rows["20"] == pytest.approx(20 * np.log10(0.1), abs=0.01)
    assert rows["30"] < -100
    assert len(rows) == 50


def test_trim_codes_sorted_and_signed():
    rows = trim_code_rows("offset_p2_mv = -3.6\noffset_m31_mv = 56.1\noffset_p0_mv = 0.2\n")
    assert [row["code"] for row in rows] == [-31, 0, 2]
    assert rows[0]["offset_mv"] == "56.100"


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        trim_code_rows("error: ngspice failed\n")
    with pytest.raises(MeasureError):
        cal_sequence_rows(tmp_path / "cal.dat")
    (tmp_path / "main.dat").write_text("time v(if_p)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        spectrum_rows(tmp_path / "main.dat")
