"""Sampling instants of the read lane's slicers"""

import numpy as np
import pytest

from measure import prbs, sampling

PS = 1e-12
UI = 125 * PS
PERIOD = 2 * UI
VDD = 0.7
START = 2.5e-9
LOW, HIGH = 0.34, 0.70
EDGE = 40 * PS
SETTLE = 150 * PS


def lane(pad_delay=813 * PS, instants=(436.7 * PS, 441.7 * PS), flips=(-5 * PS, -7 * PS), count=160, step=0.5 * PS):
    """A pad with 40 ps edges centred on each bit's start, PAD_DELAY after its launch at START + k UI, and two
    slicers whose clock edges come INSTANTS after the pad start of each bit of their parity and that decide the pad
    at their FLIPS from the edge."""
    bits = prbs.prbs7(count, 0x7F)
    time = np.arange(0.0, START + pad_delay + (count + 6) * UI, step)
    starts = START + pad_delay + UI * np.arange(count)
    level = np.full_like(time, 1.0)
    previous = 1
    for start, bit in zip(starts, bits):
        ramp = np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= start - EDGE / 2, previous + (bit - previous) * ramp, level)
        previous = bit
    pad = LOW + (HIGH - LOW) * level
    waves = {"pad": pad}
    for parity, name in enumerate(("even", "odd")):
        clock = np.zeros_like(time)
        output = np.zeros_like(time)
        for start in starts[parity::2]:
            edge = start + instants[parity]
            clock = np.where((time >= edge) & (time < edge + UI), VDD, clock)
            decided = np.interp(edge + flips[parity], time, pad) > 0.5 * (LOW + HIGH)
            output = np.where(time >= edge + 20 * PS, VDD * decided, output)
        waves[f"clk_{name}"], waves[f"d_{name}"] = clock, output
    return time, waves, bits, starts


def measured(time, waves, bits, starts, name, parity):
    return sampling.slicer_instant(time, waves[f"clk_{name}"], waves[f"d_{name}"], VDD, bits, starts, UI, PERIOD,
                                   parity, SETTLE)


# Pad delay

@pytest.mark.parametrize("delay", [813 * PS, 640 * PS])
def test_pad_delay_of_a_known_channel(delay):
    print(f"bits launched {delay * 1e12:.0f} ps before their start at the pad give that delay")
    time, waves, bits, _ = lane(pad_delay=delay)
    found = sampling.pad_delay(time, waves["pad"], bits, START, UI, START + delay + 20 * PS)
    assert found == pytest.approx(delay, abs=0.05 * PS)


def test_pad_delay_placed_a_ui_off_fails():
    print("a first start placed a whole UI from the pad's edges finds them nowhere near and fails")
    time, waves, bits, _ = lane()
    with pytest.raises(sampling.SamplingError):
        sampling.pad_delay(time, waves["pad"], bits, START, UI, START + 813 * PS + UI / 2 + 20 * PS)


def test_pad_delay_of_garbled_input_fails():
    print("a NaN on the pad, a flat pad or too few bits must fail")
    time, waves, bits, _ = lane()
    broken = waves["pad"].copy()
    broken[100] = np.nan
    with pytest.raises(sampling.SamplingError):
        sampling.pad_delay(time, broken, bits, START, UI, START + 813 * PS)
    with pytest.raises(sampling.SamplingError):
        sampling.pad_delay(time, np.full_like(time, 0.5), bits, START, UI, START + 813 * PS)
    with pytest.raises(sampling.SamplingError):
        sampling.pad_delay(time, waves["pad"], bits[:4], START, UI, START + 813 * PS)


# Slicer instants

@pytest.mark.parametrize("instants", [(436.7 * PS, 441.7 * PS), (441.7 * PS, 380.2 * PS)])
def test_slicer_instants_within_a_dqs_period(instants):
    print(f"clock edges {instants[0] * 1e12:.1f} and {instants[1] * 1e12:.1f} ps after the bits of their own DQS "
          "edges come back within one DQS period")
    time, waves, bits, starts = lane(instants=instants)
    for parity, name in enumerate(("even", "odd")):
        found = measured(time, waves, bits, starts, name, parity)
        assert found.instant == pytest.approx(instants[parity] % PERIOD, abs=0.3 * PS)
        assert found.spread < 0.01 * PS
        assert found.matched == 1.0
        assert found.edges > 60


