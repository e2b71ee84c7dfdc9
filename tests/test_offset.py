from pathlib import Path

import numpy as np
import pytest

from measure import offset

CASE = Path(__file__).parent / "cases" / "offset_decisions.log"


def staircase(threshold, low=0.500, high=0.540, step=0.001):
    levels = np.round(np.arange(low, high + step / 2, step), 6)
    return levels, (levels > threshold).astype(int)


def test_staircase_threshold():
    print("staircase of 1 mV steps with the flip between 518 and 519 mV")
    levels, decisions = staircase(0.5185)
    assert offset.threshold(levels, decisions) == pytest.approx(0.5185, abs=1e-9)
    order = np.random.default_rng(3).permutation(len(levels))
    assert offset.threshold(levels[order], decisions[order]) == pytest.approx(0.5185, abs=1e-9)


def test_offset_sign_follows_the_flip():
    print("a flip 12.5 mV below Vref reads as -12.5 mV, never +12.5 mV")
    reference = 0.518
    levels, decisions = staircase(reference - 0.0125, step=0.0005)
    assert offset.threshold(levels, decisions) - reference == pytest.approx(-0.0125, abs=3e-4)


def test_swapped_decisions_fail():
    print("decisions of 1 below and 0 above the flip must raise")
    levels, decisions = staircase(0.5185)
    with pytest.raises(offset.DecisionError):
        offset.threshold(levels, 1 - decisions)


def test_worst_in_both_orders():
    print("worst magnitude and lowest value picked whatever the order")
    for values in ({(1, "even"): -8.0e-3, (2, "odd"): 5.0e-3}, {(2, "odd"): 5.0e-3, (1, "even"): -8.0e-3}):
        assert offset.worst(values) == ((1, "even"), -8.0e-3)
    for values in ({(3, "even"): 0.050, (4, "odd"): 0.044}, {(4, "odd"): 0.044, (3, "even"): 0.050}):
        assert offset.lowest(values) == ((4, "odd"), 0.044)


def test_case_log():
    print("reading", CASE)
    text = open(CASE).read()
    groups = offset.read_decisions(text, 0.7)
    assert set(groups) == {("raw", "even", 0), ("raw", "odd", 0), ("up", "even", 15)}
    assert offset.threshold(*groups[("raw", "even", 0)]) == pytest.approx(0.5105, abs=1e-9)
    assert offset.threshold(*groups[("raw", "odd", 0)]) == pytest.approx(0.5285, abs=1e-9)
    assert offset.threshold(*groups[("up", "even", 15)]) == pytest.approx(0.580, abs=1e-9)


def test_missing_or_garbled_decisions_fail():
    print("empty, one-sided, garbled and unresolved decisions must raise")
    text = open(CASE).read()
    with pytest.raises(offset.DecisionError):
        offset.read_decisions("vref 0.518\n", 0.7)
    with pytest.raises(offset.DecisionError):
        offset.read_decisions(text + "decision raw even zero 0.5 0.7 0.0\n", 0.7)
    with pytest.raises(offset.DecisionError):
        offset.read_decisions(text + "decision raw even 0 0.5 0.7\n", 0.7)
    with pytest.raises(offset.DecisionError):
        offset.read_decisions(text + "decision raw even 0 0.5 0.36 0.34\n", 0.7)
    with pytest.raises(offset.DecisionError):
        offset.read_decisions(text + "decision raw even 0 nan 0.7 0.0\n", 0.7)
    with pytest.raises(offset.DecisionError):
        offset.threshold([], [])
    with pytest.raises(offset.DecisionError):
        offset.threshold([0.5, 0.51], [1])
    with pytest.raises(offset.DecisionError):
        offset.threshold([0.5, 0.51, 0.52], [1, 1, 1])
    with pytest.raises(offset.DecisionError):
        offset.threshold([0.5, 0.51, 0.52], [0, 2, 1])
    with pytest.raises(offset.DecisionError):
        offset.worst({})
