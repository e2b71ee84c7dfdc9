import numpy as np
import pytest

from measure import delay

PS = 1e-12
FF = 1e-15
VDD = 0.7


def clock(rise, fall, periods=4, period=250 * PS, high=VDD, low=0.0, shift=0.0, step=0.5 * PS):
    """A trapezoid clock with linear edges of the given full durations, rising first at 100 ps plus shift."""
    corners = [(0.0, low)]
    for k in range(periods):
        t = 100 * PS + shift + k * period
        corners += [(t, low), (t + rise, high), (t + period / 2, high), (t + period / 2 + fall, low)]
    time = np.arange(0.0, 100 * PS + periods * period + 100 * PS, step)
    return time, np.interp(time, *zip(*corners))


def test_transitions_of_known_edges():
    print("20-80 % of a 30 ps linear rise is 18 ps, of a 50 ps linear fall 30 ps")
    time, values = clock(30 * PS, 50 * PS)
    start, end = delay.transitions(time, values, 0.2 * VDD, 0.8 * VDD, True)
    assert len(start) == 4
    assert (end - start) / PS == pytest.approx(np.full(4, 18.0), abs=0.01)
    assert start[0] / PS == pytest.approx(106.0, abs=0.01)
    start, end = delay.transitions(time, values, 0.2 * VDD, 0.8 * VDD, False)
    assert (end - start) / PS == pytest.approx(np.full(4, 30.0), abs=0.01)
    assert start[0] / PS == pytest.approx(235.0, abs=0.01)


def test_transitions_skip_an_edge_that_never_reaches_the_far_level():
    print("a rise that stops at 70 % is not a whole 20-80 % edge")
    time, values = clock(30 * PS, 30 * PS, periods=2)
    values = np.where((time > 300 * PS) & (time < 500 * PS), np.minimum(values, 0.7 * VDD), values)
    start, end = delay.transitions(time, values, 0.2 * VDD, 0.8 * VDD, True)
    assert len(start) == 1
    assert start[0] / PS == pytest.approx(106.0, abs=0.01)


def test_worst_change_of_shifted_edges():
    print("edges of run B moved by 0, +0.3 and -1.2 ps against run A")
    a = np.array([100.0, 350.0, 600.0]) * PS
    b = a + np.array([0.0, 0.3, -1.2]) * PS
    assert delay.worst_change(a, a, b, b, 50 * PS) / PS == pytest.approx(1.2, abs=1e-6)
    assert delay.worst_change(b, b, a, a, 50 * PS) / PS == pytest.approx(1.2, abs=1e-6)
    print("run B listed in another order and with an extra edge")
    assert delay.worst_change(a, a, np.append(b[::-1], 900 * PS), np.append(b[::-1], 900 * PS),
                              50 * PS) / PS == pytest.approx(1.2, abs=1e-6)


def test_worst_change_of_edge_times_between_runs():
    print("edge times 18 and 20 ps against 18.5 and 19 ps")
    times = np.array([100.0, 350.0]) * PS
    assert delay.worst_change(times, [18 * PS, 20 * PS], times + 1 * PS, [18.5 * PS, 19 * PS],
                              50 * PS) / PS == pytest.approx(1.0, abs=1e-6)
    assert delay.worst_change(times, [20 * PS, 18 * PS], times + 1 * PS, [19 * PS, 18.5 * PS],
                              50 * PS) / PS == pytest.approx(1.0, abs=1e-6)


def test_a_missing_partner_fails():
    print("an edge of run A with no edge of run B nearby")
    a = np.array([100.0, 350.0, 600.0]) * PS
    with pytest.raises(delay.DelayError):
        delay.worst_change(a, a, a[:2], a[:2], 50 * PS)
    with pytest.raises(delay.DelayError):
        delay.worst_change(a, a, a + 60 * PS, a + 60 * PS, 50 * PS)
    with pytest.raises(delay.DelayError):
        delay.worst_change(a, a, [], [], 50 * PS)
    with pytest.raises(delay.DelayError):
        delay.pair(a, [350 * PS], 300 * PS)


