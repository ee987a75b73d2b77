# ------------------------------------------------------------------
# test_datasheet_records.py  datasheet curves from waveform files
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.records import (cal_sequence_rows, datasheet_records, sample_figures, sample_runs,
                             spectrum_rows, trim_code_rows)
from measure.waveform import MeasureError
from test_bench import write_table

ROOT = Path(__file__).resolve().parent.parent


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
    t = np.linspace(0, 200e-9, 40001)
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


# ------------------------------------------------------------------
# Every mismatch sample
# ------------------------------------------------------------------
VALUES = """\
row,where,value,unit,netlist
residual_offset,tt sample 1,{first},mV,schematic
residual_offset,tt sample 2,{second},mV,schematic
supply_power,tt sample 1,5.37,mW,schematic
"""


def records_folder(tmp_path, first=1.9, second=3.7):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES.format(first=first, second=second))
    for sample, text in ((1, "offset_p0_mv = 0.2\noffset_p31_mv = -50.1\n"),
                         (2, "offset_p0_mv = 1.4\noffset_p31_mv = -48.0\n")):
        run = spec / "trim_codes" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return tmp_path


def test_every_sample_is_found_in_order(tmp_path):
    folder = records_folder(tmp_path)
    (folder / "spec/trim_codes/tt_sample_10").mkdir()
    runs = sample_runs(folder, "trim_codes")
    assert [(corner, sample) for corner, sample, _ in runs] == [("tt", 1), ("tt", 2), ("tt", 10)]
    with pytest.raises(MeasureError, match="cal ran no mismatch sample"):
        sample_runs(folder, "cal")


def test_sample_figures_keep_both_samples(tmp_path):
    rows = sample_figures(records_folder(tmp_path))
    residual = [(row["sample"], row["value"]) for row in rows if row["row"] == "residual_offset"]
    assert residual == [(1, "1.9"), (2, "3.7")]


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="values.csv is missing"):
        sample_figures(tmp_path)
    folder = records_folder(tmp_path, second="x")
    with pytest.raises(MeasureError, match="unreadable value of residual_offset"):
        sample_figures(folder)


def test_records_without_a_cal_sample_fail(tmp_path):
    folder = records_folder(tmp_path)
    with pytest.raises(MeasureError, match="cal ran no mismatch sample"):
        datasheet_records(folder, tmp_path / "runs", "make datasheet-records")


# ------------------------------------------------------------------
# Worst sample in the datasheet
# ------------------------------------------------------------------
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def entries(first, second):
    return [{"value": str(first), "corner": "tt", "sample": "1"},
            {"value": str(second), "corner": "tt", "sample": "2"}]


@pytest.mark.parametrize("first, second", [(1.9, 3.7), (3.7, 1.9)])
def test_worst_sample_in_both_orders(first, second):
    pick = datasheet().worst_entry
    worse = "1" if first > second else "2"
    assert pick({"max": 10}, entries(first, second))["sample"] == worse
    better = "2" if first > second else "1"
    assert pick({"min": 30}, entries(first, second))["sample"] == better
    # a printed row takes the larger size, whatever the sign
    assert pick({}, entries(-first, second))["sample"] == worse


def test_worst_sample_tie_and_empty():
    pick = datasheet().worst_entry
    assert pick({"max": 10}, entries(2.0, 2.0))["sample"] == "1"
    with pytest.raises(ValueError):
        pick({"max": 10}, [])
