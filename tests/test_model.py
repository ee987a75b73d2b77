# ------------------------------------------------------------------
# test_model.py  behavioural model equations
# ------------------------------------------------------------------
import numpy as np
import pytest

from model.loifmixer_model import (GainChain, ModelError, TrimDac, available_dbm, cascade_cubic,
                                   compression_fit, gain_error_db, iip3_amplitude, iip3_dbm,
                                   odd_fit, offset_yield_pct, sar_search, supply_rejection_db)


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
def test_known_cubic_gives_known_iip3():
    # y = x - x^3 / 3 meets its IM3 at amplitude 2
    x = np.linspace(-0.15, 0.15, 31)
    c1, c3 = odd_fit(x, x - x**3 / 3)
    assert c1 == pytest.approx(1.0, rel=1e-6)
    assert c3 == pytest.approx(-1 / 3, rel=1e-6)
    assert iip3_amplitude(c1, c3) == pytest.approx(2.0, rel=1e-6)


def test_iip3_in_available_dbm_from_100_ohm():
    # 0.8944 V differential EMF is 0 dBm from 100 ohm
    assert available_dbm(0.894427) == pytest.approx(0.0, abs=1e-4)
    # gate at half the EMF: the source needs twice the amplitude, 6 dB more
    plain = iip3_dbm(1.0, -1 / 3, 1.0, 0.0, gate_over_source=1.0)
    halved = iip3_dbm(1.0, -1 / 3, 1.0, 0.0, gate_over_source=0.5)
    assert halved - plain == pytest.approx(6.0206, abs=1e-3)


def test_compression_fit_recovers_cubic():
    b1, b3 = 400.0, -2e7
    amplitudes = np.array([1e-4, 3e-4, 5e-4])
    transfers = b1 + 0.75 * b3 * amplitudes**2
    assert compression_fit(amplitudes, transfers) == pytest.approx((b1, b3), rel=1e-6)
    assert compression_fit(amplitudes[::-1], transfers[::-1]) == pytest.approx((b1, b3), rel=1e-6)


def test_cascade_adds_both_third_orders():
    assert cascade_cubic(2.0, 0.5, 3.0, -1.0) == pytest.approx((6.0, 3.0 * 0.5 - 8.0))


def test_garbled_block_results_fail():
    with pytest.raises(ModelError):
        odd_fit([0.0, 0.1], [0.0, 0.1])
    with pytest.raises(ModelError):
        compression_fit([1e-4, 1e-4], [400.0, 400.0])
    with pytest.raises(ModelError):
        iip3_amplitude(1.0, 0.0)


# ------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------
def test_search_residual_for_known_offsets():
    dac = TrimDac(unit_mv=2.0)
    # +14 mV is 7 units: the levels sit at 6.5 and 7.5, so 6.5 is kept
    assert sar_search(14.0, 0.0, dac) == (1, 6, pytest.approx(1.0))
    assert sar_search(-14.0, 0.0, dac) == (0, 6, pytest.approx(-1.0))
    # +10 mV is 5 units, so 4.5 units are kept
    sign, mag, residual = sar_search(10.0, 0.0, dac)
    assert (sign, mag) == (1, 4) and residual == pytest.approx(1.0)


def test_comparator_offset_enters_residual():
    dac = TrimDac(unit_mv=2.0)
    # the comparator reads 3.2 mV high, so the search trims 17.2 mV away
    assert sar_search(14.0, 3.2, dac) == (1, 8, pytest.approx(-3.0))
    # reading low, it trims only 10.8 mV
    assert sar_search(14.0, -3.2, dac) == (1, 4, pytest.approx(5.0))


def test_offset_beyond_span_ends_at_full_code():
    dac = TrimDac(unit_mv=1.0)
    assert sar_search(80.0, 0.0, dac) == (1, 31, pytest.approx(80.0 - 31.5))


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
