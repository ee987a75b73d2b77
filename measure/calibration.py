# ------------------------------------------------------------------
# calibration.py  offset search timing and residual
# ------------------------------------------------------------------
import numpy as np

from measure.spectrum import mean
from measure.waveform import MeasureError


def crossings(t, x, level, rising=True):
    """Times at which x crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    if rising:
        index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        index = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    share = x[index] / (x[index] - x[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def search_times(t, rst_n, done, vdd):
    """Reset release and the first rise of done after it, for the record's
    first search (see searches)."""
    release, done_time, _ = searches(t, rst_n, done, vdd)[0]
    return release, done_time


def cycles(t, clk, release, done_time, vdd):
    """Falling clock edges from reset release up to the rise of done, that edge included."""
    falls = crossings(t, clk, vdd / 2, rising=False)
    period = np.median(np.diff(falls)) if len(falls) > 1 else 0
    counted = falls[(falls > release) & (falls <= done_time + 0.25 * period)]
    return int(len(counted))


def offset_mv(t, if_p, if_n, t_start, t_stop):
    """Signed differential IF offset, averaged over the window."""
    return 1e3 * mean(t, np.asarray(if_p) - np.asarray(if_n), t_start, t_stop)


def searches(t, rst_n, done, vdd):
    """Every search in one record as (release, done time, end).

    Reset must be asserted at the start. A search runs from a release of
    reset to the next assertion, or to the end of the record, and done must
    rise inside it.
    """
    t = np.asarray(t, dtype=float)
    rst_n = np.asarray(rst_n, dtype=float)
    level = vdd / 2
    if rst_n[0] >= level:
        raise MeasureError("reset is not asserted at the start of the record")

    releases = crossings(t, rst_n, level, rising=True)
    assertions = crossings(t, rst_n, level, rising=False)
    if len(releases) == 0:
        raise MeasureError("reset is never released")
    edges = sorted([(time, "release") for time in releases]
                   + [(time, "assertion") for time in assertions])
    if any(kind == edges[k - 1][1] for k, (_, kind) in enumerate(edges) if k > 0):
        raise MeasureError("reset releases and assertions do not alternate")
    ends = np.append(assertions, t[-1])[:len(releases)]

    rises = crossings(t, done, level, rising=True)
    found = []
    for release, end in zip(releases, ends):
        inside = rises[(rises > release) & (rises < end)]
        if len(inside) == 0:
            raise MeasureError(f"done never rises in the search released at {release:g} s")
        found.append((float(release), float(inside[0]), float(end)))
    return found
