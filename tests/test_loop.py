# ------------------------------------------------------------------
# test_loop.py  phase margin and settling
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.loop import phase_margin_deg, settling_error_pct
from measure.waveform import MeasureError


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_two_pole_margin():
    # unity near 1 MHz with a second pole there gives about 52 degrees
    frequency = np.logspace(2, 9, 2001)
    loop_gain = two_pole(frequency, 1000, 1e3, 1.272e6)
    crossing = frequency[np.argmin(abs(abs(loop_gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1.272e6))
    assert phase_margin_deg(frequency, loop_gain) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_margin_orders_by_second_pole():
    frequency = np.logspace(2, 9, 2001)
    far = phase_margin_deg(frequency, two_pole(frequency, 1000, 1e3, 1e7))
    near = phase_margin_deg(frequency, two_pole(frequency, 1000, 1e3, 3e5))
    assert far > 80 > 40 > near


def test_positive_feedback_fails():
    frequency = np.logspace(2, 9, 201)
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_no_crossing_fails():
    frequency = np.logspace(2, 4, 201)
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def test_settling_of_first_order_step():
    t = np.linspace(0, 200e-9, 20001)
    tau = 5e-9
    x = 0.9 - 0.12 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / tau))
    error = settling_error_pct(t, x, 10e-9, 30e-9, 150e-9, 200e-9, average=1e-12)
    assert error == pytest.approx(100 * np.exp(-4), rel=0.01)


def test_settling_of_dip_with_ripple():
    # a dip of 0.4 V that recovers with 4 ns, under 5 mV of carrier ripple
    t = np.linspace(0, 100e-9, 200001)
    after = np.clip(t - 5e-9, 0, None)
    dip = 0.4 * (after / 2e-9) * np.exp(1 - after / 2e-9) * (t > 5e-9)
    ripple = 0.005 * np.sin(2 * np.pi * 10.96e9 * t)
    x = 0.78 - dip + ripple
    error = settling_error_pct(t, x, 5e-9, 25e-9, 60e-9, 100e-9)
    u = np.linspace(20e-9, 21e-9, 1001) / 2e-9
    left = 0.4 * np.mean(u * np.exp(1 - u))
    expected = 100 * left / (0.4 + 0.005)
    assert error == pytest.approx(expected, rel=0.05)
    assert error < 3


def test_no_excursion_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        settling_error_pct(t, 0.78 + 0 * t, 5e-9, 25e-9, 60e-9, 100e-9)


def test_swing_margin_takes_the_nearer_end():
    from measure.loop import swing_margin
    assert swing_margin(0.3, 1.2, 0.1, 0.2) == pytest.approx(0.2)
    assert swing_margin(0.9, 1.2, 0.2, 0.1) == pytest.approx(0.2)
    assert swing_margin(0.15, 1.2, 0.2, 0.1) == pytest.approx(-0.05)


def test_swing_margin_refuses_garbled_levels():
    from measure.loop import swing_margin
    with pytest.raises(MeasureError):
        swing_margin(0.3, 1.2, 0.0, 0.2)
    with pytest.raises(MeasureError):
        swing_margin(1.5, 1.2, 0.1, 0.1)
