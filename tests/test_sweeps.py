# ------------------------------------------------------------------
# test_sweeps.py  figures and verdicts of recorded sweeps
# ------------------------------------------------------------------
import csv
import tomllib

import pytest

from measure.waveform import MeasureError
from sweeps import crossings, iq, mismatch
from sweeps.record import ROOT as PROJECT_ROOT
from sweeps.record import read_figures, row_verdicts, write_record

SIM_OUTPUT = """cal ss_hot: cycles=6, residual_mv=2.1, offset_before_mv=1.2
row calibration_cycles, met on the schematic: 6 cycles (at most 8) at ss_hot sample 1
row residual_offset, failed on the schematic: 12.4 mV (at most 10) at ss_hot sample 1
row offset_before_trim, measured on the schematic: 1.2 mV (no limit) at ss_hot sample 1
Not a sign-off. Schematic of strongarm, trim_dac, bias_gen, cm_loop, mixer_core
"""


def test_figures_from_post_log(tmp_path):
    (tmp_path / "post.log").write_text("cycles = 6\nresidual_mv = 0.636789\n"
                                       "offset_before_mv = -41.5195\n")
    assert read_figures(tmp_path / "post.log") == {"cycles": 6, "residual_mv": 0.636789,
                                                   "offset_before_mv": -41.5195}


def test_other_lines_are_skipped(tmp_path):
    (tmp_path / "run.log").write_text("Note: No compatibility mode selected!\ncg_db = 11.2\n")
    assert read_figures(tmp_path / "run.log") == {"cg_db": 11.2}


@pytest.mark.parametrize("text", ["", "Note: nothing\n", "cycles = 6\nerror: done never rises\n",
                                  "cycles = six\n"])
def test_bad_log_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "post.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        read_figures(tmp_path / "post.log")


def test_row_verdicts():
    verdicts = row_verdicts(SIM_OUTPUT)
    assert verdicts == {"calibration_cycles": "met on the schematic",
                        "residual_offset": "failed on the schematic",
                        "offset_before_trim": "measured on the schematic"}


def test_record_header_and_columns(tmp_path):
    path = tmp_path / "runs" / "record.csv"
    write_record(path, ["written by: test", "commit: abc1234"], ("corner", "value"),
                 [{"corner": "tt", "value": 1.5}, {"corner": "ss_cold", "value": 2}])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# written by: test", "# commit: abc1234"]
    rows = list(csv.DictReader(lines[2:]))
    assert [row["corner"] for row in rows] == ["tt", "ss_cold"]
    assert rows[1]["value"] == "2"


LIMITS = """kind = "models"

[[spec]]
name    = "trim_span"
figure  = "trim.span_mv"
min     = 40
unit    = "mV"

[[spec]]
name    = "residual_offset"
figure  = "cal.residual_mv"
max     = 10
samples = 2
"""

PROJECT = """include = "signoff/test.limits.toml"

[library]
cells = ["trim_dac"]

[[spec]]
name   = "trim_headroom"
figure = "trim.headroom_mv"
min    = 50

[[spec]]
name   = "common_mode_settling"
figure = "cmfb.cm_settle_pct"
max    = 3
"""


def crossing_rows(tmp_path, monkeypatch, project=PROJECT, benches=("trim", "cal")):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "WORK", tmp_path / "build/crossings")
    monkeypatch.setattr(crossings, "CONFIG", "signoff/test.toml")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/test.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/test.toml").write_text(project)
    path = tmp_path / crossings.configuration(benches)
    return path.read_text(), {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}


def test_crossing_configuration_holds_every_crossing(tmp_path, monkeypatch):
    text, _ = crossing_rows(tmp_path, monkeypatch)
    assert "include" not in text
    for name, process, vdd, temp, passives in crossings.CROSSINGS:
        block = text.split(f'name    = "{name}"', 1)[1].split("[[corner]]", 1)[0]
        assert f'process = "{process}"' in block
        assert f"vdd     = {vdd:.2f}" in block
        assert f"temp    = {temp}\n" in block
        assert block.count(f'"{passives}"') == 3


