# ------------------------------------------------------------------
# test_iq_cal.py  pair calibration figures from synthetic records
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from measure import bench
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 20e-9
LEVEL = 0.76


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def iq_cal_columns(channel_i, channel_q, release=bench.IQ_CAL_RELEASE, stop=bench.IQ_CAL_STOP):
    """One record of both searches, each channel as (offset before, residual, cycles) in mV.

    done rises just after the falling clock edge that ends the search, and
    the differential offset steps from its value before to the residual there.
    """
    t = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    columns = {"time": t, "v(clk)": np.where((t % PERIOD) < PERIOD / 2, VDD, 0.0),
               "v(rst_n)": np.where(t >= release, VDD, 0.0), "v(vdd)": VDD + 0 * t}
    for channel, (before_mv, residual_mv, cycles) in zip(("i", "q"), (channel_i, channel_q)):
        done_at = bench.first_fall_after(release) + (cycles - 1) * PERIOD + 0.2e-9
        difference = 1e-3 * np.where(t < done_at, before_mv, residual_mv)
        columns[f"v(if{channel}_p)"] = LEVEL + difference / 2
        columns[f"v(if{channel}_n)"] = LEVEL - difference / 2
        columns[f"v(stop{channel})"] = np.where(t >= done_at, VDD, 0.0)
    return columns


def iq_cal_record(folder, channel_i, channel_q, **times):
    write_table(folder / "iq_cal.dat", iq_cal_columns(channel_i, channel_q, **times))


# ------------------------------------------------------------------
# Figures of each channel
# ------------------------------------------------------------------
@pytest.mark.parametrize("channel_i, channel_q", [((24.6, 0.7, 6), (-11.3, -2.4, 5)),
                                                  ((-11.3, -2.4, 5), (24.6, 0.7, 6))])
def test_figures_by_channel(tmp_path, channel_i, channel_q):
    iq_cal_record(tmp_path, channel_i, channel_q)
    figures = bench.iq_cal_figures(tmp_path)
    for channel, (before_mv, residual_mv, cycles) in (("i", channel_i), ("q", channel_q)):
        assert figures[f"cycles_{channel}"] == cycles
        assert figures[f"residual_{channel}_mv"] == pytest.approx(abs(residual_mv), abs=0.01)
        assert figures[f"offset_before_{channel}_mv"] == pytest.approx(before_mv, abs=0.01)


def test_figures_are_printed_by_name(tmp_path, capsys):
    iq_cal_record(tmp_path, (24.6, 0.7, 6), (-11.3, -2.4, 7))
    assert bench.main(["iq_cal", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"{name}_{channel}{unit}" for channel in ("i", "q")
                            for name, unit in (("cycles", ""), ("residual", "_mv"),
                                               ("offset_before", "_mv"))}
    assert float(printed["cycles_q"]) == 7
    assert float(printed["residual_q_mv"]) == pytest.approx(2.4, abs=0.01)


# ------------------------------------------------------------------
# Records that must not pass
# ------------------------------------------------------------------
@pytest.mark.parametrize("vector", ["v(stopq)", "v(ifi_n)", "v(clk)"])
def test_missing_vector_fails(tmp_path, vector):
    columns = iq_cal_columns((24.6, 0.7, 6), (-11.3, -2.4, 5))
    del columns[vector]
    write_table(tmp_path / "iq_cal.dat", columns)
    with pytest.raises(MeasureError, match=re.escape(vector)):
        bench.iq_cal_figures(tmp_path)


def test_missing_or_short_record_fails(tmp_path, capsys):
    assert bench.main(["iq_cal", str(tmp_path)]) == 1
    assert "iq_cal.dat: no such waveform file" in capsys.readouterr().err

    iq_cal_record(tmp_path, (24.6, 0.7, 6), (-11.3, -2.4, 5), stop=bench.IQ_CAL_STOP - 10e-9)
    with pytest.raises(MeasureError, match="before"):
        bench.iq_cal_figures(tmp_path)


@pytest.mark.parametrize("shift", [-4e-9, 4e-9, PERIOD])
def test_release_off_the_schedule_fails(tmp_path, shift):
    iq_cal_record(tmp_path, (24.6, 0.7, 6), (-11.3, -2.4, 5),
                  release=bench.IQ_CAL_RELEASE + shift)
    with pytest.raises(MeasureError, match="t_release"):
        bench.iq_cal_figures(tmp_path)


def test_search_that_never_ends_fails(tmp_path):
    columns = iq_cal_columns((24.6, 0.7, 6), (-11.3, -2.4, 5))
    columns["v(stopq)"] = 0 * columns["time"]
    write_table(tmp_path / "iq_cal.dat", columns)
    with pytest.raises(MeasureError, match="channel Q: done never rises"):
        bench.iq_cal_figures(tmp_path)


def test_search_without_time_for_the_residual_fails(tmp_path):
    iq_cal_record(tmp_path, (24.6, 0.7, 8), (-11.3, -2.4, 5))
    with pytest.raises(MeasureError, match="channel I: too little time"):
        bench.iq_cal_figures(tmp_path)


# ------------------------------------------------------------------
# Deck times
# ------------------------------------------------------------------
def spice_seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_deck_times_follow_the_schedule():
    lines = (ROOT / "benches/iq_cal.sp").read_text().splitlines()
    parameters = " ".join(line for line in lines if line.startswith(".param"))
    values = dict(re.findall(r"\b(lo_start|t_release|t_stop)=(\S+)", parameters))
    assert spice_seconds(values["lo_start"]) == pytest.approx(bench.POWER_UP, abs=1e-15)
    assert spice_seconds(values["t_release"]) == pytest.approx(bench.IQ_CAL_RELEASE, abs=1e-15)
    assert spice_seconds(values["t_stop"]) == pytest.approx(bench.IQ_CAL_STOP, abs=1e-15)
    bench.check_release(bench.IQ_CAL_RELEASE)


@pytest.mark.parametrize("codes", [((1.2, 0, 1.2, 0, 0, 1.2, 1.2), (0, 1.2, 0, 0, 1.2, 0, 0)),
                                   ((0, 1.2, 0, 0, 1.2, 0, 0), (1.2, 0, 1.2, 0, 0, 1.2, 1.2))])
def test_trim_code_of_each_channel(tmp_path, codes):
    t = np.linspace(0, 10e-9, 11)
    columns = {"time": t, "v(vdd)": 1.2 + 0 * t}
    for channel, levels in zip(("i", "q"), codes):
        columns.update({pin: level + 0 * t for pin, level in zip(bench.code_pins(channel), levels)})
    write_table(tmp_path / "iq_cal.dat", columns)
    expected = {(1.2, 0, 1.2, 0, 0, 1.2, 1.2): (19, True, False),
                (0, 1.2, 0, 0, 1.2, 0, 0): (-4, False, True)}
    for channel, levels in zip(("i", "q"), codes):
        assert bench.trim_code(tmp_path / "iq_cal.dat", channel) == expected[levels]


def test_trim_code_of_a_missing_channel_fails(tmp_path):
    t = np.linspace(0, 10e-9, 11)
    columns = {"time": t, "v(vdd)": 1.2 + 0 * t}
    columns.update({pin: 0 * t for pin in bench.code_pins("i")})
    write_table(tmp_path / "iq_cal.dat", columns)
    with pytest.raises(MeasureError, match="missing"):
        bench.trim_code(tmp_path / "iq_cal.dat", "q")
