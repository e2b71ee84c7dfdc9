import numpy as np
import pytest

from benches.offset.reach import reach
from measure import offset

START = 0.518


def decisions_for(levels, threshold):
    return (np.asarray(levels) > threshold).astype(int)


def test_reach_up_and_down():
    print("flips 52.3 mV above and 47.1 mV below the untrimmed threshold")
    levels = np.round(START + np.arange(0.0, 0.2, 0.0001), 7)
    distance, bounded = reach(levels, decisions_for(levels, START + 0.0523), START, 1)
    assert distance == pytest.approx(0.0523, abs=1e-4) and not bounded
    levels = np.round(START - np.arange(0.0, 0.2, 0.0001), 7)
    distance, bounded = reach(levels, decisions_for(levels, START - 0.0471), START, -1)
    assert distance == pytest.approx(0.0471, abs=1e-4) and not bounded


def test_reach_order_does_not_matter():
    print("bisection order and sorted order give the same reach")
    levels = START + np.array([0.1, 0.05, 0.025, 0.0375, 0.04375, 0.040625])
    decisions = decisions_for(levels, START + 0.042)
    order = np.argsort(levels)
    assert reach(levels, decisions, START, 1) == reach(levels[order], decisions[order], START, 1)


def test_threshold_beyond_the_window_is_a_bound():
    print("no flip up to 198 mV above gives a lower bound of 198 mV, flagged")
    levels = START + np.array([0.1, 0.15, 0.175, 0.1875, 0.19375, 0.196875, 0.198])
    assert reach(levels, np.zeros(len(levels), int), START, 1) == (pytest.approx(0.198), True)
    assert reach(START - levels + START, np.ones(len(levels), int), START, -1) == (pytest.approx(0.198), True)


def test_trim_the_wrong_way_fails():
    print("a trim that moved the threshold the other way must raise")
    levels = START + np.linspace(0.001, 0.2, 8)
    with pytest.raises(offset.DecisionError):
        reach(levels, np.ones(len(levels), int), START, 1)
    with pytest.raises(offset.DecisionError):
        reach(START - levels + START, np.zeros(len(levels), int), START, -1)
    straddling = START + np.linspace(-0.02, 0.02, 9)
    with pytest.raises(offset.DecisionError):
        reach(straddling, decisions_for(straddling, START - 0.01), START, 1)


def test_missing_or_garbled_input_fails():
    print("empty, unequal, non-numeric and non-binary input must raise")
    with pytest.raises(offset.DecisionError):
        reach([], [], START, 1)
    with pytest.raises(offset.DecisionError):
        reach([0.55, 0.56], [0], START, 1)
    with pytest.raises(offset.DecisionError):
        reach([0.55, float("nan")], [0, 1], START, 1)
    with pytest.raises(offset.DecisionError):
        reach([0.55, 0.56], [0, 2], START, 1)
    with pytest.raises(ValueError):
        reach([0.55, 0.56], [0, 1], START, 0)
