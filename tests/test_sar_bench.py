# ------------------------------------------------------------------
# test_sar_bench.py  offset search bench output and DAC weights
# ------------------------------------------------------------------
import pytest

from measure.logic import bench_result, case_plusargs, dac_plusargs, listed_codes, reset_unknowns
from measure.waveform import MeasureError
from model.loifmixer_model import NOMINAL_DAC, TrimDac

PASSING = """\
- V e r i l a t i o n   R e p o r t: Verilator 5.046
cases = 2805
cycles_max = 6
failures = 0
- tb/sar_bench.sv:244: Verilog $finish
"""

FAILING = """\
FAIL planted -45.00 mV, comparator -3.0 mV, release BEFORE_RISE: residual -44.100 mV over 3.900 mV
FAIL planted 12.50 mV, comparator 3.0 mV, release MID_SEARCH: half cell off at done
cases = 2805
cycles_max = 7
failures = 2
"""


# ------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------
def test_passing_output():
    values, failed = bench_result(PASSING)
    assert values == {"cases": 2805, "cycles_max": 6, "failures": 0}
    assert failed == []


def test_failing_cases_are_counted_and_kept():
    values, failed = bench_result(FAILING)
    assert values["failures"] == 2
    assert values["cycles_max"] == 7
    assert failed[0].startswith("FAIL planted -45.00 mV")
    assert failed[1].endswith("half cell off at done")


def test_fail_lines_must_match_the_count():
    with pytest.raises(MeasureError, match="1 FAIL lines against failures = 2"):
        bench_result(FAILING.replace("FAIL planted 12.50", "planted 12.50"))


def test_missing_count_fails():
    with pytest.raises(MeasureError, match="no failures line"):
        bench_result(PASSING.replace("failures = 0\n", ""))
    with pytest.raises(MeasureError, match="no cases, cycles_max, failures line"):
        bench_result("")


def test_garbled_count_fails():
    with pytest.raises(MeasureError, match="unreadable count"):
        bench_result(PASSING.replace("failures = 0", "failures = 0x"))
    with pytest.raises(MeasureError, match="unreadable count"):
        bench_result(PASSING.replace("failures = 0", "failures = -1"))


def test_repeated_count_fails():
    with pytest.raises(MeasureError, match="failures printed twice"):
        bench_result(PASSING + "failures = 0\n")


def test_empty_sweep_fails():
    with pytest.raises(MeasureError, match="ran no cases"):
        bench_result(PASSING.replace("cases = 2805", "cases = 0"))


# ------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------
def test_reset_unknowns():
    assert reset_unknowns("reset_unknowns = 0\ntb/sar_reset.sv:58: $finish called\n") == 0
    assert reset_unknowns("reset_unknowns = 3\n") == 3


def test_reset_unknowns_missing_or_garbled():
    with pytest.raises(MeasureError, match="no reset_unknowns line"):
        reset_unknowns("tb/sar_reset.sv:58: $finish called\n")
    with pytest.raises(MeasureError, match="unreadable count"):
        reset_unknowns("reset_unknowns = x\n")
    with pytest.raises(MeasureError, match="of 8 output bits"):
        reset_unknowns("reset_unknowns = 9\n")


# ------------------------------------------------------------------
# DAC weights
# ------------------------------------------------------------------
def test_nominal_dac_plusargs():
    assert dac_plusargs(NOMINAL_DAC) == [
        "+unit_mv=1.8", "+bit0=1.0", "+bit1=2.0", "+bit2=4.0", "+bit3=8.0", "+bit4=16.0",
        "+half_units=0.5",
    ]


def test_bit_weights_keep_their_order():
    args = dac_plusargs(TrimDac(unit_mv=2.0, bits=(16, 8, 4, 2, 1), half_units=0.25))
    assert args[1] == "+bit0=16.0"
    assert args[5] == "+bit4=1.0"
    assert args[6] == "+half_units=0.25"


def test_bad_dac_fails():
    with pytest.raises(MeasureError, match="4 bit weights"):
        dac_plusargs(TrimDac(unit_mv=1.8, bits=(1, 2, 4, 8)))
    with pytest.raises(MeasureError, match="must be positive"):
        dac_plusargs(TrimDac(unit_mv=-1.8))
    with pytest.raises(MeasureError, match="must be positive"):
        dac_plusargs(TrimDac(unit_mv=1.8, half_units=0.0))


# ------------------------------------------------------------------
# Listed cases
# ------------------------------------------------------------------
CODES = """\
CODE case=1 planted_mv=-9.540000 comparator_mv=0.000000 sign=0 half=1 mag=5 cycles=6
CODE case=0 planted_mv=0.540000 comparator_mv=0.000000 sign=1 half=1 mag=0 cycles=6
cases = 2
"""


def test_case_plusargs_pair_in_order():
    assert case_plusargs([(0.54, 0.0), (-9.54, 3)]) == [
        "+planted0=0.54", "+comparator0=0.0", "+planted1=-9.54", "+comparator1=3.0"]
    with pytest.raises(MeasureError, match="no cases"):
        case_plusargs([])


def test_codes_come_back_in_case_order():
    assert listed_codes(CODES, 2) == [(1, 1, 0, 6), (0, 1, 5, 6)]


def test_missing_or_garbled_code_fails():
    with pytest.raises(MeasureError, match="1 code lines for 2 cases, missing \\[0\\]"):
        listed_codes(CODES.splitlines()[0], 2)
    with pytest.raises(MeasureError, match="unreadable code line"):
        listed_codes(CODES.replace("sign=1", "sign=x"), 2)
    with pytest.raises(MeasureError, match="printed twice"):
        listed_codes(CODES + CODES.splitlines()[0] + "\n", 2)
    with pytest.raises(MeasureError, match="beyond five bits"):
        listed_codes(CODES.replace("mag=5", "mag=32"), 2)
    with pytest.raises(MeasureError, match="3 cases"):
        listed_codes(CODES, 3)
