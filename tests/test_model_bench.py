# ------------------------------------------------------------------
# test_model_bench.py  model bench runs side by side and headers
# ------------------------------------------------------------------
import importlib.util
import os
import stat
import threading
import time
from pathlib import Path

import pytest

import model.loifmixer_model  # noqa: F401
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# The bench module shares its name with the model package, so it is loaded
# from its path under a name of its own, after the package.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
main_bench = bench.main_bench

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-3
.param vdd=1.2
"""


# ------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------
def test_results_come_back_by_name_in_the_given_order():
    def slow(value, seconds):
        def job():
            time.sleep(seconds)
            return value
        return job

    # the first job finishes last
    results = bench.side_by_side([("long", slow(1, 0.2)), ("short", slow(2, 0.0)),
                                  ("middle", slow(3, 0.1))], workers=3)
    assert list(results) == ["long", "short", "middle"]
    assert list(results.values()) == [1, 2, 3]


def test_jobs_start_in_order_and_never_more_than_the_workers():
    lock = threading.Lock()
    started, running, peak = [], [0], [0]

    def job(name):
        def run():
            with lock:
                started.append(name)
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.1)
            with lock:
                running[0] -= 1
            return name
        return run

    names = [f"job{k}" for k in range(7)]
    bench.side_by_side([(name, job(name)) for name in names], workers=1)
    assert started == names
    bench.side_by_side([(name, job(name)) for name in names], workers=3)
    assert peak[0] == 3


def test_a_failed_job_fails_the_bench_and_names_itself():
    def fails():
        raise MeasureError("ngspice failed in model_dac")

    for jobs in ([("dac", fails), ("sweep", lambda: 1)], [("sweep", lambda: 1), ("dac", fails)]):
        with pytest.raises(MeasureError, match="dac: ngspice failed in model_dac"):
            bench.side_by_side(jobs, workers=2)


def test_every_failure_is_reported_and_a_bug_keeps_its_type():
    # all three are running before any of them ends
    barrier = threading.Barrier(3, timeout=10)

    def measure_error():
        barrier.wait()
        raise MeasureError("no table")

    def bug():
        barrier.wait()
        return 1 / 0

    def passes():
        barrier.wait()
        return 2

    with pytest.raises(MeasureError) as raised:
        bench.side_by_side([("first", bug), ("second", passes), ("third", measure_error)],
                           workers=3)
    assert "first: ZeroDivisionError" in str(raised.value)
    assert "third: no table" in str(raised.value)
    assert "second" not in str(raised.value)


def test_jobs_not_started_are_cancelled_after_a_failure():
    ran = []

    def fails():
        raise MeasureError("broken")

    def later():
        ran.append(True)

    with pytest.raises(MeasureError, match="later: not run after a failure"):
        bench.side_by_side([("broken", fails), ("later", later)], workers=1)
    assert ran == []


def test_repeated_job_names_fail():
    with pytest.raises(ValueError):
        bench.side_by_side([("dac", lambda: 1), ("dac", lambda: 2)])


# ------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------
def test_mismatch_header_switches_every_corner_library(tmp_path):
    plain = tmp_path / "header.spice"
    plain.write_text(HEADER)
    lines = bench.mismatch_header(tmp_path, plain).read_text().splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert plain.read_text() == HEADER


def test_mismatch_header_without_corner_libraries_fails(tmp_path):
    plain = tmp_path / "header.spice"
    plain.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(MeasureError):
        bench.mismatch_header(tmp_path, plain)


def fake_ngspice(tmp_path, monkeypatch, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho 'run done'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    plain = tmp_path / "header.spice"
    plain.write_text("* environment header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(plain))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_simulate_takes_the_header_it_is_given(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0)
    own = tmp_path / "own.spice"
    own.write_text("* own header\n")

    main_bench.simulate(tmp_path, "plain", "title", ["R1 a 0 1"])
    main_bench.simulate(tmp_path, "own", "title", ["R1 a 0 1"], header=own)
    assert (tmp_path / "plain.sp").read_text().splitlines()[:3] == ["title", "* environment header",
                                                                   "* cells"]
    assert (tmp_path / "own.sp").read_text().splitlines()[:3] == ["title", "* own header", "* cells"]
    assert os.environ["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")


def test_simulate_fails_when_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 1)
    with pytest.raises(MeasureError, match="ngspice failed in broken"):
        main_bench.simulate(tmp_path, "broken", "title", ["R1 a 0 1"])
