# ------------------------------------------------------------------
# test_two_tone.py  third-order intercept
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.two_tone import half_amplitude, intercept_dbm, products, tone_amplitudes
from measure.waveform import MeasureError

F_ONE, F_TWO, F_LO = 5.52e9, 5.54e9, 5.48e9
WINDOW = (20e-9, 120e-9)


def cubic_run(a1, a3, amplitude, skew=1.0):
    """IF tones through y = a1 x + a3 x^3, on a grid fine enough for 80 MHz."""
    t = np.linspace(0, 120e-9, 24001)
    x = amplitude * (np.cos(2 * np.pi * 40e6 * t) + skew * np.cos(2 * np.pi * 60e6 * t))
    return t, a1 * x + a3 * x**3


def test_products_of_the_plan():
    plan = products(F_ONE, F_TWO, F_LO)
    assert plan["tones"] == pytest.approx((40e6, 60e6))
    assert plan["im3"] == pytest.approx((20e6, 80e6))


def test_available_power_to_source_amplitude():
    assert half_amplitude(0) == pytest.approx(0.4472, rel=1e-3)
    assert half_amplitude(-30) == pytest.approx(14.14e-3, rel=1e-3)


def test_known_cubic_gives_its_intercept():
    # input-referred intercept amplitude sqrt(4/3 a1/|a3|), here 0.2 V
    a1, a3 = 5.0, -5.0 / (0.75 * 0.2**2)
    levels, tones, im3 = [], [], []
    for amplitude in (2e-3, 4e-3):
        t, y = cubic_run(a1, a3, amplitude)
        fundamental, product = tone_amplitudes(t, y, F_ONE, F_TWO, F_LO, *WINDOW)
        levels.append(20 * np.log10(amplitude))
        tones.append(fundamental)
        im3.append(product)
    found = intercept_dbm(levels, tones, im3)
    assert found["iip3_dbm"] == pytest.approx(20 * np.log10(0.2), abs=0.05)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_worst_tone_and_product_in_both_orders():
    t, y = cubic_run(5.0, -50.0, 0.01, skew=0.5)
    low_first = tone_amplitudes(t, y, F_ONE, F_TWO, F_LO, *WINDOW)
    high_first = tone_amplitudes(t, y, F_TWO, F_ONE, F_LO, *WINDOW)
    assert low_first == pytest.approx(high_first)
    assert low_first[0] == pytest.approx(5.0 * 0.005, rel=0.05)
    # the product next to the stronger tone (2 f1 - f2 at 20 MHz) is the larger
    assert low_first[1] == pytest.approx(0.75 * 50.0 * 0.01**2 * 0.005, rel=0.05)


def test_stronger_distortion_gives_lower_intercept():
    rise, rise3 = 10 ** 0.5, 10 ** 1.5
    weak = intercept_dbm([-30, -20], [0.03, 0.03 * rise], [3e-6, 3e-6 * rise3])
    strong = intercept_dbm([-20, -30], [0.03 * rise, 0.03], [3e-5 * rise3, 3e-5])
    assert strong["iip3_dbm"] == pytest.approx(weak["iip3_dbm"] - 10, abs=1e-9)
    assert weak["iip3_dbm"] == pytest.approx(10.0, abs=1e-9)
    assert weak["im3_slope"] == pytest.approx(3.0, abs=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        intercept_dbm([-20], [0.3], [3e-3])
    with pytest.raises(MeasureError):
        intercept_dbm([-30, -20], [0.03, 0.0], [3e-6, 3e-3])
    with pytest.raises(MeasureError):
        intercept_dbm([-30, -20], [0.03, float("nan")], [3e-6, 3e-3])
    with pytest.raises(MeasureError):
        tone_amplitudes(np.linspace(0, 50e-9, 100), np.zeros(100), F_ONE, F_TWO, F_LO, *WINDOW)


def test_level_tag_matches_the_printed_names():
    from measure.two_tone import level_tag
    assert level_tag(-35.0) == "m35"
    assert level_tag(-27.5) == "m27.5"
    assert level_tag(3.0) == "p3"


def phased_cubic(b1, b3, amplitude, phase_low, phase_high):
    t = np.linspace(0, 120e-9, 24001)
    x = amplitude * (np.cos(2 * np.pi * 40e6 * t + phase_low)
                     + np.cos(2 * np.pi * 60e6 * t + phase_high))
    return t, b1 * x + b3 * x**3


def test_cubic_ratios_recover_the_cubic_with_its_sign():
    from measure.two_tone import cubic_ratios, tone_phasors
    b1, b3, amplitude = 2.0, -40.0, 1e-3
    expected = 0.75 * b3 / b1**3
    for phases in ((0.0, 0.0), (1.1, -2.3), (-2.3, 1.1)):
        t, y = phased_cubic(b1, b3, amplitude, *phases)
        low, high = cubic_ratios(tone_phasors(t, y, F_ONE, F_TWO, F_LO, *WINDOW))
        assert low.real == pytest.approx(expected, rel=1e-3)
        assert high.real == pytest.approx(expected, rel=1e-3)
        assert abs(low.imag) < 1e-3 * abs(expected) and abs(high.imag) < 1e-3 * abs(expected)
    t, y = phased_cubic(b1, -b3, amplitude, 0.4, 0.9)
    low, _ = cubic_ratios(tone_phasors(t, y, F_ONE, F_TWO, F_LO, *WINDOW))
    assert low.real == pytest.approx(-expected, rel=1e-3)


def test_cubic_ratios_need_both_tones():
    from measure.two_tone import cubic_ratios
    with pytest.raises(MeasureError):
        cubic_ratios({"tone_low": 0j, "tone_high": 1.0, "im3_low": 1e-3, "im3_high": 1e-3})
