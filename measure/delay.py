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


def edges_between(time, values, level, start=None, stop=None):
    """Crossings of level between start and stop, in time order, as (time, 1 rising or 0 falling)."""
    rise = crossings(time, values, level, True)
    fall = crossings(time, values, level, False)
    edges = sorted([(t, 1) for t in rise] + [(t, 0) for t in fall])
    lo = -np.inf if start is None else start
    hi = np.inf if stop is None else stop
    return [(t, kind) for t, kind in edges if lo <= t <= hi]


def pulses(time, values, level, start=None, stop=None):
    """Widths of the whole high and low pulses between start and stop, as two arrays."""
    edges = edges_between(time, values, level, start, stop)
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
    """Delays in rising order across overlapping taps.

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


def transitions(time, values, low, high, rising=True):
    """Start and end times of every whole transition between the levels low and high, as two arrays.

    A rising transition runs from the last upward crossing of low to the upward crossing of high that
    follows it, and a falling one from high down to low. One that began before the record is left out.
    """
    if not low < high:
        raise DelayError("the low level of a transition must lie below its high level")
    first, last = (low, high) if rising else (high, low)
    starts = crossings(time, values, first, rising)
    ends = crossings(time, values, last, rising)
    begun, ended = [], []
    for end in ends:
        before = starts[starts < end]
        if len(before) and (not begun or before[-1] > begun[-1]):
            begun.append(before[-1])
            ended.append(end)
    return np.array(begun), np.array(ended)


def pair(reference, other, within):
    """For each reference time, the index of the nearest time in other, which must lie within `within`."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.ndim != 1 or other.ndim != 1 or len(reference) == 0 or len(other) == 0:
        raise DelayError("pairing needs two non-empty lists of times")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise DelayError("a time to pair is not a number")
    index = np.array([int(np.argmin(np.abs(other - t))) for t in reference])
    far = np.abs(other[index] - reference) > within
    if np.any(far):
        raise DelayError(f"no partner within {within:.4g} s of the event at {reference[far][0]:.4g} s")
    if len(set(index)) != len(index):
        raise DelayError("two events share one partner")
    return index


def worst_change(times_a, values_a, times_b, values_b, within):
    """The largest magnitude of b - a over events of two runs, paired by their nearest times."""
    values_a = np.asarray(values_a, dtype=float)
    values_b = np.asarray(values_b, dtype=float)
    if values_a.shape != np.shape(times_a) or values_b.shape != np.shape(times_b):
        raise DelayError("each run needs one value for every event time")
    index = pair(times_a, times_b, within)
    return float(np.max(np.abs(values_b[index] - values_a)))


def worst(named):
    """The name and value of the largest entry of a mapping of figures."""
    if not named:
        raise DelayError("no figure to pick the worst from")
    if not all(np.isfinite(float(value)) for value in named.values()):
        raise DelayError("a figure to compare is not a number")
    name = max(named, key=lambda key: float(named[key]))
    return name, float(named[name])


def plateau_shortfall(time, values, low, high, start=None, stop=None):
    """How far the clock's plateaus stay from its rails, worst of every whole pulse in the window.

    A high pulse falls short by high minus its highest point, a low pulse by its lowest point minus low.
    A plateau that reaches or passes its rail counts as 0.
    """
    time, values = waveform.checked(time, values, DelayError)
    if not low < high:
        raise DelayError("the low rail must lie below the high rail")
    edges = edges_between(time, values, (low + high) / 2, start, stop)
    high_short, low_short = [], []
    for (t0, kind), (t1, _) in zip(edges, edges[1:]):
        inside = values[(time >= t0) & (time <= t1)]
        if len(inside) == 0:
            continue
        if kind == 1:
            high_short.append(high - inside.max())
        else:
            low_short.append(inside.min() - low)
    if not high_short or not low_short:
        raise DelayError("the window holds no whole high pulse and low pulse")
    return max(0.0, float(max(high_short + low_short)))


def edge_capacitance(time, current, voltage, level, reach):
    """Charge drawn through a pin over each whole clock edge, divided by the pin voltage's change.

    An edge is taken from reach before its crossing of level to reach after it, and never past the
    middle of the plateau on either side, where a pin with no DC path draws no current. Edges whose span
    runs off the record are left out. current flows into the pin. Returns the rising and the falling
    edges' values.
    """
    time, current = waveform.checked(time, current, DelayError)
    _, voltage = waveform.checked(time, voltage, DelayError)
    if not reach > 0:
        raise DelayError("the reach of an edge must be positive")
    rise = crossings(time, voltage, level, True)
    fall = crossings(time, voltage, level, False)
    edges = sorted([(t, 1) for t in rise] + [(t, 0) for t in fall])
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    found = {1: [], 0: []}
    for k, (at, kind) in enumerate(edges):
        begin = at - reach if k == 0 else max(at - reach, (edges[k - 1][0] + at) / 2)
        end = at + reach if k == len(edges) - 1 else min(at + reach, (at + edges[k + 1][0]) / 2)
        if begin < time[0] or end > time[-1]:
            continue
        swing = np.interp(end, time, voltage) - np.interp(begin, time, voltage)
        if abs(swing) < 1e-6:
            raise DelayError(f"the edge at {at:.4g} s moves the pin by less than 1 uV")
        found[kind].append((np.interp(end, time, charge) - np.interp(begin, time, charge)) / swing)
    if not found[1] and not found[0]:
        raise DelayError("no whole edge inside the record")
    return np.array(found[1]), np.array(found[0])
