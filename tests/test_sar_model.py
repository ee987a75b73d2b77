# ------------------------------------------------------------------
# test_sar_model.py  model search against offset_sar in Verilator
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from measure.waveform import MeasureError
from model.loifmixer_model import NOMINAL_DAC, TrimDac, sar_search

ROOT = Path(__file__).resolve().parent.parent
LSB = NOMINAL_DAC.unit_mv

# (IF offset in LSB, comparator offset in mV), both signs of each
CASES = [(units * side, comparator * side)
         for side in (1, -1)
         for units, comparator in ((0.3, 0.0), (5.3, 0.0), (5.7, 0.0), (30.2, 0.0), (40.0, 0.0),
                                   (5.7, 3.0), (5.7, -3.0), (0.3, -2.5), (12.4, 1.3))]


def sar_bench():
    spec = importlib.util.spec_from_file_location("sar_bench", ROOT / "benches/sar_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def logic_codes(tmp_path_factory):
    cases = [(units * LSB, comparator) for units, comparator in CASES]
    return sar_bench().search_codes(cases, tmp_path_factory.mktemp("sar_cases"))


def test_model_and_logic_end_on_the_same_code(logic_codes):
    for (units, comparator), (sign, half, mag, cycles) in zip(CASES, logic_codes):
        model_code = sar_search(units * LSB, comparator, NOMINAL_DAC)[:3]
        assert (sign, half, mag) == model_code, f"{units:+} LSB, comparator {comparator:+} mV"
        assert cycles == 6


def test_logic_codes_worked_by_hand(logic_codes):
    # +0.3 LSB keeps no bit and adds the half cell on the lowering side
    assert logic_codes[0][:3] == (1, 1, 0)
    assert logic_codes[len(CASES) // 2][:3] == (0, 1, 0)
    # 5.3 and 5.7 LSB both keep 5, 30.2 keeps 30, 40 ends at full code
    assert [code[2] for code in logic_codes[1:5]] == [5, 5, 30, 31]
    # +0.3 LSB read 2.5 mV low takes the other sign
    assert logic_codes[7][:3] == (0, 1, 1)


def test_model_and_logic_part_on_a_changed_dac(tmp_path):
    # a DAC whose MSB is 15 units: the model is handed the nominal one, so
    # a comparison that ignored the weights would pass where it must fail
    skewed = TrimDac(unit_mv=LSB, bits=(1.0, 2.0, 4.0, 8.0, 15.0))
    planted = 15.6 * LSB
    (code,) = sar_bench().search_codes([(planted, 0.0)], tmp_path, dac=skewed)
    assert code[:3] == sar_search(planted, 0.0, skewed)[:3] == (1, 1, 16)
    assert code[:3] != sar_search(planted, 0.0, NOMINAL_DAC)[:3]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="verilator not found"):
        sar_bench().search_codes([(1.0, 0.0)], tmp_path / "work")
