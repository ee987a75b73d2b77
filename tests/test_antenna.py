# ------------------------------------------------------------------
# test_antenna.py  kit antenna deck on small layouts
# ------------------------------------------------------------------
import ast
import sys
from pathlib import Path

import gdstk
import pytest

from measure import antenna
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
CUMULATIVE = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def gate_with_plate(tmp_path, plate_area):
    """A 0.5 um2 gate whose poly reaches a Metal1 plate of the given area."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mixer_core")
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, GATPOLY, 0.8, -0.5, 1.3, 3)
    box(cell, CONT, 0.97, 2.5, 1.13, 2.66)
    height = plate_area / 10
    box(cell, METAL1, -4, 2.4, 6, 2.4 + height)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def violated(counts):
    return {name: count for name, count in counts.items() if count}


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_plate_of_120_times_the_gate_is_clean(tmp_path):
    counts = antenna.run(gate_with_plate(tmp_path, 60), tmp_path / "run")
    assert violated(counts) == {}
    assert "Ant.b_Metal1" in counts


def test_plate_of_300_times_the_gate_fails_every_metal(tmp_path):
    counts = antenna.run(gate_with_plate(tmp_path, 150), tmp_path / "run")
    # the ratio is cumulative, so every level from Metal1 up carries it
    assert violated(counts) == {f"Ant.b_{metal}": 1 for metal in CUMULATIVE}
    rows = antenna.rows(counts)
    assert (rows[0]["item"], rows[0]["value"], rows[0]["verdict"]) == ("antenna", "7", "fail")
    assert [row["item"] for row in rows[1:]] == sorted(f"Ant.b_{metal}" for metal in CUMULATIVE)


def test_clean_rows():
    rows = antenna.rows({"Ant.a": 0, "Ant.c": 0})
    assert rows == [{"item": "antenna", "value": "0", "limit": "0", "unit": "violations",
                     "verdict": "pass", "note": "kit deck antenna.drc, 2 rules"}]


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
def report(tmp_path, categories=antenna.CATEGORIES, items=()):
    names = "".join(f"<category><name>{name}</name></category>" for name in categories)
    entries = "".join(f"<item><category>'{name}'</category></item>" for name in items)
    path = tmp_path / "case.lyrdb"
    path.write_text(f"<?xml version='1.0'?><report-database><categories>{names}</categories>"
                    f"<items>{entries}</items></report-database>")
    return path


def test_report_counts_items(tmp_path):
    counts = antenna.read_report(report(tmp_path, items=("Ant.a", "Ant.c", "Ant.a")))
    assert violated(counts) == {"Ant.a": 2, "Ant.c": 1}


def test_unfinished_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not finish"):
        antenna.read_report(report(tmp_path, categories=antenna.CATEGORIES[:3]))


def test_unknown_category_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown category"):
        antenna.read_report(report(tmp_path, items=("Ant.z",)))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "case.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(MeasureError, match="unreadable"):
        antenna.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no antenna report"):
        antenna.read_report(tmp_path / "absent.lyrdb")


# ------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------
def fake_runner(tmp_path, status, items):
    """A runner that writes a finished report with the given items and exits with status."""
    text = report(tmp_path, items=items).read_text()
    script = tmp_path / "runner.py"
    script.write_text("import pathlib, sys\n"
                      "folder = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                      f"pathlib.Path(folder, 'case.lyrdb').write_text({text!r})\n"
                      f"sys.exit({status})\n")
    return script


@pytest.mark.parametrize("status, items", [(1, ()), (0, ("Ant.a",)), (2, ())])
def test_status_against_report(tmp_path, status, items):
    runner = fake_runner(tmp_path, status, items)
    with pytest.raises(MeasureError, match="exited with"):
        antenna.run(gate_with_plate(tmp_path, 60), tmp_path / "run", python=sys.executable, runner=runner)


def test_agreeing_fake_run_passes(tmp_path):
    runner = fake_runner(tmp_path, 1, ("Ant.g",))
    counts = antenna.run(gate_with_plate(tmp_path, 60), tmp_path / "run", python=sys.executable, runner=runner)
    assert violated(counts) == {"Ant.g": 1}


def test_old_report_is_not_read(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    report(folder)
    script = tmp_path / "runner.py"
    script.write_text("import sys\nsys.exit(0)\n")
    with pytest.raises(MeasureError, match="0 reports"):
        antenna.run(gate_with_plate(tmp_path, 60), folder, python=sys.executable, runner=script)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file in the kit"):
        antenna.run(gate_with_plate(tmp_path, 60), tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_missing_interpreter_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not start"):
        antenna.run(gate_with_plate(tmp_path, 60), tmp_path / "run", python=str(tmp_path / "nopython"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such layout"):
        antenna.run(tmp_path / "absent.gds", tmp_path / "run")


# ------------------------------------------------------------------
# Package boundary
# ------------------------------------------------------------------
def test_measure_does_not_import_layout():
    for path in sorted((ROOT / "measure").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                modules = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                modules = [node.module or ""]
            else:
                continue
            assert not any(module.split(".")[0] == "layout" for module in modules), path.name