def test_crossed_rows_get_samples_and_keep_their_limits(tmp_path, monkeypatch):
    _, rows = crossing_rows(tmp_path, monkeypatch)
    assert rows["trim_span"] == {"name": "trim_span", "figure": "trim.span_mv", "min": 40,
                                 "unit": "mV", "samples": 2}
    assert rows["trim_headroom"]["samples"] == 2 and rows["trim_headroom"]["min"] == 50
    assert rows["residual_offset"]["samples"] == 2 and rows["residual_offset"]["max"] == 10
    assert "samples" not in rows["common_mode_settling"]


def test_project_rows_of_every_bench_get_samples(tmp_path, monkeypatch):
    _, rows = crossing_rows(tmp_path, monkeypatch, benches=crossings.BENCHES)
    assert rows["common_mode_settling"] == {"name": "common_mode_settling",
                                            "figure": "cmfb.cm_settle_pct", "max": 3, "samples": 2}


def test_project_without_its_limits_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="one include"):
        crossing_rows(tmp_path, monkeypatch, project=PROJECT.split("\n", 1)[1])


def test_every_row_of_the_project_is_sampled(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "WORK", tmp_path / "build/crossings")
    original = {}
    for name in ("loifmixer.toml", "loifmixer.limits.toml"):
        text = (PROJECT_ROOT / "signoff" / name).read_text()
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text(text)
        original.update({row["name"]: row for row in tomllib.loads(text).get("spec", [])})

    path = tmp_path / crossings.configuration()
    rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    assert rows.keys() == original.keys()
    for name, row in rows.items():
        if row["figure"].split(".")[0] in crossings.BENCHES:
            assert row.pop("samples") == 2
            original[name].pop("samples", None)
        assert row == original[name]


def test_mismatch_sample_row(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "OUT", tmp_path)
    folder = tmp_path / "spec/cal/ss_cold_sample_7"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.option seed=7 method=gear reltol=1e-4\n")
    (folder / "post.log").write_text("cycles = 6\nresidual_mv = 3.25\noffset_before_mv = -4.5\n")
    row = mismatch.sample_row("ss_cold", 7)
    assert (row["seed"], row["cycles"], row["status"]) == (7, 6, "measured")
    assert (row["offset_before_mv"], row["residual_mv"]) == ("-4.5", "3.25")


def test_mismatch_sample_without_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "OUT", tmp_path)
    folder = tmp_path / "spec/cal/tt_sample_3"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".option seed=3\n")
    (folder / "post.log").write_text("error: done never rises after reset release\n")
    row = mismatch.sample_row("tt", 3)
    assert row["status"].startswith("error:") and "done never rises" in row["status"]
    assert row["cycles"] == ""


def test_sampled_crossing_figures_carry_their_sample(tmp_path):
    for sample, cycles in ((1, 6), (2, 7)):
        folder = tmp_path / "spec/cal" / f"ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"cycles = {cycles}\n")
    logs = crossings.figure_logs(tmp_path, "cal")
    assert crossings.joined_figures(logs) == {"cycles@1": 6, "cycles@2": 7}


def test_crossing_with_a_missing_run_fails(tmp_path):
    folder = tmp_path / "spec/cal/ss_hot_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("cycles = 6\n")
    with pytest.raises(MeasureError, match="expected 2"):
        crossings.figure_logs(tmp_path, "cal")


def test_trim_crossing_reads_both_samples(tmp_path):
    for sample, headroom in ((1, 43.1), (2, 61.0)):
        folder = tmp_path / "spec/trim" / f"ss_cold_bcs_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"span_mv = 60\nheadroom_mv = {headroom}\n")
    figures = crossings.joined_figures(crossings.figure_logs(tmp_path, "trim"))
    assert figures == {"span_mv@1": 60, "headroom_mv@1": 43.1,
                       "span_mv@2": 60, "headroom_mv@2": 61.0}


