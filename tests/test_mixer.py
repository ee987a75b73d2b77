# ------------------------------------------------------------------
# test_mixer.py  gain, rejection and power
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.mixer import conversion_gain_db, supply_power_mw, supply_rejection_db
from measure.waveform import MeasureError

T_START, T_STOP = 20e-9, 120e-9


@pytest.fixture
def t():
    return np.linspace(0, 120e-9, 120001)


def test_gain_of_known_mix(t):
    rf = 0.01 * np.cos(2 * np.pi * 5.5e9 * t)
    if_diff = 0.04 * np.cos(2 * np.pi * 20e6 * t)
    gain = conversion_gain_db(t, 0.6 + if_diff / 2, 0.6 - if_diff / 2, rf / 2, -rf / 2,
                              20e6, 5.5e9, T_START, T_STOP)
    assert gain == pytest.approx(20 * np.log10(4), abs=0.01)


def test_gain_uses_differential_signals(t):
    rf = 0.01 * np.cos(2 * np.pi * 5.5e9 * t)
    if_half = 0.02 * np.cos(2 * np.pi * 20e6 * t)
    single = conversion_gain_db(t, 0.6 + if_half, 0.6 + 0 * t, rf / 2, -rf / 2,
                                20e6, 5.5e9, T_START, T_STOP)
    assert single == pytest.approx(20 * np.log10(2), abs=0.01)


def test_rejection(t):
    vdd = 1.2 + 0.01 * np.sin(2 * np.pi * 30e6 * t)
    leak = 0.01 * 10 ** (-35 / 20) * np.sin(2 * np.pi * 30e6 * t)
    assert supply_rejection_db(t, vdd, 0.78 + leak, 0.78 + 0 * t, 30e6, T_START, T_STOP) \
        == pytest.approx(35, abs=0.01)
    # equal common-mode leak rejects exactly, so it must not read as the tone
    assert supply_rejection_db(t, vdd, 0.78 + leak + vdd, 0.78 + vdd, 30e6, T_START, T_STOP) \
        == pytest.approx(35, abs=0.01)


def test_power_sign(t):
    vdd = 1.2 + 0 * t
    assert supply_power_mw(t, vdd, -4e-3 + 0 * t, T_START, T_STOP) == pytest.approx(4.8)
    with pytest.raises(MeasureError):
        supply_power_mw(t, vdd, 4e-3 + 0 * t, T_START, T_STOP)
