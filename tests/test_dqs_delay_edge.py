"""Output edge of the DQS delay bench"""

import numpy as np
import pytest

from benches.dqs_delay import run
from measure import delay

PS = 1e-12
VDD = 0.7


def clock(rise, fall, cycles=4, period=250 * PS, step=0.5 * PS):
    """A clock with linear 0-100 % ramps of the given lengths, high for about half of each period."""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        start = 100 * PS + k * period
        corners += [(start, 0.0), (start + rise, VDD), (start + period / 2, VDD), (start + period / 2 + fall, 0.0)]
    corners.append(((cycles + 1) * period, 0.0))
    time = np.arange(0.0, corners[-1][0], step)
    return time, np.interp(time, *zip(*corners))


def test_slowest_edge_of_a_known_clock():
    print("slowest edge: rise ramp 50 ps, fall ramp 20 ps")
    time, values = clock(50 * PS, 20 * PS)
    assert run.slowest_edge(time, values, VDD, 0.0, time[-1]) / PS == pytest.approx(30.0, abs=0.2)


def test_slowest_edge_in_both_orders():
    print("slowest edge: the falling edge is the slow one")
    time, values = clock(20 * PS, 40 * PS)
    assert run.slowest_edge(time, values, VDD, 0.0, time[-1]) / PS == pytest.approx(24.0, abs=0.2)
    time, values = clock(40 * PS, 20 * PS)
    assert run.slowest_edge(time, values, VDD, 0.0, time[-1]) / PS == pytest.approx(24.0, abs=0.2)


def test_slowest_edge_keeps_to_its_window():
    print("slowest edge: a slow edge outside the window is not counted")
    time, values = clock(20 * PS, 20 * PS)
    late = time > 700 * PS
    values[late] = np.interp(time[late], [700 * PS, 850 * PS, 851 * PS, time[-1]], [0.0, VDD, 0.0, 0.0])
    assert run.slowest_edge(time, values, VDD, 0.0, 650 * PS) / PS == pytest.approx(12.0, abs=0.2)
    assert run.slowest_edge(time, values, VDD, 0.0, time[-1]) / PS == pytest.approx(90.0, abs=0.3)


def test_slowest_edge_fails_without_input():
    print("slowest edge: missing, garbled or flat input fails")
    time, values = clock(20 * PS, 20 * PS)
    with pytest.raises(delay.DelayError):
        run.slowest_edge([], [], VDD, 0.0, 1e-9)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(delay.DelayError):
        run.slowest_edge(time, garbled, VDD, 0.0, time[-1])
    with pytest.raises(delay.DelayError):
        run.slowest_edge(time, np.full_like(time, VDD / 2), VDD, 0.0, time[-1])
    with pytest.raises(delay.DelayError):
        run.slowest_edge(time, values, VDD, 2 * time[-1], 3 * time[-1])
