# ------------------------------------------------------------------
# test_bench.py  bench figures from waveform files
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure import bench
from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
PINS = ("v(sign)", "v(half)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def code_table(path, levels):
    t = np.linspace(0, 10e-9, 11)
    columns = {"time": t, "v(vdd)": 1.2 + 0 * t}
    columns.update({pin: level + 0 * t for pin, level in zip(PINS, levels)})
    write_table(path, columns)


def test_positive_code(tmp_path):
    code_table(tmp_path / "cal.dat", [1.2, 1.2, 0, 1.2, 0, 0, 1.2])
    assert bench.trim_code(tmp_path / "cal.dat") == (9, True, True)


def test_negative_code(tmp_path):
    code_table(tmp_path / "cal.dat", [0, 1.2, 1.2, 0, 0, 1.2, 0])
    assert bench.trim_code(tmp_path / "cal.dat") == (-18, False, True)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench.main(["cal", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_short_run_fails(tmp_path):
    t = np.linspace(0, 100e-9, 101)
    zero = 0 * t
    write_table(tmp_path / "main.dat", {"time": t, "v(if_p)": zero, "v(if_n)": zero,
                                        "v(rf_p)": zero, "v(rf_n)": zero, "v(vdd)": zero,
                                        "i(vdd)": zero})
    with pytest.raises(MeasureError, match="before"):
        bench.main_figures(tmp_path / "main.dat")


# ------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------
def test_timing_include_is_current():
    with open(ROOT / "benches/include/timing.inc") as handle:
        assert handle.read() == bench.timing_include(), "run make timing"


@pytest.mark.parametrize("start_up, times", [
    (100e-9, (103e-9, 270e-9, 383e-9, 550e-9)),
    (20e-9, (23e-9, 190e-9, 223e-9, 390e-9))])
def test_search_schedule(monkeypatch, start_up, times):
    monkeypatch.setattr(bench, "START_UP", start_up)
    schedule = bench.cal_offset_schedule()
    found = [schedule[name] for name in ("release_plus", "switch", "release_minus", "stop")]
    assert found == pytest.approx(times, abs=1e-15)


@pytest.mark.parametrize("release", [109.5e-9, 110.5e-9, 90.2e-9])
def test_release_near_a_falling_edge_is_refused(release):
    with pytest.raises(ValueError, match="falling clock edge"):
        bench.search_end(release)


# ------------------------------------------------------------------
# Calibration with planted offsets
# ------------------------------------------------------------------
def cal_offset_table(path, first, second, release_shift=0.0):
    """Both searches in one record, each as (offset before, residual, cycles) in mV."""
    schedule = bench.cal_offset_schedule()
    t = np.linspace(0, schedule["stop"], int(round(schedule["stop"] / 10e-12)) + 1)
    clk = np.where((t % 20e-9) < 10e-9, 1.2, 0.0)
    rst_n, done, difference = 0 * t, 0 * t, 0 * t
    spans = ((schedule["release_plus"] + release_shift, 0.0, schedule["switch"]),
             (schedule["release_minus"], schedule["switch"], schedule["stop"] + 1e-9))
    for (release, start, end), (before_mv, residual_mv, cycles) in zip(spans, (first, second)):
        done_at = bench.first_fall_after(release) + (cycles - 1) * 20e-9 + 0.2e-9
        inside = (t >= start) & (t < end)
        rst_n[inside & (t >= release)] = 1.2
        done[inside & (t >= done_at)] = 1.2
        difference[inside] = np.where(t[inside] < done_at, before_mv, residual_mv) * 1e-3
    write_table(path, {"time": t, "v(if_p)": 0.76 + difference / 2,
                       "v(if_n)": 0.76 - difference / 2, "v(clk)": clk, "v(rst_n)": rst_n,
                       "v(stop)": done, "v(vdd)": 1.2 + 0 * t})


@pytest.mark.parametrize("plus, minus", [((38.4, 0.7, 6), (-36.9, -1.3, 5)),
                                         ((37.2, -2.6, 5), (-39.1, 0.4, 6))])
def test_planted_offsets_by_sign(tmp_path, plus, minus):
    cal_offset_table(tmp_path / "cal_offset.dat", plus, minus)
    figures = bench.cal_offset_figures(tmp_path)
    assert figures["cycles_plus"] == plus[2]
    assert figures["cycles_minus"] == minus[2]
    assert figures["residual_plus_mv"] == pytest.approx(abs(plus[1]), abs=0.01)
    assert figures["residual_minus_mv"] == pytest.approx(abs(minus[1]), abs=0.01)
    assert figures["offset_before_plus_mv"] == pytest.approx(plus[0], abs=0.01)
    assert figures["offset_before_minus_mv"] == pytest.approx(minus[0], abs=0.01)


def test_plant_of_wrong_sign_fails(tmp_path):
    cal_offset_table(tmp_path / "cal_offset.dat", (38.4, 0.7, 6), (2.1, 0.4, 6))
    with pytest.raises(MeasureError, match="minus plant"):
        bench.cal_offset_figures(tmp_path)

    cal_offset_table(tmp_path / "cal_offset.dat", (-36.9, 0.4, 6), (38.4, 0.7, 6))
    with pytest.raises(MeasureError, match="plus plant"):
        bench.cal_offset_figures(tmp_path)


def test_record_with_one_search_fails(tmp_path):
    cal_offset_table(tmp_path / "cal_offset.dat", (38.4, 0.7, 6), (-36.9, -1.3, 5))
    table = bench.read_table(tmp_path / "cal_offset.dat")
    release_minus = bench.cal_offset_schedule()["release_minus"]
    table["v(rst_n)"] = np.where(table["time"] < release_minus, table["v(rst_n)"], 0.0)
    write_table(tmp_path / "cal_offset.dat", table)
    with pytest.raises(MeasureError, match="1 searches"):
        bench.cal_offset_figures(tmp_path)


def test_release_off_the_schedule_fails(tmp_path):
    cal_offset_table(tmp_path / "cal_offset.dat", (38.4, 0.7, 6), (-36.9, -1.3, 5),
                     release_shift=-4e-9)
    with pytest.raises(MeasureError, match="timing.inc"):
        bench.cal_offset_figures(tmp_path)


def test_search_without_time_for_the_residual_fails(tmp_path):
    cal_offset_table(tmp_path / "cal_offset.dat", (38.4, 0.7, 6), (-36.9, -1.3, 8))
    with pytest.raises(MeasureError, match="minus search: too little time"):
        bench.cal_offset_figures(tmp_path)


def test_missing_or_short_cal_offset_record_fails(tmp_path, capsys):
    assert bench.main(["cal_offset", str(tmp_path)]) == 1
    assert "cal_offset.dat: no such waveform file" in capsys.readouterr().err

    cal_offset_table(tmp_path / "cal_offset.dat", (38.4, 0.7, 6), (-36.9, -1.3, 5))
    table = bench.read_table(tmp_path / "cal_offset.dat")
    keep = table["time"] < bench.cal_offset_schedule()["stop"] - 10e-9
    write_table(tmp_path / "cal_offset.dat", {name: column[keep] for name, column in table.items()})
    with pytest.raises(MeasureError, match="before"):
        bench.cal_offset_figures(tmp_path)


# ------------------------------------------------------------------
# Trim at codes 0, +31 and -31
# ------------------------------------------------------------------
KNEE = 1.2 - 0.2 * 0.99 ** (1 / 0.05)


def trim_folder(folder, levels, leaks):
    """One run a code: IF levels (if_p, if_n) and a 30 MHz leak on if_p, with
    values far off before the window."""
    t = np.linspace(0, bench.WINDOW[1], int(round(bench.WINDOW[1] / 50e-12)) + 1)
    tone = np.sin(2 * np.pi * 30e6 * t)
    for state in ("plus", "minus", "zero"):
        inside = t >= bench.WINDOW[0] - 1e-12
        if_p = np.where(inside, levels[state][0] + leaks[state] * tone, 1.1)
        if_n = np.where(inside, levels[state][1], 1.1)
        write_table(folder / f"trim_{state}.dat", {"time": t, "v(if_p)": if_p, "v(if_n)": if_n,
                                                   "v(vdd)": 1.2 + 0.01 * tone})

    voltage = np.linspace(0.3, 1.32, 511)
    current = 78.75e-6 * np.clip((1.2 - voltage) / 0.2, 0, 1) ** 0.05
    write_table(folder / "trim_compliance.dat", {"v-sweep": voltage, "i(vforce)": -current,
                                                 "v(fix_p)": 0.76 + 0 * voltage})


@pytest.mark.parametrize("levels, span, highest", [
    ({"plus": (0.754, 0.80), "minus": (0.83, 0.77), "zero": (0.78, 0.778)}, 48.0, 0.83),
    ({"plus": (0.75, 0.85), "minus": (0.80, 0.77), "zero": (0.78, 0.778)}, 28.0, 0.85)])
def test_trim_figures(tmp_path, levels, span, highest):
    trim_folder(tmp_path, levels, {"plus": 1e-4, "minus": 1e-4, "zero": 0.0})
    figures = bench.trim_figures(tmp_path)
    assert figures["span_mv"] == pytest.approx(span, abs=0.05)
    assert figures["headroom_mv"] == pytest.approx(1e3 * (KNEE - highest), abs=2)
    assert figures["rejection_full_code_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("leaks", [{"plus": 1e-4, "minus": 1e-5, "zero": 1e-3},
                                   {"plus": 1e-5, "minus": 1e-4, "zero": 1e-3}])
def test_rejection_is_the_worse_full_code(tmp_path, leaks):
    levels = {"plus": (0.75, 0.80), "minus": (0.83, 0.77), "zero": (0.78, 0.778)}
    trim_folder(tmp_path, levels, leaks)
    assert bench.trim_figures(tmp_path)["rejection_full_code_db"] == pytest.approx(40.0, abs=0.05)


def test_short_or_missing_trim_record_fails(tmp_path, capsys):
    assert bench.main(["trim", str(tmp_path)]) == 1
    assert "trim_zero.dat: no such waveform file" in capsys.readouterr().err

    trim_folder(tmp_path, {"plus": (0.75, 0.80), "minus": (0.83, 0.77), "zero": (0.78, 0.778)},
                {"plus": 1e-4, "minus": 1e-4, "zero": 0.0})
    table = bench.read_table(tmp_path / "trim_minus.dat")
    keep = table["time"] < bench.WINDOW[1] - 5e-9
    write_table(tmp_path / "trim_minus.dat", {name: column[keep] for name, column in table.items()})
    with pytest.raises(MeasureError, match="before"):
        bench.trim_figures(tmp_path)


# ------------------------------------------------------------------
# Common-mode loop at three LO states, running and under reset
# ------------------------------------------------------------------
STATES = ("lo_off", "lo_a", "lo_b")
STEMS = ("cmfb_ac", "cmfb_ac_a", "cmfb_ac_b")
MODES = {"running": "fast0", "reset": "fast1"}


def loop_table(path, second_pole):
    frequency = np.logspace(4, 10, 241)
    loop_gain = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / second_pole))
    write_table(path, {"frequency": frequency, "loop_re": loop_gain.real,
                       "loop_im": loop_gain.imag})