def test_nominal_run_is_not_a_sample(tmp_path):
    for name in ("ss_hot", "ss_hot_sample_1"):
        folder = tmp_path / "spec/trim" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("headroom_mv = 60\n")
    logs = sorted((tmp_path / "spec/trim").glob("*/post.log"))
    with pytest.raises(MeasureError, match="not a sample"):
        crossings.joined_figures(logs)


def test_main_figures_come_from_its_command_log(tmp_path):
    for sample in (1, 2):
        folder = tmp_path / "spec/main" / f"ff_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cg_db = {17 + sample}\n")
        (folder / "search.log").write_text("cg_db = 0\n")
    logs = crossings.figure_logs(tmp_path, "main")
    assert crossings.joined_figures(logs) == {"cg_db@1": 18, "cg_db@2": 19}


def test_lo_path_crossings_use_the_pair_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "WORK", tmp_path / "build/crossings")
    (tmp_path / "signoff").mkdir()
    for name in ("loifmixer_iq.toml", "loifmixer_iq.limits.toml"):
        (tmp_path / "signoff" / name).write_text((PROJECT_ROOT / "signoff" / name).read_text())
    path = tmp_path / crossings.configuration(["lo_path"], crossings.OTHER_CONFIGS["lo_path"])
    assert path.name == "loifmixer_iq.toml"
    text = path.read_text()
    rows = {row["name"]: row for row in tomllib.loads(text)["spec"]}
    assert rows["quadrature_error"]["samples"] == 2 and rows["quadrature_error"]["max"] == 2
    assert rows["lo_buffer_startup"]["min"] == 380
    assert all(f'name    = "{name}"' in text for name, *_ in crossings.CROSSINGS)


def test_iq_crossings_read_the_command_log(tmp_path):
    for sample, error in ((1, 0.5), (2, 1.5)):
        folder = tmp_path / "spec/iq" / f"ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"phase_error_deg = {error}\n")
        (folder / "pair.log").write_text("phase_error_deg = 0\n")
    logs = crossings.figure_logs(tmp_path, "iq")
    assert crossings.joined_figures(logs) == {"phase_error_deg@1": 0.5, "phase_error_deg@2": 1.5}
    assert crossings.OTHER_CONFIGS["iq"] == crossings.OTHER_CONFIGS["iq_cal"] == \
        "signoff/loifmixer_iq.toml"


def test_iq_record_row(tmp_path):
    (tmp_path / "header.spice").write_text("* run\n.option seed=13 method=gear\n")
    (tmp_path / "command.log").write_text("phase_error_deg = 0.75\nimage_rejection_db = 41.5\n"
                                          "gain_imbalance_db = 0.02\ncg_i_db = 15\ncg_q_db = 14.9\n")
    row = iq.folder_row(tmp_path, "command.log", iq.MISMATCH_FIGURES)
    assert (row["seed"], row["status"]) == (13, "measured")
    assert (row["phase_error_deg"], row["image_rejection_db"]) == ("0.75", "41.5")


@pytest.mark.parametrize("log, header, message", [
    ("phase_error_deg = 0.75\n", ".option seed=2\n", "missing"),
    ("error: ngspice failed in pair\n", ".option seed=2\n", "ngspice failed"),
    ("phase_error_deg = 0.75\n", "* no seed\n", "no seed")])
def test_iq_record_row_without_figures(tmp_path, log, header, message):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "command.log").write_text(log)
    row = iq.folder_row(tmp_path, "command.log", iq.MISMATCH_FIGURES)
    assert row["status"].startswith("error:") and message in row["status"]
    assert row["image_rejection_db"] == ""


def test_psr_configuration_adds_only_its_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(iq, "PSR_OUT", tmp_path / "build")
    monkeypatch.setattr(iq, "ROOT", tmp_path)
    text = (tmp_path / iq.psr_configuration()).read_text()
    parsed = tomllib.loads(text)
    assert parsed["include"] == iq.CONFIG
    assert [bench["name"] for bench in parsed["bench"]] == ["iq_psr_offset"]
