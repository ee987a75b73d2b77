# ------------------------------------------------------------------
# test_model.py  behavioural model equations
# ------------------------------------------------------------------
import numpy as np
import pytest

from model.loifmixer_model import (GainChain, ModelError, ThirdOrder, TrimDac, available_dbm,
                                   gain_error_db, iip3_dbm, odd_fit, offset_yield_pct, sar_search,
                                   supply_rejection_db)


def test_dac_sign_low_raises_if_p():
    dac = TrimDac(unit_mv=2.0)
    assert dac.offset_mv(sign=0, half=0, mag=5) == pytest.approx(10.0)
    assert dac.offset_mv(sign=1, half=0, mag=5) == pytest.approx(-10.0)


def test_dac_half_cell_and_full_code():
    dac = TrimDac(unit_mv=1.0)
    assert dac.offset_mv(sign=0, half=1, mag=31) == pytest.approx(31.5)
    assert dac.offset_mv(sign=1, half=1, mag=0) == pytest.approx(-0.5)


def test_dac_uneven_bits():
    dac = TrimDac(unit_mv=1.0, bits=(1.0, 2.0, 4.0, 8.0, 15.0))
    assert dac.offset_mv(sign=0, half=0, mag=16) == pytest.approx(15.0)
    assert dac.offset_mv(sign=0, half=0, mag=15) == pytest.approx(15.0)


# ------------------------------------------------------------------
# Gain and agreement
# ------------------------------------------------------------------
def test_gain_chain_product_and_pole():
    chain = GainChain(gate_over_pin=0.5, gm=0.02, split_commutation=0.5, r_if=1000.0,
                      if_pole=100e6)
    assert chain.gain(1e3) == pytest.approx(5.0, rel=1e-6)
    assert chain.gain(100e6) == pytest.approx(5.0 / np.sqrt(2), rel=1e-6)
    assert chain.gain_db(1e3) == pytest.approx(13.979, abs=1e-3)


def test_model_low_and_high_both_fail_agreement():
    assert gain_error_db(13.5, 15.0) == pytest.approx(1.5)
    assert gain_error_db(16.5, 15.0) == pytest.approx(1.5)
    assert gain_error_db(15.4, 15.0) < 1


def test_unread_gain_fails():
    with pytest.raises(ModelError):
        gain_error_db(float("nan"), 15.0)


# ------------------------------------------------------------------
# Third order
# ------------------------------------------------------------------
def test_odd_fit_recovers_a_cubic():
    x = np.linspace(-0.15, 0.15, 31)
    c1, c3 = odd_fit(x, x - x**3 / 3)
    assert c1 == pytest.approx(1.0, rel=1e-6)
    assert c3 == pytest.approx(-1 / 3, rel=1e-6)


def third_order(gm3=0.0, ratio_low=0.0, ratio_high=0.0, gain=1.0):
    return ThirdOrder(gm1=1.0, gm3=gm3, gain_low=gain, gain_high=gain,
                      ratio_low=ratio_low, ratio_high=ratio_high)


def test_transconductor_cubic_gives_its_intercept():
    # y = x - x^3 / 3 meets its IM3 at amplitude 2
    assert third_order(gm3=-1 / 3).iip3_gate() == pytest.approx(2.0, rel=1e-9)


def test_quad_ratio_is_referred_through_the_gain():
    # b1 = 1, b3 = -1/3 gives the ratio (3/4) b3 / b1^3 = -0.25
    assert third_order(ratio_low=-0.25, ratio_high=-0.25).iip3_gate() == pytest.approx(2.0)
    # twice the gain ahead of the same quad side halves the intercept at the gate
    doubled = third_order(ratio_low=-0.25, ratio_high=-0.25, gain=2.0)
    assert doubled.iip3_gate() == pytest.approx(1.0, rel=1e-9)


def test_both_third_orders_add_with_their_signs():
    same = third_order(gm3=-1 / 3, ratio_low=-0.25, ratio_high=-0.25)
    assert same.iip3_gate() == pytest.approx(np.sqrt(2.0))
    opposed = third_order(gm3=-1 / 3, ratio_low=0.25 + 0.05j, ratio_high=0.25 + 0.05j)
    assert opposed.iip3_gate() == pytest.approx(np.sqrt(1 / 0.05))


def test_stronger_product_sets_the_intercept_in_both_orders():
    one = third_order(ratio_low=-0.25, ratio_high=-1.0).iip3_gate()
    other = third_order(ratio_low=-1.0, ratio_high=-0.25).iip3_gate()
    assert one == pytest.approx(1.0) and other == pytest.approx(1.0)


