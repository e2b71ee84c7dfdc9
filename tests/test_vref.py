"""Vref step and settling measures"""

import math

import numpy as np
import pytest

from measure import steps

STEP = 0.0041
STAIRCASE = [0.371 + STEP * code for code in range(64)]


def test_staircase_known_answer():
    print("staircase of 64 codes, 4.1 mV steps")
    largest, smallest = steps.worst_steps(STAIRCASE)
    assert largest == pytest.approx(STEP, rel=1e-9)
    assert smallest == pytest.approx(STEP, rel=1e-9)
    assert steps.span(STAIRCASE) == pytest.approx((0.371, 0.371 + 63 * STEP), rel=1e-9)
    assert len(steps.steps(STAIRCASE)) == 63


def test_reversed_staircase_steps_down():
    print("staircase read in the wrong order")
    largest, smallest = steps.worst_steps(STAIRCASE[::-1])
    assert largest == pytest.approx(-STEP, rel=1e-9)
    assert smallest == pytest.approx(-STEP, rel=1e-9)


def test_non_monotonic_gives_negative_step():
    print("codes 30 and 31 swapped")
    levels = list(STAIRCASE)
    levels[30], levels[31] = levels[31], levels[30]
    largest, smallest = steps.worst_steps(levels)
    assert smallest == pytest.approx(-STEP, rel=1e-9)
    assert largest == pytest.approx(2 * STEP, rel=1e-9)


@pytest.mark.parametrize("levels", [[0.0, 1.0, 4.0, 6.0], [0.0, 3.0, 4.0, 6.0]])
def test_worst_pick_in_both_orders(levels):
    print(f"unequal steps {np.diff(levels)}")
    assert steps.worst_steps(levels) == (3.0, 1.0)


@pytest.mark.parametrize("levels", [[0.2, 0.5, 0.3], [0.5, 0.2, 0.3]])
def test_span_in_both_orders(levels):
    assert steps.span(levels) == (0.2, 0.5)


def test_code_order_from_pairs():
    print("levels given out of order")
    pairs = [(2, 0.3), (0, 0.1), (1, 0.2)]
    assert list(steps.in_code_order(pairs, 3)) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("pairs", [
    [(0, 0.1), (2, 0.3)],
    [(0, 0.1), (1, 0.2), (1, 0.2), (2, 0.3)],
    [(0, 0.1), (1, 0.2), (3, 0.3)],
    [(0, 0.1), (1, "nan"), (2, 0.3)],
    [(0, 0.1), (1, "garbled"), (2, 0.3)],
    [(0, 0.1), (1.5, 0.2), (2, 0.3)],
])
def test_bad_pairs_fail(pairs):
    with pytest.raises(ValueError):
        steps.in_code_order(pairs, 3)


@pytest.mark.parametrize("levels", [None, [], [0.5], [0.1, float("nan")], [0.1, "x"], [[0.1, 0.2], [0.3, 0.4]]])
def test_missing_or_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        steps.worst_steps(levels)


@pytest.mark.parametrize("low, high", [(0.371, 0.630), (0.630, 0.371)])
def test_settling_of_an_exponential(low, high):
    print(f"single pole from {low} to {high} V, tau 2 ns")
    tau, start = 2e-9, 1e-9
    time = np.linspace(0, 40e-9, 40001)
    wave = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    expected = tau * math.log(abs(high - low) / 1e-3)
    assert steps.settling_time(time, wave, start, high, 1e-3) == pytest.approx(expected, rel=0.01)


def test_settling_counts_the_last_excursion():
    print("a glitch after the wave first settles")
    time = np.linspace(0, 10, 1001)
    wave = np.ones_like(time)
    wave[(time > 6) & (time < 7)] = 1.5
    assert steps.settling_time(time, wave, 1.0, 1.0, 0.01) == pytest.approx(6.0, abs=0.02)


def test_unsettled_or_broken_waves_fail():
    time = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        steps.settling_time(time, time, 0.0, 5.0, 0.01)
    with pytest.raises(ValueError):
        steps.settling_time(time, np.ones(50), 0.0, 1.0, 0.01)
    with pytest.raises(ValueError):
        steps.settling_time(time, np.ones_like(time), 20.0, 1.0, 0.01)
    with pytest.raises(ValueError):
        steps.settling_time(time[::-1], np.ones_like(time), 1.0, 1.0, 0.01)
    with pytest.raises(ValueError):
        steps.settling_time([], [], 0.0, 1.0, 0.01)