def test_slicer_of_the_wrong_parity_is_a_ui_off():
    print("the even slicer's edges read as the odd slicer's come out one UI from the truth")
    time, waves, bits, starts = lane()
    found = measured(time, waves, bits, starts, "even", 1)
    assert found.instant == pytest.approx((436.7 * PS - UI) % PERIOD, abs=0.3 * PS)


def test_decisions_that_follow_no_bit_fail():
    print("an output that does not follow the bits at the clock edges must fail")
    time, waves, bits, starts = lane()
    waves["d_even"] = VDD * (np.sin(time / 37e-12) > 0)
    with pytest.raises(sampling.SamplingError, match="match the bits"):
        measured(time, waves, bits, starts, "even", 0)


def test_slicer_instant_of_missing_or_garbled_input_fails():
    print("a clock that never rises, unequal bits and starts, or a NaN must fail")
    time, waves, bits, starts = lane()
    with pytest.raises(sampling.SamplingError):
        sampling.slicer_instant(time, np.zeros_like(time), waves["d_even"], VDD, bits, starts, UI, PERIOD, 0, SETTLE)
    with pytest.raises(sampling.SamplingError):
        sampling.slicer_instant(time, waves["clk_even"], waves["d_even"], VDD, bits[:-1], starts, UI, PERIOD, 0, SETTLE)
    broken = waves["clk_even"].copy()
    broken[50] = np.nan
    with pytest.raises(sampling.SamplingError):
        sampling.slicer_instant(time, broken, waves["d_even"], VDD, bits, starts, UI, PERIOD, 0, SETTLE)


# Model against lane

def test_fine_step_of_a_table():
    table = 300 * PS + np.arange(4)[:, None] * 120 * PS + np.arange(128)[None, :] * 2 * PS
    table[0, 65:] += np.arange(63) * 1 * PS
    assert sampling.fine_step(table, 0, 30) == pytest.approx(2 * PS)
    assert sampling.fine_step(table, 0, 64) == pytest.approx(2.5 * PS)
    assert sampling.fine_step(table, 0, 127) == pytest.approx(3 * PS)
    with pytest.raises(sampling.SamplingError):
        sampling.fine_step(table[:, ::-1], 1, 40)
    with pytest.raises(sampling.SamplingError):
        sampling.fine_step(table, 4, 0)


@pytest.mark.parametrize("lane_ps, steps", [(186.7, 0.0), (190.7, 2.0), (182.2, 2.25), (186.7 + 250, 0.0)])
def test_error_in_fine_steps(lane_ps, steps):
    print(f"a model instant of 431.7 ps with a -5 ps flip against a lane edge at {lane_ps:.1f} ps is {steps} steps")
    found = sampling.error_steps(431.7 * PS, -5 * PS, lane_ps * PS % PERIOD, 2 * PS, PERIOD)
    assert found == pytest.approx(steps, abs=1e-6)


def test_error_of_a_slicer_a_ui_off():
    print("a model instant one UI from the lane's is 62.5 steps of 2 ps off, whichever way")
    assert sampling.error_steps(431.7 * PS + UI, -5 * PS, 186.7 * PS, 2 * PS, PERIOD) == pytest.approx(62.5)
    assert sampling.error_steps(431.7 * PS - UI, -5 * PS, 186.7 * PS, 2 * PS, PERIOD) == pytest.approx(62.5)


def test_error_of_garbled_input_fails():
    with pytest.raises(sampling.SamplingError):
        sampling.error_steps(float("nan"), 0.0, 186.7 * PS, 2 * PS, PERIOD)
    with pytest.raises(sampling.SamplingError):
        sampling.error_steps(431.7 * PS, 0.0, 186.7 * PS, 0.0, PERIOD)


