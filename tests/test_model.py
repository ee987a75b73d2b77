# ------------------------------------------------------------------
# test_model.py  behavioural model equations
# ------------------------------------------------------------------
import pytest

from model.loifmixer_model import TrimDac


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
