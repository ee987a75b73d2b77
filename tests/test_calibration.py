# ------------------------------------------------------------------
# test_calibration.py  search timing and offsets
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.calibration import crossings, cycles, offset_mv, search_times, searches
from measure.waveform import MeasureError

VDD = 1.2
PERIOD = 20e-9


def square(t, delay=0.0):
    return np.where(((t - delay) % PERIOD) < PERIOD / 2, VDD, 0.0)


def step(t, at):
    return np.where(t >= at, VDD, 0.0)


def test_crossing_directions():
    t = np.linspace(0, 100e-9, 100001)
    clk = square(t)
    rises = crossings(t, clk, VDD / 2, rising=True)
    falls = crossings(t, clk, VDD / 2, rising=False)
    assert rises[0] == pytest.approx(20e-9, abs=2e-12)
    assert falls[0] == pytest.approx(10e-9, abs=2e-12)


def test_six_cycle_search():
    t = np.linspace(0, 300e-9, 300001)
    release = 101e-9
    done_at = 110e-9 + 5 * PERIOD + 0.1e-9
    found_release, found_done = search_times(t, step(t, release), step(t, done_at), VDD)
    assert found_release == pytest.approx(release, abs=2e-12)
    assert cycles(t, square(t), found_release, found_done, VDD) == 6


def test_done_before_release_is_not_counted():
    t = np.linspace(0, 300e-9, 30001)
    done = step(t, 50e-9) - step(t, 60e-9) + step(t, 250e-9)
    _, done_time = search_times(t, step(t, 100e-9), done, VDD)
    assert done_time == pytest.approx(250e-9, abs=1e-11)


def test_missing_done_fails():
    t = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasureError):
        search_times(t, step(t, 100e-9), 0 * t, VDD)
    with pytest.raises(MeasureError):
        search_times(t, 0 * t, step(t, 200e-9), VDD)


def test_offset_sign():
    t = np.linspace(0, 40e-9, 4001)
    ripple = 0.002 * np.sin(2 * np.pi * 5.48e9 * t)
    assert offset_mv(t, 0.78 + 0.0123 + ripple, 0.78 + 0 * t, 0, 40e-9) \
        == pytest.approx(12.3, abs=0.05)
    assert offset_mv(t, 0.78 + 0 * t, 0.78 + 0.0123 + ripple, 0, 40e-9) \
        == pytest.approx(-12.3, abs=0.05)


# ------------------------------------------------------------------
# Several searches in one record
# ------------------------------------------------------------------
def two_searches(t, first, second):
    """Reset and done of a search (release, done, assertion) and one (release, done) after it."""
    rst_n = step(t, first[0]) - step(t, first[2]) + step(t, second[0])
    done = step(t, first[1]) - step(t, first[2]) + step(t, second[1])
    return rst_n, done


def test_two_searches_split_at_the_assertion():
    t = np.linspace(0, 550e-9, 55001)
    rst_n, done = two_searches(t, (103e-9, 210.1e-9, 270e-9), (383e-9, 470.1e-9))
    found = searches(t, rst_n, done, VDD)
    assert len(found) == 2
    assert found[0] == pytest.approx((103e-9, 210.1e-9, 270e-9), abs=1e-11)
    assert found[1] == pytest.approx((383e-9, 470.1e-9, 550e-9), abs=1e-11)
    assert cycles(t, square(t), *found[0][:2], VDD) == 6
    assert cycles(t, square(t), *found[1][:2], VDD) == 5


def test_searches_in_both_orders():
    t = np.linspace(0, 550e-9, 55001)
    short_first = searches(t, *two_searches(t, (103e-9, 190.1e-9, 270e-9),
                                            (383e-9, 490.1e-9)), VDD)
    long_first = searches(t, *two_searches(t, (103e-9, 210.1e-9, 270e-9),
                                           (383e-9, 470.1e-9)), VDD)
    assert [cycles(t, square(t), r, d, VDD) for r, d, _ in short_first] == [5, 6]
    assert [cycles(t, square(t), r, d, VDD) for r, d, _ in long_first] == [6, 5]


def test_record_ending_in_reset_ends_at_the_assertion():
    t = np.linspace(0, 300e-9, 30001)
    rst_n = step(t, 103e-9) - step(t, 270e-9)
    done = step(t, 210.1e-9) - step(t, 270e-9)
    found = searches(t, rst_n, done, VDD)
    assert len(found) == 1
    assert found[0] == pytest.approx((103e-9, 210.1e-9, 270e-9), abs=1e-11)


def test_garbled_searches_fail():
    t = np.linspace(0, 550e-9, 55001)
    rst_n, done = two_searches(t, (103e-9, 210.1e-9, 270e-9), (383e-9, 470.1e-9))
    with pytest.raises(MeasureError, match="not asserted"):
        searches(t, VDD + 0 * t, done, VDD)
    with pytest.raises(MeasureError, match="never released"):
        searches(t, 0 * t, done, VDD)
    with pytest.raises(MeasureError, match="search released at 3.8"):
        searches(t, rst_n, done * (t < 300e-9), VDD)

    # a touch of the threshold from below counts as a release with no assertion after it
    touch = rst_n.copy()
    touch[(t > 40e-9) & (t < 50e-9)] = VDD / 2
    with pytest.raises(MeasureError, match="alternate"):
        searches(t, touch, done, VDD)