def test_iip3_in_available_dbm_from_100_ohm():
    # 0.8944 V differential EMF is 0 dBm from 100 ohm
    assert available_dbm(0.894427) == pytest.approx(0.0, abs=1e-4)
    # gate at half the EMF: the source needs twice the amplitude, 6 dB more
    plain = iip3_dbm(third_order(gm3=-1 / 3), gate_over_source=1.0)
    halved = iip3_dbm(third_order(gm3=-1 / 3), gate_over_source=0.5)
    assert halved - plain == pytest.approx(6.0206, abs=1e-3)


def test_garbled_block_results_fail():
    with pytest.raises(ModelError):
        odd_fit([0.0, 0.1], [0.0, 0.1])
    with pytest.raises(ModelError):
        third_order().iip3_gate()
    with pytest.raises(ModelError):
        third_order(gm3=-1 / 3, gain=0.0).iip3_gate()


# ------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------
def test_search_residual_for_known_offsets():
    dac = TrimDac(unit_mv=2.0)
    # +10.6 mV is 5.3 units: bits kept while 5.3 - mag > 0 give 5, then
    # the half cell on the sign side leaves 5.3 - 5.5 = -0.2 units
    assert sar_search(10.6, 0.0, dac) == (1, 1, 5, pytest.approx(-0.4))
    assert sar_search(-10.6, 0.0, dac) == (0, 1, 5, pytest.approx(0.4))
    # +11.4 mV is 5.7 units, also 5 kept, residual +0.2 units
    assert sar_search(11.4, 0.0, dac) == (1, 1, 5, pytest.approx(0.4))


def test_small_offset_keeps_no_bit():
    # +0.3 units: every trial flips the comparator, and the half cell
    # leaves -0.2 units
    dac = TrimDac(unit_mv=2.0)
    assert sar_search(0.6, 0.0, dac) == (1, 1, 0, pytest.approx(-0.4))
    assert sar_search(-0.6, 0.0, dac) == (0, 1, 0, pytest.approx(0.4))


def test_residual_within_half_lsb_over_the_span():
    dac = TrimDac(unit_mv=1.0)
    offsets = np.arange(-31.45, 31.5, 0.1)
    residuals = [sar_search(offset, 0.0, dac)[-1] for offset in offsets]
    assert max(abs(value) for value in residuals) <= 0.5 + 1e-9
    assert min(residuals) < -0.4 and max(residuals) > 0.4


def test_comparator_offset_enters_residual():
    dac = TrimDac(unit_mv=2.0)
    # the comparator reads 3.2 mV high, so it sees 8.6 units and keeps 8
    assert sar_search(14.0, 3.2, dac) == (1, 1, 8, pytest.approx(14.0 - 17.0))
    # reading low, it sees 5.4 units and keeps 5
    assert sar_search(14.0, -3.2, dac) == (1, 1, 5, pytest.approx(14.0 - 11.0))


def test_comparator_offset_can_pick_the_sign():
    # +1 mV read as -2.4 mV: sign low adds, 2 units kept, 3.5 mV left
    dac = TrimDac(unit_mv=1.0)
    assert sar_search(1.0, -3.4, dac) == (0, 1, 2, pytest.approx(3.5))


def test_offset_beyond_span_ends_at_full_code():
    dac = TrimDac(unit_mv=1.0)
    assert sar_search(80.0, 0.0, dac) == (1, 1, 31, pytest.approx(80.0 - 31.5))
    assert sar_search(-80.0, 0.0, dac) == (0, 1, 31, pytest.approx(-80.0 + 31.5))


def test_yield_counts_and_is_repeatable():
    dac = TrimDac(unit_mv=1.8)
    first = offset_yield_pct(10.0, 2.0, dac, [0.015] * 6, draws=200)
    assert first == offset_yield_pct(10.0, 2.0, dac, [0.015] * 6, draws=200)
    assert first > 95
    assert offset_yield_pct(10.0, 20.0, dac, [0.015] * 6, draws=200) < 80
    with pytest.raises(ModelError):
        offset_yield_pct(1.0, 1.0, dac, [0.015] * 5)


def test_supply_couplings_add_in_magnitude():
    assert supply_rejection_db(0.01) == pytest.approx(40.0)
    assert supply_rejection_db(0.005, -0.005) == pytest.approx(40.0)
    with pytest.raises(ModelError):
        supply_rejection_db(0.0)
