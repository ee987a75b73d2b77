# ------------------------------------------------------------------
# test_offset_yield_record.py  model yield record over corners
# ------------------------------------------------------------------
from measure.records import offset_yield_rows

BENCH = """\
offset_yield_pct = {yield_pct}
comparator_sigma_mv = 2.1
if_offset_sigma_mv = 1.3
dac_unit_mv = 1.76
offset_yield_draws = 1000
note: offset yield sigmas from 8 comparators, 4 whole circuits and 4 DACs drawn as separate \
instances with mismatch at seed 7, then 1000 model draws at seed 1; noise figure is an estimate
"""


def write_corner(folder, corner, text, status):
    (folder / f"{corner}.log").write_text(text)
    (folder / f"{corner}.status").write_text(f"{status}\n")


def by_item(rows, corner):
    return {row["item"]: row for row in rows if row["corner"] == corner}


def test_each_corner_keeps_its_own_figures(tmp_path):
    write_corner(tmp_path, "tt", BENCH.format(yield_pct=100), 0)
    write_corner(tmp_path, "ff_hot", BENCH.format(yield_pct=98.7), 0)
    rows = offset_yield_rows(tmp_path, ["tt", "ff_hot"])
    tt, ff_hot = by_item(rows, "tt"), by_item(rows, "ff_hot")
    assert (tt["residual within 10 mV"]["value"], tt["residual within 10 mV"]["verdict"]) == ("100", "pass")
    assert (ff_hot["residual within 10 mV"]["value"], ff_hot["residual within 10 mV"]["verdict"]) == ("98.7", "fail")
    assert tt["comparator offset sigma"]["value"] == "2.1"
    assert tt["IF offset sigma before trim"]["value"] == "1.3"
    assert tt["instances behind the sigmas"]["value"] == "8 comparators, 4 circuits, 4 DACs"
    assert "seed 7" in tt["instances behind the sigmas"]["note"]
    assert not [row for row in rows if row.get("verdict") == "error"]


def test_failed_or_missing_corner_is_an_error(tmp_path):
    write_corner(tmp_path, "tt", "error: ngspice failed in model_dac\n", 1)
    rows = offset_yield_rows(tmp_path, ["tt", "ss_cold"])
    for corner in ("tt", "ss_cold"):
        items = by_item(rows, corner)
        assert items["residual within 10 mV"]["verdict"] == "error"
        assert items["instances behind the sigmas"]["verdict"] == "error"
    assert any(row["item"] == "model run" and "ngspice failed" in row["note"] for row in rows)
    assert any(row["item"] == "model run" and row["corner"] == "ss_cold" for row in rows)


def test_garbled_yield_is_an_error(tmp_path):
    write_corner(tmp_path, "tt", BENCH.format(yield_pct="x"), 0)
    items = by_item(offset_yield_rows(tmp_path, ["tt"]), "tt")
    assert items["residual within 10 mV"]["verdict"] == "error"


def test_unset_mismatch_seed_is_named(tmp_path):
    write_corner(tmp_path, "tt", BENCH.format(yield_pct=100).replace("seed 7,", "seed ,"), 0)
    items = by_item(offset_yield_rows(tmp_path, ["tt"]), "tt")
    assert items["instances behind the sigmas"]["value"] == "8 comparators, 4 circuits, 4 DACs"
    assert "no mismatch seed set" in items["instances behind the sigmas"]["note"]