def step_table(path, vb_lo=0.25, vdsat_low=0.1, vdsat_high=-0.15, lo_half=0.43):
    t = np.linspace(0, 85e-9, 85001)
    after = np.clip(t - 5e-9, 0, None)
    cm = 0.76 - 0.1 * after / 2e-9 * np.exp(1 - after / 2e-9)
    lo_port = 2 * lo_half * np.sin(2 * np.pi * 5.48e9 * t)
    write_table(path, {"time": t, "cm": cm, "vb_lo": vb_lo + 0 * t, "v(vdd)": 1.2 + 0 * t,
                       "vdsat_low": vdsat_low + 0 * t, "vdsat_high": vdsat_high + 0 * t,
                       "lo_port": lo_port})


def split_table(path, split):
    write_table(path, {"scale": [0.0], "gate_split": [split]})


def loop_folder(folder, poles, reset_poles=(1e9, 1e9, 1e9), splits=(0.5, -0.5)):
    for mode, mode_poles in (("fast0", poles), ("fast1", reset_poles)):
        for stem, pole in zip(STEMS, mode_poles):
            loop_table(folder / f"{stem}_{mode}.dat", pole)
        split_table(folder / f"cmfb_split_a_{mode}.dat", splits[0])
        split_table(folder / f"cmfb_split_b_{mode}.dat", splits[1])
    step_table(folder / "cmfb_step.dat")


