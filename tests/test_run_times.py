# ------------------------------------------------------------------
# test_run_times.py  run times from sign-off folders
# ------------------------------------------------------------------
import os

import pytest

from measure import run_times
from measure.waveform import MeasureError

START = 1.7e9


def stamp(path, seconds, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + seconds, START + seconds))


def deck_run(folder, seconds, post=None):
    stamp(folder / "run.log.cmd", 0)
    stamp(folder / "run.log", seconds)
    if post is not None:
        stamp(folder / "post.log.cmd", seconds)
        stamp(folder / "post.log", post)


def command_run(folder, seconds, simulations=()):
    stamp(folder / "command.log.cmd", 0)
    stamp(folder / "command.log", seconds)
    for name, start, end in simulations:
        stamp(folder / f"{name}.sp", start)
        stamp(folder / f"{name}.log", end)


def checkout(root):
    """Two configurations, one named in its file, with runs, a fault and a report each."""
    stamp(root / "signoff/loifmixer.toml", 0)
    stamp(root / "signoff/loifmixer.limits.toml", 0)
    stamp(root / "signoff/core.toml", 0, 'name = "mixer_core"\n')

    first = root / "build/signoff/loifmixer"
    stamp(first / "report.json", 0, "{}")
    deck_run(first / "spec/trim/tt", 300, post=312)
    deck_run(first / "spec/trim/tt_sample_2", 420, post=426)
    command_run(first / "spec/main/ss_cold_sample_1", 600)
    # three simulations side by side, 700 thread-seconds in 400 s
    command_run(first / "spec/model/tt", 400, (("model_core", 0, 390), ("model_quad", 10, 200),
                                               ("model_dac", 20, 140)))
    deck_run(first / "faults/cm_loop_mirror_width/run/spec/cmfb/ff_hot", 90, post=96)
    stamp(first / "faults/cm_loop_mirror_width/run.log", 0)

    second = root / "build/signoff/mixer_core"
    stamp(second / "report.json", 0, "{}")
    deck_run(second / "spec/core/tt", 120)


def test_known_times(tmp_path):
    checkout(tmp_path)
    rows = run_times.config_runs(tmp_path / "build/signoff/loifmixer")
    found = {(row["run"], row["corner"], row["sample"]): row["seconds"] for row in rows}
    assert found == pytest.approx({("main", "ss_cold", "1"): 600, ("model", "tt", "nominal"): 400,
                                   ("trim", "tt", "nominal"): 312,
                                   ("trim", "tt", "2"): 426,
                                   ("cm_loop_mirror_width: cmfb", "ff_hot", "nominal"): 96})
    assert rows[-1]["run"].startswith("cm_loop_mirror_width")
    assert run_times.config_runs(tmp_path / "build/signoff/mixer_core")[0]["seconds"] \
        == pytest.approx(120)


def test_table_sums_in_thread_minutes(tmp_path, capsys):
    checkout(tmp_path)
    assert run_times.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    sums = {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.split() and line.split()[0] in ("loifmixer", "mixer_core", "All")
            and len(line.split()) == 3}
    assert sums["loifmixer"] == ["5", f"{(312 + 426 + 600 + 700 + 96) / 60:.1f}"]
    assert sums["mixer_core"] == ["1", "2.0"]
    assert sums["All"] == ["6", f"{(312 + 426 + 600 + 700 + 96 + 120) / 60:.1f}"]
    lines = [line.split() for line in text.splitlines()]
    assert ["loifmixer", "trim", "tt", "2", "426", "426"] in lines
    assert ["loifmixer", "model", "tt", "nominal", "400", "700"] in lines


def test_simulation_without_its_end_fails(tmp_path):
    checkout(tmp_path)
    (tmp_path / "build/signoff/loifmixer/spec/model/tt/model_quad.log").unlink()
    with pytest.raises(MeasureError, match="model_quad.sp: no model_quad.log"):
        run_times.config_runs(tmp_path / "build/signoff/loifmixer")


def test_missing_configuration_folder_fails(tmp_path, capsys):
    checkout(tmp_path)
    stamp(tmp_path / "signoff/extra.toml", 0)
    assert run_times.main([str(tmp_path)]) == 1
    assert "build/signoff/extra: no sign-off folder" in capsys.readouterr().err


def test_unfinished_sign_off_fails(tmp_path):
    checkout(tmp_path)
    (tmp_path / "build/signoff/mixer_core/report.json").unlink()
    with pytest.raises(MeasureError, match="did not finish"):
        run_times.config_runs(tmp_path / "build/signoff/mixer_core")


@pytest.mark.parametrize("damage, message", [("no end", "run.log: no time"),
                                             ("no post end", "post.log: no time"),
                                             ("no start", "no run.log.cmd"),
                                             ("end first", "before it starts"),
                                             ("name", "unread run folder name")])
def test_unreadable_time_fails(tmp_path, damage, message):
    checkout(tmp_path)
    run = tmp_path / "build/signoff/loifmixer/spec/trim/tt"
    if damage == "no end":
        (run / "run.log").unlink()
    elif damage == "no post end":
        (run / "post.log").unlink()
    elif damage == "no start":
        (run / "run.log.cmd").unlink()
    elif damage == "end first":
        stamp(run / "run.log.cmd", 500)
    else:
        run.rename(run.parent / "tt_sample_x")
    with pytest.raises(MeasureError, match=message):
        run_times.config_runs(tmp_path / "build/signoff/loifmixer")
