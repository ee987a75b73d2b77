# ------------------------------------------------------------------
# test_spectrum.py  exact-bin tone measurement
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.spectrum import amplitude, mean, phasor
from measure.waveform import MeasureError


def uneven_grid(t_stop, steps, seed=3):
    rng = np.random.default_rng(seed)
    widths = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(widths))) * t_stop / np.sum(widths)


def test_amplitude_of_known_tones():
    t = uneven_grid(120e-9, 60000)
    x = 0.2 + 0.05 * np.sin(2 * np.pi * 20e6 * t) + 0.003 * np.cos(2 * np.pi * 5.5e9 * t + 0.4)
    assert amplitude(t, x, 20e6, 20e-9, 120e-9) == pytest.approx(0.05, rel=1e-4)
    assert amplitude(t, x, 5.5e9, 20e-9, 120e-9) == pytest.approx(0.003, rel=2e-3)
    assert amplitude(t, x, 30e6, 20e-9, 120e-9) < 1e-6


def test_phase_sign():
    t = np.linspace(0, 100e-9, 20001)
    shifted = phasor(t, np.cos(2 * np.pi * 20e6 * t + 0.5), 20e6, 0, 100e-9)
    assert np.angle(shifted) == pytest.approx(0.5, abs=1e-3)


def test_mean_of_offset_sine():
    t = uneven_grid(100e-9, 5000)
    x = -0.012 + 0.3 * np.sin(2 * np.pi * 50e6 * t)
    assert mean(t, x, 0, 100e-9) == pytest.approx(-0.012, abs=1e-5)


def test_tone_off_bin_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        amplitude(t, np.sin(2 * np.pi * 25e6 * t), 25.5e6, 0, 100e-9)


def test_window_outside_run_fails():
    t = np.linspace(0, 50e-9, 101)
    with pytest.raises(MeasureError):
        mean(t, t, 20e-9, 120e-9)
