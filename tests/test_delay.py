import numpy as np
import pytest

from measure import delay

PS = 1e-12


def square(highs, lows, edge=10 * PS, step=1 * PS, level=0.7):
    """A clock that starts low for 100 ps, then alternates the given high and low widths (at mid swing)."""
    corners = [(0.0, 0.0), (100 * PS - edge / 2, 0.0)]
    t = 100 * PS
    for high, low in zip(highs, lows):
        corners += [(t + edge / 2, level), (t + high - edge / 2, level)]
        t += high
        corners += [(t + edge / 2, 0.0), (t + low - edge / 2, 0.0)]
        t += low
    time = np.arange(0.0, t, step)
    return time, np.interp(time, *zip(*corners))


def test_crossings_rising_and_falling():
    print("crossings of a known clock")
    time, values = square([120 * PS, 130 * PS], [130 * PS, 120 * PS])
    rise = delay.crossings(time, values, 0.35, True)
    fall = delay.crossings(time, values, 0.35, False)
    assert rise / PS == pytest.approx([100, 350], abs=0.01)
    assert fall / PS == pytest.approx([220, 480], abs=0.01)


def test_pulses_find_a_runt_high():
    print("a 30 ps high runt among 125 ps pulses")
    time, values = square([125 * PS, 30 * PS, 125 * PS], [125 * PS, 125 * PS, 125 * PS])
    assert delay.narrowest_pulse(time, values, 0.35) / PS == pytest.approx(30, abs=0.05)


def test_pulses_find_a_runt_low():
    print("a 40 ps low runt, placed last")
    time, values = square([125 * PS, 125 * PS, 125 * PS], [125 * PS, 125 * PS, 40 * PS])
    assert delay.narrowest_pulse(time, values, 0.35) / PS == pytest.approx(125, abs=0.05)
    time, values = square([125 * PS, 125 * PS, 125 * PS, 125 * PS], [125 * PS, 40 * PS, 125 * PS, 125 * PS])
    assert delay.narrowest_pulse(time, values, 0.35) / PS == pytest.approx(40, abs=0.05)


def test_pulse_window_excludes_outside_runts():
    time, values = square([30 * PS, 125 * PS, 125 * PS], [125 * PS, 125 * PS, 125 * PS])
    assert delay.narrowest_pulse(time, values, 0.35, start=200 * PS) / PS == pytest.approx(125, abs=0.05)


def test_duty_error_of_a_long_high():
    print("duty error of 130/120 ps against a 250 ps period")
    time, values = square([125 * PS, 130 * PS, 125 * PS], [125 * PS, 120 * PS, 125 * PS])
    assert delay.duty_error(time, values, 0.35, 250 * PS) / PS == pytest.approx(5.0, abs=0.05)


def test_duty_error_of_a_short_high():
    time, values = square([115 * PS, 125 * PS], [135 * PS, 125 * PS])
    assert delay.duty_error(time, values, 0.35, 250 * PS) / PS == pytest.approx(10.0, abs=0.05)


def test_next_edge_and_a_missing_one():
    edges = np.array([100, 350, 600]) * PS
    assert delay.next_edge(edges, 120 * PS, 250 * PS) / PS == pytest.approx(350)
    with pytest.raises(delay.DelayError):
        delay.next_edge(edges, 610 * PS, 250 * PS)


def test_continuous_path_hands_over_past_the_last_delay():
    print("two taps with overlapping fine ranges")
    tap0 = 100 + 2.0 * np.arange(10)
    tap1 = 110 + 2.0 * np.arange(10)
    path = delay.continuous_path([tap0, tap1])
    assert path[:10] == pytest.approx(tap0)
    assert path[10] == pytest.approx(120)
    assert path[-1] == pytest.approx(128)
    assert delay.largest_step(path) == pytest.approx(2.0)


def test_continuous_path_shows_a_gap_between_taps():
    tap0 = 100 + 2.0 * np.arange(10)
    tap1 = 130 + 2.0 * np.arange(10)
    path = delay.continuous_path([tap0, tap1])
    assert delay.largest_step(path) == pytest.approx(12.0)


def test_continuous_path_with_a_tap_that_adds_nothing():
    with pytest.raises(delay.DelayError):
        delay.continuous_path([100 + np.arange(5.0), 90 + np.arange(5.0)])


def test_largest_step_keeps_a_fall():
    assert delay.largest_step([0, 2, 4, -3, -1]) == pytest.approx(7)
    assert delay.largest_step([0, 9, 11, 13]) == pytest.approx(9)


def test_range_without_gap_in_both_orders():
    print("the wider run wins wherever it lies")
    wide = list(np.arange(0, 40, 2.0))
    narrow = list(np.arange(60, 70, 2.0))
    assert delay.range_without_gap(wide + narrow, 5) == pytest.approx(38)
    narrow = list(np.arange(0, 10, 2.0))
    wide = list(np.arange(30, 70, 2.0))
    assert delay.range_without_gap(narrow + wide, 5) == pytest.approx(38)
    assert delay.range_without_gap(np.arange(0, 40, 2.0), 1.5) == pytest.approx(0)


def measured_from(fine):
    codes = set(range(16)) | set(range(112, 128))
    for m in range(1, 8):
        codes |= {16 * m - 1, 16 * m}
    return {code: fine[code] for code in codes}


def test_compose_fine_rebuilds_a_segmented_line():
    print("segmented fine line with a slope that grows by segment")
    code = np.arange(128)
    unit = 1.5 + 0.01 * (code // 16)
    true = 200 + np.concatenate([[0], np.cumsum(unit[1:])])
    composed, error = delay.compose_fine(measured_from(true))
    assert composed == pytest.approx(true, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_compose_fine_reports_a_segment_that_does_not_fit():
    code = np.arange(128)
    true = 200 + 2.0 * code
    true[48:64] += 3.0 * np.arange(16) / 15
    composed, error = delay.compose_fine(measured_from(true))
    assert error == pytest.approx(3.0, abs=1e-9)


def test_compose_fine_needs_every_boundary():
    measured = measured_from(200 + 2.0 * np.arange(128))
    del measured[63]
    with pytest.raises(delay.DelayError):
        delay.compose_fine(measured)
    measured = measured_from(200 + 2.0 * np.arange(128))
    measured[0] = float("nan")
    with pytest.raises(delay.DelayError):
        delay.compose_fine(measured)


def test_garbled_waveforms_fail():
    print("garbled inputs")
    with pytest.raises(delay.DelayError):
        delay.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(delay.DelayError):
        delay.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(delay.DelayError):
        delay.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(delay.DelayError):
        delay.narrowest_pulse([0, 1, 2], [0, 0, 0], 0.5)
    with pytest.raises(delay.DelayError):
        delay.largest_step([1.0])
    with pytest.raises(delay.DelayError):
        delay.range_without_gap([1.0, float("nan")], 5)