def test_worst_in_both_orders():
    print("the larger figure wins wherever it stands")
    assert delay.worst({"even rising": 0.4, "odd falling": 0.9}) == ("odd falling", 0.9)
    assert delay.worst({"odd falling": 0.9, "even rising": 0.4}) == ("odd falling", 0.9)
    with pytest.raises(delay.DelayError):
        delay.worst({})
    with pytest.raises(delay.DelayError):
        delay.worst({"even rising": float("nan"), "odd falling": 0.9})


def test_plateau_shortfall_of_a_sagging_clock():
    print("a clock between 5 mV and 680 mV of a 0.7 V supply falls short by 20 mV")
    time, values = clock(30 * PS, 30 * PS, high=0.68, low=0.005)
    assert delay.plateau_shortfall(time, values, 0.0, VDD) == pytest.approx(0.020, abs=1e-9)
    print("the low plateau decides when it is the worse one")
    time, values = clock(30 * PS, 30 * PS, high=0.695, low=0.03)
    assert delay.plateau_shortfall(time, values, 0.0, VDD) == pytest.approx(0.030, abs=1e-9)
    print("a clock that overshoots both rails falls short by nothing")
    time, values = clock(30 * PS, 30 * PS, high=0.72, low=-0.01)
    assert delay.plateau_shortfall(time, values, 0.0, VDD) == 0.0


def test_plateau_shortfall_takes_only_whole_pulses_in_the_window():
    time, values = clock(30 * PS, 30 * PS, high=0.68)
    values = np.where(time < 230 * PS, np.minimum(values, 0.6), values)
    assert delay.plateau_shortfall(time, values, 0.0, VDD, start=300 * PS) == pytest.approx(0.020, abs=1e-9)
    assert delay.plateau_shortfall(time, values, 0.0, VDD) == pytest.approx(0.100, abs=1e-9)


def test_edge_capacitance_of_a_known_pin():
    print("5 fF on rising edges and 8 fF on falling edges")
    time, voltage = clock(30 * PS, 40 * PS)
    slope = np.gradient(voltage, time)
    current = np.where(slope > 0, 5 * FF, 8 * FF) * slope
    rising, falling = delay.edge_capacitance(time, current, voltage, VDD / 2, 62.5 * PS)
    assert rising / FF == pytest.approx(np.full(len(rising), 5.0), rel=0.01)
    assert falling / FF == pytest.approx(np.full(len(falling), 8.0), rel=0.01)
    assert len(rising) >= 3 and len(falling) >= 3
    print("a reach past the record keeps only the edges inside it")
    rising, falling = delay.edge_capacitance(time, current, voltage, VDD / 2, 300 * PS)
    assert rising / FF == pytest.approx(np.full(len(rising), 5.0), rel=0.01)
    assert falling / FF == pytest.approx(np.full(len(falling), 8.0), rel=0.01)
    print("current out of the pin reads as a negative capacitance")
    rising, _ = delay.edge_capacitance(time, -current, voltage, VDD / 2, 62.5 * PS)
    assert np.all(rising < 0)


def test_garbled_clock_inputs_fail():
    print("garbled inputs")
    time, values = clock(30 * PS, 30 * PS)
    with pytest.raises(delay.DelayError):
        delay.transitions(time, values, 0.8 * VDD, 0.2 * VDD)
    with pytest.raises(delay.DelayError):
        delay.transitions(time[:-1], values, 0.2 * VDD, 0.8 * VDD)
    broken = values.copy()
    broken[10] = float("nan")
    with pytest.raises(delay.DelayError):
        delay.plateau_shortfall(time, broken, 0.0, VDD)
    with pytest.raises(delay.DelayError):
        delay.plateau_shortfall(time, np.zeros_like(time), 0.0, VDD)
    with pytest.raises(delay.DelayError):
        delay.edge_capacitance(time, values[:-1], values, VDD / 2, 62.5 * PS)
    with pytest.raises(delay.DelayError):
        delay.edge_capacitance(time, np.zeros_like(time), np.zeros_like(time), VDD / 2, 62.5 * PS)
    with pytest.raises(delay.DelayError):
        delay.edge_capacitance(time, values, values, VDD / 2, 0.0)
    with pytest.raises(delay.DelayError):
        delay.worst_change([1.0, 2.0], [1.0], [1.0, 2.0], [1.0, 2.0], 0.5)
