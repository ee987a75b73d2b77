# ------------------------------------------------------------------
# test_lo_path.py  quad port phases, drive modulation and settling
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.lo_path import (SEQUENCE, envelope, modulation_rejection_db, port_phasors,
                             quadrature_error_deg, settle_time)
from measure.waveform import MeasureError

F_LO = 5.48e9
T_START, T_STOP = 22e-9, 22e-9 + 137 / F_LO


@pytest.fixture
def t():
    return np.linspace(0, 60e-9, 240001)


def ports(t, lags_deg, amplitudes=(0.45, 0.45, 0.45, 0.45)):
    return {name: amplitude * np.cos(2 * np.pi * F_LO * t - np.radians(lag))
            for name, lag, amplitude in zip(SEQUENCE, lags_deg, amplitudes)}


# ------------------------------------------------------------------
# Quad port phases
# ------------------------------------------------------------------
def test_ideal_sequence_has_no_error(t):
    phasors = port_phasors(t, ports(t, (0, 90, 180, 270)), F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) == pytest.approx(0, abs=0.01)


def test_common_rotation_is_removed(t):
    phasors = port_phasors(t, ports(t, (37, 127, 217, 307)), F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) == pytest.approx(0, abs=0.01)


def test_one_port_late_by_two_degrees(t):
    # the mean moves by a quarter of the skew, so the late port reads 1.5
    phasors = port_phasors(t, ports(t, (0, 92, 180, 270)), F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) == pytest.approx(1.5, abs=0.01)


def test_skew_in_either_direction_and_either_port(t):
    early = quadrature_error_deg(port_phasors(t, ports(t, (0, 90, 176, 270)), F_LO, T_START, T_STOP))
    late = quadrature_error_deg(port_phasors(t, ports(t, (4, 90, 180, 270)), F_LO, T_START, T_STOP))
    assert early == pytest.approx(3.0, abs=0.01)
    assert late == pytest.approx(3.0, abs=0.01)


def test_amplitudes_do_not_enter_the_error(t):
    waves = ports(t, (0, 90, 180, 270), amplitudes=(0.40, 0.50, 0.45, 0.41))
    phasors = port_phasors(t, waves, F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) == pytest.approx(0, abs=0.01)
    assert [abs(p) for p in phasors] == pytest.approx([0.40, 0.50, 0.45, 0.41], abs=1e-4)


def test_reversed_sequence_is_a_large_error(t):
    # lq_p leading li_p is the image side
    phasors = port_phasors(t, ports(t, (0, -90, 180, 90)), F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) > 80


def test_chain_on_the_wrong_phase_is_a_large_error(t):
    # lq_p fed from the lq_n side, both at 270 degrees
    phasors = port_phasors(t, ports(t, (0, 270, 180, 270)), F_LO, T_START, T_STOP)
    assert quadrature_error_deg(phasors) > 80


def test_missing_port_fails(t):
    waves = ports(t, (0, 90, 180, 270))
    del waves["lq_n"]
    with pytest.raises(MeasureError):
        port_phasors(t, waves, F_LO, T_START, T_STOP)


def test_dead_port_fails(t):
    waves = ports(t, (0, 90, 180, 270))
    waves["li_n"] = 0 * t
    with pytest.raises(MeasureError):
        quadrature_error_deg(port_phasors(t, waves, F_LO, T_START, T_STOP))


def test_window_of_partial_periods_fails(t):
    with pytest.raises(MeasureError):
        port_phasors(t, ports(t, (0, 90, 180, 270)), F_LO, T_START, T_START + 12.5e-9)


# ------------------------------------------------------------------
# Drive modulation by the supply tone
# ------------------------------------------------------------------
WINDOW_30M = (22e-9, 22e-9 + 1 / 30e6)


def modulated(t, depth, amplitude=0.45):
    """A port whose amplitude carries depth (relative) at 30 MHz, with a DC
    level that also moves at 30 MHz, under a 10 mV supply tone."""
    supply = 1.08 + 0.01 * np.sin(2 * np.pi * 30e6 * t)
    envelope = amplitude * (1 + depth * np.sin(2 * np.pi * 30e6 * t + 0.4))
    port = 0.002 * np.sin(2 * np.pi * 30e6 * t) + envelope * np.cos(2 * np.pi * F_LO * t)
    return supply, port


def test_envelope_of_steady_carrier(t):
    grid, amplitude = envelope(t, 0.45 * np.cos(2 * np.pi * F_LO * t + 1.0), F_LO, *WINDOW_30M)
    assert np.max(np.abs(amplitude - 0.45)) < 0.0005


def test_rejection_of_known_modulation(t):
    # 0.1 % of 0.45 V is 0.45 mV against 10 mV, 26.9 dB
    supply, port = modulated(t, 0.001)
    value = modulation_rejection_db(t, supply, port, 30e6, F_LO, *WINDOW_30M)
    assert value == pytest.approx(20 * np.log10(0.01 / 0.00045), abs=0.2)


def test_rejection_orders_with_the_depth(t):
    supply, shallow = modulated(t, 0.0005)
    _, deep = modulated(t, 0.005)
    low = modulation_rejection_db(t, supply, deep, 30e6, F_LO, *WINDOW_30M)
    high = modulation_rejection_db(t, supply, shallow, 30e6, F_LO, *WINDOW_30M)
    assert high - low == pytest.approx(20.0, abs=0.3)


def test_level_shift_is_not_modulation(t):
    # the 2 mV DC wander alone leaves the amplitude steady
    supply, port = modulated(t, 0.0)
    assert modulation_rejection_db(t, supply, port, 30e6, F_LO, *WINDOW_30M) > 90


def test_steady_carrier_without_any_tone_fails(t):
    supply = 1.08 + 0.01 * np.sin(2 * np.pi * 30e6 * t)
    port = 0.45 * np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError):
        modulation_rejection_db(t, supply, port, 30e6, F_LO, *WINDOW_30M)


def test_missing_supply_tone_fails(t):
    _, port = modulated(t, 0.001)
    with pytest.raises(MeasureError):
        modulation_rejection_db(t, 1.08 + 0 * t, port, 30e6, F_LO, *WINDOW_30M)


def test_envelope_needs_a_period_before_the_window(t):
    supply, port = modulated(t, 0.001)
    with pytest.raises(MeasureError):
        modulation_rejection_db(t, supply, port, 30e6, F_LO, 0.0, 1 / 30e6)


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------
def test_settle_time_of_first_order_rise(t):
    x = 0.87 * (1 - np.exp(-np.clip(t - 1e-9, 0, None) / 2e-9))
    # within 2 % after ln(50) time constants
    assert settle_time(t, x, 0.87, 0.02, 0.0, 20e-9) == pytest.approx(1e-9 + 2e-9 * np.log(50),
                                                                     abs=0.02e-9)


def test_settle_time_of_late_dip(t):
    x = 0.87 - 0.1 * ((t > 8e-9) & (t < 9e-9))
    assert settle_time(t, x, 0.87, 0.02, 0.0, 20e-9) == pytest.approx(9e-9, abs=0.01e-9)


def test_unsettled_drive_fails(t):
    x = 0.5 + 0 * t
    with pytest.raises(MeasureError):
        settle_time(t, x, 0.87, 0.02, 0.0, 20e-9)
