# ------------------------------------------------------------------
# test_iq.py  I/Q balance, image rejection and pair bench figures
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure import bench, iq
from measure.waveform import MeasureError
from tests.test_bench import write_table


def tone(amplitude, phase_deg, frequency=bench.F_IF):
    return amplitude * np.exp(1j * np.radians(phase_deg))


# ------------------------------------------------------------------
# Phase, gain and image
# ------------------------------------------------------------------
@pytest.mark.parametrize("q_phase, error", [(90, 0), (93, 3), (87, -3), (120, 30), (60, -30)])
def test_phase_error_from_the_quadrature_lead(q_phase, error):
    assert iq.phase_error_deg(tone(1, 10), tone(1, 10 + q_phase)) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("q_phase", [-90, 270, -89])
def test_q_lagging_is_a_half_turn_error(q_phase):
    assert abs(iq.phase_error_deg(tone(1, 0), tone(1, q_phase))) == pytest.approx(180, abs=1.01)


@pytest.mark.parametrize("i_amp, q_amp, ratio", [(1.0, 1.1, 1.1), (1.1, 1.0, 1 / 1.1)])
def test_gain_ratio_in_both_orders(i_amp, q_amp, ratio):
    assert iq.gain_ratio(tone(i_amp, 0), tone(q_amp, 90)) == pytest.approx(ratio)
    assert iq.gain_imbalance_db(tone(i_amp, 0), tone(q_amp, 90)) == pytest.approx(
        20 * np.log10(ratio))


def test_image_rejection_of_phase_error_alone():
    # 2 degrees with equal gains: cot^2(1 degree), 35.2 dB
    expected = 10 * np.log10(1 / np.tan(np.radians(1)) ** 2)
    assert iq.image_rejection_db(1.0, 2.0) == pytest.approx(expected, abs=1e-6)
    assert iq.image_rejection_db(1.0, -2.0) == pytest.approx(expected, abs=1e-6)


def test_image_rejection_of_gain_error_alone():
    # 0.5 dB with no phase error: ((1 + g) / (1 - g))^2, 30.8 dB
    g = 10 ** (0.5 / 20)
    expected = 20 * np.log10((1 + g) / (g - 1))
    assert iq.image_rejection_db(g, 0.0) == pytest.approx(expected, abs=1e-6)
    assert iq.image_rejection_db(1 / g, 0.0) == pytest.approx(expected, abs=1e-6)


def test_swapped_pair_rejects_nothing():
    assert iq.image_rejection_db(1.05, 180.0) < -30


def test_balanced_pair_and_dead_channel_fail():
    with pytest.raises(MeasureError):
        iq.image_rejection_db(1.0, 0.0)
    with pytest.raises(MeasureError):
        iq.gain_ratio(tone(1, 0), 0j)


@pytest.mark.parametrize("value, reference, pct", [(1.05, 1.0, 5.0), (1.0, 1.05, -4.7619)])
def test_deviation_in_both_orders(value, reference, pct):
    assert iq.deviation_pct(value, reference) == pytest.approx(pct, abs=1e-3)


# ------------------------------------------------------------------
# Pair bench figures
# ------------------------------------------------------------------
RF_HALF = 14.142e-3