@pytest.mark.parametrize("poles, worst", [((3e7, 1e8, 4e6), "lo_b"),
                                          ((1e8, 4e6, 3e7), "lo_a"),
                                          ((4e6, 3e7, 1e8), "lo_off")])
def test_worst_margin_in_any_state(tmp_path, poles, worst):
    loop_folder(tmp_path, poles)
    figures = bench.cmfb_figures(tmp_path)
    margins = [figures[f"phase_margin_{mode}_{state}_deg"] for mode in MODES for state in STATES]
    assert figures["phase_margin_deg"] == min(margins)
    assert figures["phase_margin_deg"] == figures[f"phase_margin_running_{worst}_deg"]
    assert max(margins) - min(margins) > 30
    assert figures["vb_lo_v"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("running, reset, worst", [((1e9, 1e9, 1e9), (1e9, 4e6, 1e9), "reset_lo_a"),
                                                   ((1e9, 4e6, 1e9), (1e9, 1e9, 1e9), "running_lo_a")])
def test_worst_margin_in_either_mode(tmp_path, running, reset, worst):
    loop_folder(tmp_path, running, reset)
    figures = bench.cmfb_figures(tmp_path)
    assert figures["phase_margin_deg"] == figures[f"phase_margin_{worst}_deg"]
    assert figures["phase_margin_deg"] < 60


@pytest.mark.parametrize("vb_lo, expected_mv", [(0.25, 150.0), (0.9, 150.0), (0.5, 400.0)])
def test_ota_margin_to_the_nearer_end(tmp_path, vb_lo, expected_mv):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    step_table(tmp_path / "cmfb_step.dat", vb_lo=vb_lo)
    assert bench.cmfb_figures(tmp_path)["ota_margin_mv"] == pytest.approx(expected_mv, abs=1e-3)


def test_ota_output_in_triode_gives_a_negative_margin(tmp_path):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    step_table(tmp_path / "cmfb_step.dat", vb_lo=0.18, vdsat_low=0.2)
    assert bench.cmfb_figures(tmp_path)["ota_margin_mv"] == pytest.approx(-20.0, abs=1e-3)


def test_margin_value_of_one_state(tmp_path):
    # second pole at 10 MHz, unity at 0.786 of it
    loop_folder(tmp_path, (1e7, 1e9, 1e9))
    crossing = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    figures = bench.cmfb_figures(tmp_path)
    assert figures["phase_margin_running_lo_off_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["phase_margin_deg"] == figures["phase_margin_running_lo_off_deg"]


def test_settling_read_at_the_start_up_wait(tmp_path):
    # the step's error averaged over 1 ns from 5 + 20 ns, against its 0.1 V excursion
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    after = np.linspace(20e-9, 21e-9, 1001) / 2e-9
    expected = 100 * np.mean(after * np.exp(1 - after))
    assert bench.cmfb_figures(tmp_path)["cm_settle_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("lo_half", [0.43, 0.5])
def test_lo_port_amplitude_is_half_the_differential(tmp_path, lo_half):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    step_table(tmp_path / "cmfb_step.dat", lo_half=lo_half)
    assert bench.cmfb_figures(tmp_path)["lo_port_mv"] == pytest.approx(1e3 * lo_half, rel=1e-3)


def test_missing_lo_port_fails(tmp_path):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    table = read_table(tmp_path / "cmfb_step.dat")
    write_table(tmp_path / "cmfb_step.dat", {name: values for name, values in table.items()
                                             if name != "lo_port"})
    with pytest.raises(MeasureError, match="lo_port"):
        bench.cmfb_figures(tmp_path)


def test_missing_frozen_state_fails(tmp_path):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    (tmp_path / "cmfb_ac_b_fast1.dat").unlink()
    with pytest.raises(MeasureError, match="cmfb_ac_b_fast1.dat"):
        bench.cmfb_figures(tmp_path)


def test_frozen_state_without_crossing_fails(tmp_path):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    frequency = np.logspace(4, 5, 41)
    write_table(tmp_path / "cmfb_ac_a_fast0.dat", {"frequency": frequency,
                                                   "loop_re": 1000 + 0 * frequency,
                                                   "loop_im": 0 * frequency})
    with pytest.raises(MeasureError, match="cmfb_ac_a_fast0.dat"):
        bench.cmfb_figures(tmp_path)


@pytest.mark.parametrize("splits", [(0.5, 0.5), (-0.5, -0.5), (0.0, -0.5), (0.5, 0.0)])
def test_state_that_did_not_freeze_fails(tmp_path, splits):
    loop_folder(tmp_path, (3e7, 1e8, 4e6), splits=splits)
    with pytest.raises(MeasureError, match="did not freeze"):
        bench.cmfb_figures(tmp_path)


def test_missing_gate_split_fails(tmp_path):
    loop_folder(tmp_path, (3e7, 1e8, 4e6))
    (tmp_path / "cmfb_split_b_fast0.dat").unlink()
    with pytest.raises(MeasureError, match="cmfb_split_b_fast0.dat"):
        bench.cmfb_figures(tmp_path)

