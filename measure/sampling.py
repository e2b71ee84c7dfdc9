"""Sampling instants of the read lane's slicers"""

from dataclasses import dataclass

import numpy as np

from measure import delay, waveform

# Transitions that start a bit's delay at the pad follow at least this many equal bits, so that the pad starts
# from a settled level as the step response of the tables does
SETTLED_RUN = 4

# Shifts, in UI, tried between a clock edge's own UI at the pad and the bit that its slicer decided
SHIFTS = range(-2, 3)

# Share of a slicer's decisions that must match the bits it is taken to sample
MATCHED = 0.95


class SamplingError(ValueError):
    pass


@dataclass
class Instant:
    instant: float
    spread: float
    edges: int
    matched: float
    shift: int


def pad_levels(pad):
    """Low and high settled levels of a pad waveform, from its 2nd and 98th percentiles."""
    pad = np.asarray(pad, dtype=float)
    if pad.ndim != 1 or len(pad) < 2 or not np.all(np.isfinite(pad)):
        raise SamplingError("the pad waveform is empty or holds a value that is not a number")
    low, high = np.percentile(pad, [2, 98])
    if not high > low:
        raise SamplingError(f"the pad does not swing: {low:.4f} to {high:.4f} V")
    return float(low), float(high)


def pad_delay(time, pad, bits, first_launch, ui, first_start):
    """Delay from a bit's launch at the DRAM source to its start at the pad (s).

    Bit k of BITS is launched at FIRST_LAUNCH + k UI, and FIRST_START places bit 0 at the pad to within a
    quarter UI. A bit starts where the pad crosses the middle of its settled levels, read on every transition
    that follows SETTLED_RUN equal bits, and the delay is their median.
    """
    time, pad = waveform.checked(time, pad, SamplingError)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < SETTLED_RUN + 2 or not np.all(np.isin(bits, (0, 1))):
        raise SamplingError("the bits must be a sequence of 0 and 1 longer than a settled run")
    if not ui > 0:
        raise SamplingError(f"the UI {ui} is not positive")
    low, high = pad_levels(pad[time >= first_start])
    middle = 0.5 * (low + high)
    rising = delay.crossings(time, pad, middle, True)
    falling = delay.crossings(time, pad, middle, False)

    found = []
    for k in range(SETTLED_RUN, len(bits)):
        before = bits[k - SETTLED_RUN:k]
        if bits[k] == bits[k - 1] or np.any(before != before[0]):
            continue
        crossings = rising if bits[k] else falling
        expected = first_start + k * ui
        if not len(crossings):
            break
        nearest = crossings[int(np.argmin(np.abs(crossings - expected)))]
        if abs(nearest - expected) > ui / 2:
            raise SamplingError(f"bit {k} crosses the middle of the pad levels nowhere within half a UI of "
                                f"{expected * 1e9:.4f} ns")
        found.append(nearest - (first_launch + k * ui))
    if len(found) < 3:
        raise SamplingError(f"only {len(found)} transitions after a settled run lie on the pad")
    return float(np.median(found))


def slicer_instant(time, clock, output, vdd, bits, bit_starts, ui, period, parity, settle):
    """Instant of one slicer from the start at the pad of the bit launched with its own DQS edge to its clock edge,
    within one DQS PERIOD (s).

    BIT_STARTS are the starts at the pad of the BITS. The even slicer (PARITY 0) works on the bits launched with
    the rising DQS edge, bits 0, 2, 4 and so on, and the odd slicer on the others. Each rising CLOCK edge inside
    the bits is paired with the bit that the slicer's OUTPUT decided SETTLE later, found as the shift from the
    edge's own UI at which the decisions best match the bits.
    """
    time, clock = waveform.checked(time, clock, SamplingError)
    _, output = waveform.checked(time, output, SamplingError)
    bits = np.asarray(bits)
    starts = np.asarray(bit_starts, dtype=float)
    if bits.ndim != 1 or bits.shape != starts.shape or not np.all(np.isin(bits, (0, 1))):
        raise SamplingError(f"{len(bits)} bits against {len(starts)} bit starts, or a bit that is neither 0 nor 1")
    if parity not in (0, 1) or not (ui > 0 and period > ui and settle > 0):
        raise SamplingError(f"bad parity {parity}, UI {ui}, period {period} or settle {settle}")
    edges = delay.crossings(time, clock, vdd / 2, True)
    reach = max(abs(shift) for shift in SHIFTS) + 1
    edges = edges[(edges >= starts[0] + reach * ui) & (edges < starts[-1] - reach * ui) & (edges + settle <= time[-1])]
    if len(edges) < 8:
        raise SamplingError(f"only {len(edges)} clock edges lie inside the bits")
    own = np.floor((edges - starts[0]) / ui).astype(int)
    decided = (np.interp(edges + settle, time, output) > vdd / 2).astype(int)

    # Find the bit each edge decided
    scores = {shift: float(np.mean(decided == bits[own + shift])) for shift in SHIFTS}
    shift = max(scores, key=scores.get)
    if scores[shift] < MATCHED:
        raise SamplingError(f"the slicer's decisions match the bits at best {scores[shift] * 100:.1f} % of the time")
    sampled = own + shift
    if len(np.unique(sampled % 2)) != 1:
        raise SamplingError("the slicer's clock edges decide bits of both parities")

    # Refer each edge to the bit of its own DQS edge
    within = edges - starts[sampled] + ((sampled - parity) % 2) * ui
    return Instant(instant=float(np.mean(within)), spread=float(np.ptp(within)), edges=len(edges),
                   matched=float(scores[shift]), shift=int(shift))


def wrapped(difference, period):
    """DIFFERENCE folded into half a PERIOD either side of zero."""
    if not period > 0 or not np.isfinite(difference):
        raise SamplingError(f"cannot fold {difference} into a period of {period}")
    return float((difference + period / 2) % period - period / 2)


def fine_step(table, coarse, fine):
    """Delay step of the fine line at a code, from a sample table: the mean of its steps on either side."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise SamplingError(f"a sample table of shape {table.shape} or with a value that is not a number")
    if coarse not in range(table.shape[0]) or fine not in range(table.shape[1]):
        raise SamplingError(f"code {coarse}/{fine} lies outside the sample table")
    row = table[coarse]
    steps = np.diff(row)[max(fine - 1, 0):fine + 1]
    if not np.all(steps > 0):
        raise SamplingError(f"the sample table does not rise with the fine code at {coarse}/{fine}")
    return float(np.mean(steps))


def error_steps(model, flip, lane, step, period):
    """Distance of the model's sampling instant from the lane's, in fine steps of STEP.

    MODEL is the model's instant after the bit's start at the pad, which includes the slicer's FLIP from its
    clock edge, and LANE the lane's clock edge after the same bit start. Both are read within one DQS PERIOD.
    """
    if not step > 0 or not all(np.isfinite(value) for value in (model, flip, lane)):
        raise SamplingError(f"model {model}, flip {flip}, lane {lane} and step {step} must be numbers, the step "
                            "positive")
    return abs(wrapped(model - flip - lane, period)) / step