def pair_tables(folder, gain_i=4.0, gain_q=4.2, q_phase=90.0, quad=(1.0e-3, 1.0e-3),
                single=1.0e-3, stop=bench.WINDOW[1], ports=(0.45, 0.44, 0.46, 0.43),
                leak=(1e-4, 2e-4)):
    t = np.arange(0, stop + 1e-12, 2e-12)
    rf = RF_HALF * np.cos(2 * np.pi * bench.F_RF * t)
    vdd = 1.2 + 0.01 * np.sin(2 * np.pi * bench.F_TONE * t)
    amplitude = 2 * RF_HALF
    if_i = gain_i * amplitude * np.cos(2 * np.pi * bench.F_IF * t)
    if_q = gain_q * amplitude * np.cos(2 * np.pi * bench.F_IF * t + np.radians(q_phase))
    leak_i = leak[0] * np.sin(2 * np.pi * bench.F_TONE * t)
    leak_q = leak[1] * np.sin(2 * np.pi * bench.F_TONE * t)
    lo = [a * np.cos(2 * np.pi * bench.F_LO * t + k * np.pi / 2) for k, a in enumerate(ports)]
    columns = {
        "time": t, "v(ifi_p)": 0.7 + (if_i + leak_i) / 2, "v(ifi_n)": 0.7 - (if_i + leak_i) / 2,
        "v(ifq_p)": 0.7 + (if_q + leak_q) / 2, "v(ifq_n)": 0.7 - (if_q + leak_q) / 2,
        "v(rf_p)": rf, "v(rf_n)": -rf, "v(vdd)": vdd, "i(vdd)": -0.02 + 0 * t,
        "li_p": lo[0], "lq_p": lo[1], "li_n": lo[2], "lq_n": lo[3],
        "vb_lo_i": 0.25 + 0 * t, "vb_lo_q": 0.30 + 0 * t, "quad_i": quad[0] + 0 * t,
        "quad_q": quad[1] + 0 * t, "vdsat_low_i": 0.10 + 0 * t, "vdsat_high_i": -0.15 + 0 * t,
        "vdsat_low_q": 0.10 + 0 * t, "vdsat_high_q": -0.15 + 0 * t,
    }
    write_table(folder / "iq.dat", columns)
    t_ref = np.arange(0, bench.QUAD_WINDOW[1] + 1e-10, 1e-11)
    write_table(folder / "iq_reference.dat", {"time": t_ref, "v(vdd)": 1.2 + 0 * t_ref,
                                              "vb_lo": 0.25 + 0 * t_ref, "quad": single + 0 * t_ref})
    return folder / "iq.dat", folder / "iq_reference.dat"


def test_pair_figures_known_answer(tmp_path):
    figures = bench.iq_figures(*pair_tables(tmp_path, gain_i=4.0, gain_q=4.4, q_phase=92.0))
    assert figures["cg_i_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(20 * np.log10(4.4), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(20 * np.log10(1.1), abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(iq.image_rejection_db(1.1, 2.0), abs=0.01)
    assert figures["supply_rejection_i_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["supply_rejection_q_db"] == pytest.approx(20 * np.log10(0.01 / 2e-4), abs=0.01)
    assert figures["lo_amplitude_mv"] == pytest.approx(430.0, abs=0.5)
    assert figures["vb_lo_i_v"] == pytest.approx(0.25)
    assert figures["vb_lo_q_v"] == pytest.approx(0.30)
    # margin to the nearer end: 0.25 - 0.10 for I, 0.30 - 0.10 for Q
    assert figures["loop_margin_i_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["loop_margin_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(24.0, rel=1e-3)


def test_swapped_q_fails_image_rejection(tmp_path):
    figures = bench.iq_figures(*pair_tables(tmp_path, q_phase=-90.0, gain_q=4.1))
    assert figures["phase_error_deg"] == pytest.approx(180.0, abs=0.01)
    assert figures["image_rejection_db"] < 0


@pytest.mark.parametrize("quad, worst", [((1.06e-3, 0.98e-3), 6.0), ((0.98e-3, 1.06e-3), 6.0),
                                         ((0.93e-3, 1.02e-3), 7.0)])
def test_quad_deviation_is_the_worse_channel(tmp_path, quad, worst):
    figures = bench.iq_figures(*pair_tables(tmp_path, quad=quad))
    assert figures["quad_deviation_pct"] == pytest.approx(worst, abs=1e-3)
    assert figures["quad_deviation_i_pct"] == pytest.approx(100 * (quad[0] / 1e-3 - 1), abs=1e-3)


def test_short_or_missing_pair_record_fails(tmp_path):
    pair, reference = pair_tables(tmp_path, stop=100e-9)
    with pytest.raises(MeasureError, match="before"):
        bench.iq_figures(pair, reference)
    with pytest.raises(MeasureError, match="no such"):
        bench.iq_figures(tmp_path / "none.dat", reference)


def test_reference_without_current_fails(tmp_path):
    pair, reference = pair_tables(tmp_path, single=0.0)
    with pytest.raises(MeasureError, match="not positive"):
        bench.iq_figures(pair, reference)
