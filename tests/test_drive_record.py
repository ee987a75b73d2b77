# ------------------------------------------------------------------
# test_drive_record.py  loop range record with a raised LO drive
# ------------------------------------------------------------------
from measure import records

PRINTED = ("cmfb ff_hot: phase_margin_deg=62.3, cm_settle_pct=1.3, vb_lo_v=0.1493, "
           "ota_margin_mv={margin}, lo_port_mv=510.2\n")


def by_item(rows):
    return {entry["item"]: entry for entry in rows}


def test_margin_under_its_aim_fails():
    rows = by_item(records.drive_rows(PRINTED.format(margin=11.2), 0))
    assert rows["loop output distance from triode"]["verdict"] == "fail"
    assert rows["loop phase margin, worst state"]["verdict"] == "pass"
    assert rows["LO fundamental at each quad port"]["value"] == "510.2"


def test_margin_over_its_aim_passes():
    rows = by_item(records.drive_rows(PRINTED.format(margin=53.5), 0))
    assert rows["loop output distance from triode"]["verdict"] == "pass"
    assert rows["IF common-mode error 20 ns after LO start"]["verdict"] == "pass"


def test_settling_over_its_limit_fails():
    text = PRINTED.format(margin=53.5).replace("cm_settle_pct=1.3", "cm_settle_pct=3.5")
    assert by_item(records.drive_rows(text, 0))["IF common-mode error 20 ns after LO start"][
        "verdict"] == "fail"


def test_missing_figure_is_an_error():
    text = PRINTED.format(margin=53.5).replace("lo_port_mv=510.2", "")
    assert by_item(records.drive_rows(text, 0))["LO fundamental at each quad port"]["verdict"] == "error"


def test_missed_row_is_named_not_an_error():
    text = PRINTED.format(margin=11.2) + "row common_mode_range, missed on the schematic: 11.2 mV\n"
    rows = records.drive_rows(text, 1)
    assert not any(entry.get("verdict") == "error" for entry in rows)
    assert "common_mode_range missed" in rows[-1]["note"]


def test_exit_without_a_missed_row_is_an_error():
    rows = records.drive_rows(PRINTED.format(margin=53.5), 1)
    assert rows[-1]["verdict"] == "error"


def test_failed_run_is_an_error():
    rows = records.drive_rows("error: ngspice failed in cmfb\n", 1)
    assert all(entry["verdict"] == "error" for entry in rows)
    assert any("ngspice failed" in entry["note"] for entry in rows)
