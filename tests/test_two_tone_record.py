# ------------------------------------------------------------------
# test_two_tone_record.py  two-tone record rows
# ------------------------------------------------------------------
from measure.records import two_tone_rows
from measure.two_tone import LEVELS_DBM, level_tag


def tone_log(prefix="", iip3=-5.0, slope=3.0):
    names = ("if_low", "if_high", "im3_low", "im3_high", "cm_beat", "vb_lo_beat")
    parts = []
    for k, level in enumerate(LEVELS_DBM):
        tag = level_tag(level)
        parts += [f"{prefix}{name}_{tag}_mv={10.0 * (k + 1) + j:g}" for j, name in enumerate(names)]
        parts.append(f"{prefix}iip3_{tag}_dbm={iip3:g}")
    parts += [f"{prefix}im3_slope={slope:g}", f"{prefix}iip3_dbm={iip3:g}"]
    return "two_tone tt: " + ", ".join(parts) + "\n"


def write(folder, name, text, status):
    (folder / f"{name}.log").write_text(text)
    (folder / f"{name}.status").write_text(f"{status}\n")


def by_item(rows):
    return {row["item"]: row for row in rows}


def test_rows_and_difference(tmp_path):
    write(tmp_path, "sim", tone_log(), 0)
    write(tmp_path, "model", "model tt: iip3_dbm=-4.5, cg_error_db=0.2\n", 0)
    rows = by_item(two_tone_rows(tmp_path, "tt"))
    assert rows["as built: IIP3, two-tone"]["value"] == "-5.00"
    assert rows["as built: IIP3, two-tone"]["verdict"] == "pass"
    assert rows["as built: IM3 at 80 MHz, -30 dBm a tone"]["value"] == "23"
    assert rows["as built: IF tone at 40 MHz, -35 dBm a tone"]["value"] == "10"
    assert rows["IIP3, model"]["value"] == "-4.50"
    assert rows["IIP3, model less two-tone"]["value"] == "+0.50"
    assert rows["IIP3, model less two-tone"]["verdict"] == "pass"
    assert not [row for row in rows.values() if row.get("verdict") == "error"]


def test_model_off_by_more_than_a_db_either_way_fails(tmp_path):
    write(tmp_path, "sim", tone_log(), 0)
    for model, gap in ((-3.5, "+1.50"), (-6.5, "-1.50")):
        write(tmp_path, "model", f"model tt: iip3_dbm={model}\n", 0)
        row = by_item(two_tone_rows(tmp_path, "tt"))["IIP3, model less two-tone"]
        assert (row["value"], row["verdict"]) == (gap, "fail")


def test_low_intercept_and_bent_slope_fail(tmp_path):
    write(tmp_path, "sim", tone_log(iip3=-9.0, slope=2.2), 0)
    write(tmp_path, "model", "model tt: iip3_dbm=-9.0\n", 0)
    rows = by_item(two_tone_rows(tmp_path, "tt"))
    assert rows["as built: IIP3, two-tone"]["verdict"] == "fail"
    assert rows["as built: IM3 slope"]["verdict"] == "fail"


def test_held_record_reads_both_variants_and_no_model(tmp_path):
    write(tmp_path, "sim", tone_log() + tone_log("held_", iip3=-3.0), 0)
    rows = by_item(two_tone_rows(tmp_path, "tt", held=True))
    assert rows["vb_lo held: IIP3, two-tone"]["value"] == "-3.00"
    assert rows["as built: IIP3, two-tone"]["value"] == "-5.00"
    assert "IIP3, model" not in rows
    assert not [row for row in rows.values() if row.get("verdict") == "error"]


def test_missing_model_and_failed_run_are_errors(tmp_path):
    write(tmp_path, "sim", "error: ngspice failed in two_tone\n", 1)
    rows = two_tone_rows(tmp_path, "ss_cold")
    items = {row["item"] for row in rows if row.get("verdict") == "error"}
    assert {"as built: IIP3, two-tone", "IIP3, model", "two-tone run", "model run"} <= items
    assert "IIP3, model less two-tone" not in {row["item"] for row in rows}


def test_nonzero_status_without_message_is_an_error(tmp_path):
    write(tmp_path, "sim", tone_log(), 2)
    write(tmp_path, "model", "model tt: iip3_dbm=-3.5\n", 0)
    notes = [row["note"] for row in two_tone_rows(tmp_path, "tt") if row["item"] == "two-tone run"]
    assert notes == ["signoff sim exited with 2"]