# Lane bench

def tables_at(even_ps, odd_ps, flips=(-5 * PS, -7 * PS)):
    """Sample tables of 2 ps fine steps that give EVEN_PS and ODD_PS at code 0/54."""
    line = np.arange(4)[:, None] * 120 * PS + (np.arange(128)[None, :] - 54) * 2 * PS
    return {"sample_even": line + even_ps * PS, "sample_odd": line + odd_ps * PS, "flip_even": flips[0],
            "flip_odd": flips[1]}


def test_lane_reads_both_slicers_from_its_waveforms():
    print("the read bench's glue finds the 813 ps pad delay and both clock edges within a DQS period")
    from benches.lane import read
    time, waves, bits, _ = lane(instants=(436.7 * PS, 458.7 * PS))
    found, delay = read.sampling_instants(time, waves, VDD, bits, START + 813 * PS + 8 * UI + 10 * PS)
    assert delay == pytest.approx(813 * PS, abs=0.05 * PS)
    assert found["even"].instant == pytest.approx(186.7 * PS, abs=0.3 * PS)
    assert found["odd"].instant == pytest.approx(208.7 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("swapped", [False, True])
def test_model_against_lane_with_tables_swapped(swapped):
    print(f"odd slicer 20 ps after the even one, the model's tables {'swapped' if swapped else 'in place'}")
    from benches.lane import run
    entries = tables_at(431.7, 451.7)
    instants = {"even": 431.7 * PS, "odd": 451.7 * PS}
    if swapped:
        instants = {"even": instants["odd"], "odd": instants["even"]}
    model = {"code": (0, 54), "sampling": instants}
    lane_figures = {"sample_lane_even_ps": 186.7, "sample_lane_odd_ps": 208.7}
    errors, steps = run.sampling_errors(model, lane_figures, entries)
    assert steps == {"even": pytest.approx(2 * PS), "odd": pytest.approx(2 * PS)}
    if swapped:
        assert errors["even"] == pytest.approx(10.0) and errors["odd"] == pytest.approx(10.0)
        assert min(errors.values()) > 2
    else:
        assert errors["even"] == pytest.approx(0.0, abs=1e-6) and errors["odd"] == pytest.approx(0.0, abs=1e-6)


def test_model_against_lane_without_a_figure_fails():
    from benches.lane import run
    model = {"code": (0, 54), "sampling": {"even": 431.7 * PS, "odd": 451.7 * PS}}
    with pytest.raises(KeyError):
        run.sampling_errors(model, {"sample_lane_even_ps": 186.7}, tables_at(431.7, 451.7))
    with pytest.raises(sampling.SamplingError):
        run.sampling_errors(model, {"sample_lane_even_ps": 186.7, "sample_lane_odd_ps": float("nan")},
                            tables_at(431.7, 451.7))


@pytest.mark.parametrize("shifts", [(0.03, -0.01), (-0.01, 0.03)])
def test_lane_eye_at_each_slicers_threshold(shifts):
    print(f"slicers {shifts[0] * 1e3:+.0f} and {shifts[1] * 1e3:+.0f} mV from Vref on a settled 360 mV eye: the "
          "worse height is the one furthest from the middle")
    from benches.lane import read
    time, waves, bits, _ = lane()
    middle = 0.5 * (LOW + HIGH)
    thresholds = {"even": middle + shifts[0], "odd": middle + shifts[1]}
    start = START + 813 * PS + 8 * UI
    eyes, height, width = read.slicer_eyes(time, waves["pad"], thresholds, start, bits[8:-8])
    for name, shift in zip(("even", "odd"), shifts):
        assert eyes[name].height == pytest.approx(HIGH - LOW - 2 * abs(shift), abs=1e-6)
    assert height == pytest.approx(HIGH - LOW - 0.06, abs=1e-6)
    assert width == min(eyes["even"].width, eyes["odd"].width) < max(eyes["even"].width, eyes["odd"].width)
