# ------------------------------------------------------------------
# test_layout_record.py  layout record and picture
# ------------------------------------------------------------------
from pathlib import Path

import gdstk
import pytest

from layout import plot
from measure import records
from measure.waveform import MeasureError

CASE = Path(__file__).parent / "cases" / "twins.spice"


def layout(tmp_path, gap):
    library = gdstk.Library()
    cell = library.new_cell("mixer_core")
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=1))
    cell.add(gdstk.rectangle((2 + gap, 0), (3 + gap, 2), layer=1))
    cell.add(gdstk.rectangle((1.8 + gap, -0.2), (3.2 + gap, 2.2), layer=14))
    cell.add(gdstk.rectangle((2.42 + gap, 0.92), (2.58 + gap, 1.08), layer=6))
    cell.add(gdstk.rectangle((2.2 + gap, 0.2), (2.8 + gap, 1.8), layer=8))
    path = tmp_path / "mixer_core.gds"
    library.write_gds(str(path))
    return path


def test_rows_from_layout_and_netlist(tmp_path):
    rows = {entry["item"]: entry for entry in records.layout_rows(layout(tmp_path, 15), CASE,
                                                                  tmp_path / "antenna")}
    assert rows["LU.b"]["verdict"] == "pass"
    assert float(rows["LU.b"]["value"]) == pytest.approx(17, abs=0.02)
    assert (rows["M1.e"]["verdict"], rows["M1.e"]["value"]) == ("pass", "")
    assert rows["M2.e"]["verdict"] == "none"
    assert rows["d_p/d_n"]["value"] == "0.800"
    assert rows["if_p/if_n"]["verdict"] == "fail"
    # no gate in the layout, so nothing for the antenna deck to find
    assert (rows["antenna"]["value"], rows["antenna"]["verdict"]) == ("0", "pass")


def test_missing_netlist_is_an_error_row(tmp_path):
    rows = records.layout_rows(layout(tmp_path, 15), tmp_path / "absent.spice", tmp_path / "antenna")
    errors = [entry["item"] for entry in rows if entry["verdict"] == "error"]
    assert errors == ["twin capacitance"]


def test_antenna_failure_is_an_error_row(tmp_path):
    rows = records.layout_rows(layout(tmp_path, 15), CASE, tmp_path / "antenna",
                               kit_python=str(tmp_path / "nopython"))
    assert rows[-1]["item"] == "antenna"
    assert rows[-1]["verdict"] == "error"
    assert "did not start" in rows[-1]["note"]


def test_record_file(tmp_path):
    output = tmp_path / "layout.csv"
    status = records.main(["layout", str(layout(tmp_path, 15)), str(CASE), str(output),
                           "--antenna-folder", str(tmp_path / "antenna")])
    lines = output.read_text().splitlines()
    assert lines[1] == "# command: make layout-report"
    assert lines[2].startswith("# commit: ")
    assert lines[4] == "item,value,limit,unit,verdict,note"
    # the case netlist has one failing pair
    assert status == 1


def test_missing_layout_record_fails(tmp_path):
    output = tmp_path / "layout.csv"
    assert records.main(["layout", str(tmp_path / "absent.gds"), str(CASE), str(output),
                         "--antenna-folder", str(tmp_path / "antenna")]) == 1
    text = output.read_text()
    assert "no such layout" in text
    assert "antenna,,,,error" in text


def test_picture(tmp_path):
    png = tmp_path / "core.png"
    box = plot.plot(layout(tmp_path, 15), png)
    assert box.width() == pytest.approx(18.2)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < plot.MAX_BYTES


def test_picture_of_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such layout"):
        plot.plot(tmp_path / "absent.gds", tmp_path / "core.png")


def test_scale_length():
    assert plot.scale_length(45) == 5
    assert plot.scale_length(180) == 20
    assert plot.scale_length(600) == 100
