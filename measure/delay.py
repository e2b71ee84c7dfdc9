"""Clock delay, step and pulse measures"""

import numpy as np

from measure import waveform


class DelayError(ValueError):
    pass


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    time, values = waveform.checked(time, values, DelayError)
    above = values - level
    if rising:
        index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.where((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, values, level, start=None, stop=None):
    """Widths of the whole high and low pulses between start and stop, as two arrays."""
    rise = crossings(time, values, level, True)
    fall = crossings(time, values, level, False)
    edges = sorted([(t, 1) for t in rise] + [(t, 0) for t in fall])
    lo = -np.inf if start is None else start
    hi = np.inf if stop is None else stop
    edges = [(t, kind) for t, kind in edges if lo <= t <= hi]
    high, low = [], []
    for (t0, kind), (t1, _) in zip(edges, edges[1:]):
        (high if kind == 1 else low).append(t1 - t0)
    return np.array(high), np.array(low)


def narrowest_pulse(time, values, level, start=None, stop=None):
    """The narrowest whole high or low pulse in the window."""
    high, low = pulses(time, values, level, start, stop)
    widths = np.concatenate([high, low])
    if len(widths) == 0:
        raise DelayError("no whole pulse in the window")
    return float(widths.min())


def duty_error(time, values, level, period, start=None, stop=None):
    """The largest departure of a high pulse from half the period."""
    high, _ = pulses(time, values, level, start, stop)
    if len(high) == 0:
        raise DelayError("no whole high pulse in the window")
    return float(np.max(np.abs(high - period / 2)))


def next_edge(edges, after, within):
    """The first edge later than after and no later than after + within."""
    edges = np.asarray(edges, dtype=float)
    found = edges[(edges > after) & (edges <= after + within)]
    if len(found) == 0:
        raise DelayError(f"no edge within {within:.4g} s after {after:.4g} s")
    return float(found[0])


def continuous_path(delays):
    """Delays along the coarse and fine order that training walks.

    delays is a list of arrays, one for each coarse tap in order, each indexed by fine code. The path takes every
    fine code of the first tap, then on each later tap the codes whose delay passes the last delay reached.
    """
    if len(delays) == 0:
        raise DelayError("no tap")
    path = []
    for tap in delays:
        tap = np.asarray(tap, dtype=float)
        if tap.ndim != 1 or len(tap) < 2 or not np.all(np.isfinite(tap)):
            raise DelayError("each tap needs at least two finite delays")
        if not path:
            path.extend(tap)
            continue
        later = np.where(tap > path[-1])[0]
        if len(later) == 0:
            raise DelayError("a tap reaches no delay beyond the one before it")
        path.extend(tap[later[0]:])
    return np.array(path)


def largest_step(path):
    """The largest step between neighbours on the path, by magnitude."""
    path = np.asarray(path, dtype=float)
    if len(path) < 2 or not np.all(np.isfinite(path)):
        raise DelayError("a path needs at least two finite delays")
    return float(np.max(np.abs(np.diff(path))))


def range_without_gap(path, limit):
    """The widest delay span of neighbouring points on the path whose steps all stay within limit."""
    path = np.asarray(path, dtype=float)
    if len(path) < 2 or not np.all(np.isfinite(path)):
        raise DelayError("a path needs at least two finite delays")
    good = np.abs(np.diff(path)) <= limit
    best, first = 0.0, 0
    for k in range(len(good) + 1):
        if k == len(good) or not good[k]:
            run = path[first:k + 1]
            best = max(best, float(run.max() - run.min()))
            first = k + 1
    return best


def compose_fine(measured):
    """All 128 fine delays of one tap from the codes that the bench measures.

    measured maps fine code to delay for codes 0 to 15, 112 to 127 and both codes at each segment boundary
    (16 m - 1 and 16 m). The unit increments inside segment m are interpolated between those of segments 0 and 7.
    Returns the 128 delays and the worst error of that prediction at the measured codes 16 m + 15.
    """
    needed = set(range(16)) | set(range(112, 128))
    for m in range(1, 8):
        needed |= {16 * m - 1, 16 * m}
    missing = sorted(needed - set(measured))
    if missing:
        raise DelayError(f"fine codes not measured: {missing[:8]}")
    if not all(np.isfinite(float(measured[k])) for k in needed):
        raise DelayError("a measured fine delay is not a number")
    low = np.array([measured[k] - measured[0] for k in range(16)])
    high = np.array([measured[112 + k] - measured[112] for k in range(16)])
    delays = np.empty(128)
    error = 0.0
    for m in range(8):
        unit = low + (high - low) * m / 7
        delays[16 * m:16 * m + 16] = measured[16 * m] + unit
        if 1 <= m <= 6:
            error = max(error, abs(delays[16 * m + 15] - measured[16 * m + 15]))
    for k in needed:
        delays[k] = measured[k]
    return delays, error
