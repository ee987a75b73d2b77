# ------------------------------------------------------------------
# test_two_tone_record.py  two-tone record rows
# ------------------------------------------------------------------
from measure.records import two_tone_rows

TONE_LOG = """two_tone tt: if_tone_m30_mv=40.1, im3_m30_mv=0.0401, iip3_m30_dbm=-5.0,
if_tone_m25_mv=71.3, im3_m25_mv=0.2255, iip3_m25_dbm=-5.0, if_tone_m35_mv=126.8,
im3_m35_mv=1.268, iip3_m35_dbm=-5.0, im3_slope=3.0, iip3_dbm=-5.0
"""


def write(folder, name, text, status):
    (folder / f"{name}.log").write_text(text)
    (folder / f"{name}.status").write_text(f"{status}\n")


def by_item(rows):
    return {row["item"]: row for row in rows}


def test_rows_and_difference(tmp_path):
    write(tmp_path, "sim", TONE_LOG, 0)
    write(tmp_path, "model", "model tt: iip3_dbm=-3.5, cg_error_db=0.2\n", 0)
    rows = by_item(two_tone_rows(tmp_path))
    assert rows["IIP3, two-tone"]["value"] == "-5.00"
    assert rows["IIP3, two-tone"]["verdict"] == "pass"
    assert rows["IIP3, model"]["value"] == "-3.50"
    assert rows["IIP3, model less two-tone"]["value"] == "+1.50"
    assert not [row for row in rows.values() if row.get("verdict") == "error"]


def test_low_intercept_fails_its_limit(tmp_path):
    write(tmp_path, "sim", TONE_LOG.replace("iip3_dbm=-5.0", "iip3_dbm=-9.0"), 0)
    write(tmp_path, "model", "model tt: iip3_dbm=-3.5\n", 0)
    assert by_item(two_tone_rows(tmp_path))["IIP3, two-tone"]["verdict"] == "fail"


def test_missing_model_and_failed_run_are_errors(tmp_path):
    write(tmp_path, "sim", "error: ngspice failed in two_tone\n", 1)
    rows = two_tone_rows(tmp_path)
    errors = [row for row in rows if row.get("verdict") == "error"]
    items = {row["item"] for row in errors}
    assert {"IIP3, two-tone", "IIP3, model", "two-tone run", "model run"} <= items
    assert "IIP3, model less two-tone" not in {row["item"] for row in rows}


def test_nonzero_status_without_message_is_an_error(tmp_path):
    write(tmp_path, "sim", TONE_LOG, 2)
    write(tmp_path, "model", "model tt: iip3_dbm=-3.5\n", 0)
    notes = [row["note"] for row in two_tone_rows(tmp_path) if row["item"] == "two-tone run"]
    assert notes == ["signoff sim exited with 2"]
