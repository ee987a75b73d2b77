# ------------------------------------------------------------------
# test_lo_path.py  quad port phases, rail rejection and settling
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.lo_path import (SEQUENCE, period_average, port_phasors, quadrature_error_deg,
                             rejection_db, settle_time)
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
# Rail rejection
# ------------------------------------------------------------------
WINDOW_30M = (22e-9, 22e-9 + 1 / 30e6)


def rail_case(t, rail_tone, ripple=0.02):
    supply = 1.08 + 0.01 * np.sin(2 * np.pi * 30e6 * t)
    rail = (0.95 + rail_tone * np.sin(2 * np.pi * 30e6 * t + 0.7)
            + ripple * np.cos(2 * np.pi * 2 * F_LO * t))
    return supply, rail


def test_rejection_of_known_tone(t):
    supply, rail = rail_case(t, 0.01 / 31.6228)
    value = rejection_db(t, supply, rail, 30e6, F_LO, *WINDOW_30M)
    assert value == pytest.approx(30.0, abs=0.05)


def test_rejection_orders_with_the_rail_tone(t):
    supply, weak = rail_case(t, 0.0001)
    _, strong = rail_case(t, 0.001)
    assert rejection_db(t, supply, weak, 30e6, F_LO, *WINDOW_30M) == pytest.approx(40.0, abs=0.05)
    assert rejection_db(t, supply, strong, 30e6, F_LO, *WINDOW_30M) == pytest.approx(20.0, abs=0.05)


def test_carrier_ripple_is_removed(t):
    # 20 mV of ripple at twice the LO against 0.1 mV of tone
    grid, smooth = period_average(t, rail_case(t, 0.0001)[1], 1 / F_LO, *WINDOW_30M)
    assert np.max(np.abs(smooth - 0.95)) < 0.00011


def test_rail_without_tone_fails(t):
    supply = 1.08 + 0 * t
    with pytest.raises(MeasureError):
        rejection_db(t, supply, 0.95 + 0 * t, 30e6, F_LO, *WINDOW_30M)


def test_rejection_needs_a_period_before_the_window(t):
    supply, rail = rail_case(t, 0.001)
    with pytest.raises(MeasureError):
        rejection_db(t, supply, rail, 30e6, F_LO, 0.0, 1 / 30e6)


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


def test_unsettled_rail_fails(t):
    x = 0.5 + 0 * t
    with pytest.raises(MeasureError):
        settle_time(t, x, 0.87, 0.02, 0.0, 20e-9)
