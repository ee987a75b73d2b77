# ------------------------------------------------------------------
# test_noise.py  DSB noise figure estimate
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.noise import check_frozen, dsb_noise_figure_db, source_density
from measure.waveform import MeasureError


def test_source_density_of_two_50_ohm_halves():
    # 4kT0 x 25 ohm is 0.4 nV^2/Hz
    assert source_density() == pytest.approx(4e-19, rel=0.01)


def test_noiseless_mixer_is_0_db():
    en = np.sqrt(source_density())
    assert dsb_noise_figure_db(4.0, [en, en], [0.0, 0.0]) == pytest.approx(0.0, abs=1e-9)


def test_rf_noise_equal_to_source_is_3_db():
    en = np.sqrt(2 * source_density())
    assert dsb_noise_figure_db(4.0, [en, en], [0.0, 0.0]) == pytest.approx(3.0103, abs=1e-3)


def test_if_noise_counts_against_both_sidebands():
    # IF noise equal to the source's output share in both sidebands doubles F
    gain = 5.0
    en = np.sqrt(source_density())
    if_noise = np.sqrt(2 * gain**2 * source_density())
    assert dsb_noise_figure_db(gain, [en], [if_noise]) == pytest.approx(3.0103, abs=1e-3)


def test_states_are_averaged_in_power():
    en = np.sqrt(source_density())
    high = np.sqrt(3 * source_density())
    assert dsb_noise_figure_db(2.0, [en, high], [0, 0]) == pytest.approx(10 * np.log10(2), abs=1e-3)
    assert dsb_noise_figure_db(2.0, [high, en], [0, 0]) == pytest.approx(10 * np.log10(2), abs=1e-3)


def test_noise_below_source_fails():
    with pytest.raises(MeasureError):
        dsb_noise_figure_db(2.0, [1e-12], [0])
    with pytest.raises(MeasureError):
        dsb_noise_figure_db(2.0, [1e-9, 1e-9], [0])


def test_frozen_states_pass_with_their_own_sign():
    assert check_frozen(0.5, 1) == pytest.approx(0.5)
    assert check_frozen(-0.48, -1) == pytest.approx(-0.48)


def test_state_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="did not freeze"):
        check_frozen(0.5, -1)
    with pytest.raises(MeasureError, match="did not freeze"):
        check_frozen(-0.5, 1)


def test_unfrozen_or_unread_state_fails():
    with pytest.raises(MeasureError, match="did not freeze"):
        check_frozen(0.01, 1)
    with pytest.raises(MeasureError, match="did not freeze"):
        check_frozen(float("nan"), 1)
    with pytest.raises(MeasureError, match="sign"):
        check_frozen(0.5, 0)
