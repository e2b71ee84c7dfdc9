"""Model table measures and the table file"""

import re
import textwrap
from pathlib import Path

import numpy as np

from measure import waveform


class TableError(ValueError):
    pass


# Responses

def resample(time, values, start, spacing, count):
    """Values at start + k spacing for k < count, linearly interpolated. The grid must lie inside the record."""
    time, values = waveform.checked(time, values, TableError)
    if not spacing > 0 or count < 2:
        raise TableError(f"bad grid: spacing {spacing}, {count} points")
    grid = start + spacing * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise TableError(f"the grid from {grid[0]:.4g} to {grid[-1]:.4g} s leaves the record "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(grid, time, values)


def pulse_from_step(time, step, ui, start, spacing, count):
    """The response to one bit, step(t) - step(t - ui), on the grid start + k spacing.

    STEP is the response to a step launched at START and is zero before it. The record must begin at
    least one UI before START.
    """
    if not ui > 0:
        raise TableError(f"the UI {ui} is not positive")
    now = resample(time, step, start, spacing, count)
    before = resample(time, step, start - ui, spacing, count)
    return now - before


def step_delay(time, step, start, fraction=0.5):
    """Time from START until STEP first crosses FRACTION of its final value, interpolated."""
    time, step = waveform.checked(time, step, TableError)
    final = step[-1]
    if abs(final) <= 0:
        raise TableError("the step has no final value")
    level = fraction * final
    after = time >= start
    normalised = step[after] / final - fraction
    above = np.flatnonzero(normalised >= 0)
    if not len(above) or above[0] == 0:
        raise TableError(f"the step does not cross {fraction:.2f} of its final value after {start:.4g} s")
    index = above[0] - 1
    times, values = time[after], step[after]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]) - start)


def drift(time, values, start, stop):
    """Largest change of values within start to stop, to check that a level has settled."""
    time, values = waveform.checked(time, values, TableError)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TableError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.ptp(values[inside]))


def settled_length(time, steps, start, ui, window, tolerance, arrived, checks, bound):
    """Whole UIs from START after which every step response in STEPS has settled, at most BOUND.

    A step has settled at START + n UI when it moves at most TOLERANCE over the WINDOW that ends there and at each
    of the CHECKS - 1 UIs after. The first step's arrival is its first point at least ARRIVED from zero, and
    the checks start once a window lies wholly after the first echo, which reaches the pad three flights after
    the step at the source. A step that never arrives, or that still moves at BOUND UIs or at the end of the
    record, fails.
    """
    steps = [waveform.checked(time, values, TableError)[1] for values in steps]
    time = np.asarray(time, dtype=float)
    if not steps:
        raise TableError("no step response to settle")
    if not (ui > 0 and window > 0 and tolerance > 0 and arrived > 0) or int(checks) != checks or checks < 1 \
            or int(bound) != bound or bound < 1:
        raise TableError(f"bad settling check: UI {ui}, window {window}, tolerance {tolerance}, arrival "
                         f"{arrived}, {checks} checks, bound {bound}")
    if not time[0] <= start < time[-1]:
        raise TableError(f"the step at {start:.4g} s lies outside the record")

    # Find the arrival and the first echo
    reached = np.flatnonzero((time >= start) & (np.abs(steps[0]) >= arrived))
    if not len(reached):
        raise TableError(f"the step never moves {arrived * 1e3:.1f} mV from its level")
    echo = start + 3 * (time[reached[0]] - start)
    first = max(1, int(np.ceil((echo + window - start) / ui - 1e-9)))

    # Walk the checks a UI at a time
    moved = None
    for count in range(first, int(bound) + 1):
        ends = start + ui * np.arange(count, count + int(checks))
        if ends[-1] > time[-1]:
            raise TableError(f"the record ends {(time[-1] - start) / ui:.1f} UI after the step, before the step "
                             "settles")
        moved = [max(drift(time, values, end - window, end) for values in steps) for end in ends]
        if max(moved) <= tolerance:
            return count
    raise TableError(f"the step still moves {moved[0] * 1e3:.2f} mV over {window * 1e9:.2f} ns at {bound} UI after "
                     f"it, so it does not settle within {bound} UI")


def toggle_edges(pulse, spacing, ui, level):
    """Crossings of LEVEL (V above the response's base) by a line that toggles every UI, built from its PULSE
    response on a grid of SPACING, as {"rising": (time, slope), "falling": (time, slope)}.

    Ones go out at even bits from the source time 0 back, so the waveform repeats every two UIs, and each crossing
    time lies in [0, 2 UI) after the last rising launch (the flight of a rising edge, modulo two UIs; a falling
    edge goes out a UI later). Each slope is in V/s, signed. Every cursor of the response counts.
    """
    pulse = np.asarray(pulse, dtype=float).reshape(-1)
    if len(pulse) < 2 or not np.all(np.isfinite(pulse)):
        raise TableError("the pulse response needs at least two finite points")
    if not (spacing > 0 and ui > 0 and np.isfinite(level)):
        raise TableError(f"bad toggle: spacing {spacing}, UI {ui}, level {level}")

    # Sum the cursors of the ones over two UIs
    grid = np.arange(int(round(2 * ui / spacing))) * spacing
    wave = np.zeros_like(grid)
    reach = int(np.ceil(len(pulse) * spacing / ui)) + 2
    for bit in range(-reach - reach % 2, 1, 2):
        wave += np.interp(grid - bit * ui, np.arange(len(pulse)) * spacing, pulse, left=0.0, right=0.0)

    # Find the one crossing each way, the waveform closing on itself after two UIs
    grid, wave = np.append(grid, 2 * ui), np.append(wave, wave[0])
    found = {}
    for name, rising in (("rising", True), ("falling", False)):
        above = wave - level
        index = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0) if rising else (above[:-1] > 0) & (above[1:] <= 0))
        if len(index) != 1:
            raise TableError(f"the toggling line crosses {level * 1e3:.1f} mV {name} {len(index)} times in two UIs, "
                             "not once")
        k = index[0]
        slope = (wave[k + 1] - wave[k]) / spacing
        found[name] = (float(grid[k] + (level - wave[k]) / slope), float(slope))
    return found


def strobe_flight(edges, period, guess):
    """Mean time from each strobe launch, at a whole PERIOD, to its pad edge in EDGES, each paired with the launch
    that GUESS puts it nearest to. The flights must agree within a quarter period of the guess and of each other."""
    edges = np.asarray(edges, dtype=float).reshape(-1)
    if not len(edges) or not np.all(np.isfinite(edges)) or not (period > 0 and np.isfinite(guess)):
        raise TableError("the strobe flight needs finite pad edges, a period and a guess")
    flights = edges - period * np.floor((edges - guess) / period + 0.5)
    if np.ptp(flights) > period / 4:
        raise TableError(f"the strobe's flights spread over {np.ptp(flights) * 1e12:.1f} ps")
    return float(np.mean(flights))


# Vernier

def nearest_edges(edges, rising, instants, guess):
    """For each sampling instant, the data edge nearest instant + guess: its offset from the instant and its polarity.

    EDGES are the data crossings at the pad in time order and RISING their polarities (1 rising).
    """
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising)
    instants = np.asarray(instants, dtype=float)
    if edges.ndim != 1 or edges.shape != rising.shape or len(edges) < 2:
        raise TableError("the vernier needs at least two data edges, each with its polarity")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(instants))):
        raise TableError("a vernier time is not a number")
    if np.any(np.diff(edges) <= 0):
        raise TableError("the data edges are not in time order")
    index = np.array([int(np.argmin(np.abs(edges - (at + guess)))) for at in instants], dtype=int)
    return edges[index] - instants, rising[index].astype(int)


def caught_edges(offsets, polarities, decisions):
    """Which swept data edges a slicer caught, as 0 or 1 a sample (see vernier_instant)."""
    offsets = np.asarray(offsets, dtype=float)
    polarities = np.asarray(polarities)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.shape != polarities.shape or offsets.shape != decisions.shape:
        raise TableError(f"{len(offsets)} offsets, {len(polarities)} polarities and {len(decisions)} decisions")
    if not np.all(np.isfinite(offsets)):
        raise TableError("a vernier offset is not a number")
    if not np.all(np.isin(polarities, (0, 1))) or not np.all(np.isin(decisions, (0, 1))):
        raise TableError("a polarity or decision is neither 0 nor 1")
    return (decisions == polarities).astype(int)


def flip_side(offsets, polarities, decisions):
    """Where the flip lies against the swept offsets: +1 later than all of them (every edge caught), -1 earlier
    (none caught), 0 among them."""
    caught = caught_edges(offsets, polarities, decisions)
    if not len(caught):
        raise TableError("the vernier has no sample")
    if caught.all():
        return 1
    return -1 if not caught.any() else 0


def vernier_instant(offsets, polarities, decisions, mixed=0):
    """Flip instant of a vernier: the offset from the sampling clock edge at which a data edge is caught.

    Each sample has the offset of its nearest data edge from the sampling clock edge, the edge's
    polarity (1 rising) and the decided bit. A decision equal to the polarity took the bit after the
    edge, so the edge came before the sampling instant. The flip instant lies halfway between the latest
    edge caught and the earliest edge missed. Where a missed edge comes before a caught one, at most MIXED
    samples may lie from the one to the other.
    """
    caught = caught_edges(offsets, polarities, decisions)
    offsets = np.asarray(offsets, dtype=float)
    if not len(caught) or caught.all() or not caught.any():
        kind = "caught" if len(caught) and caught.all() else "missed"
        raise TableError(f"the vernier does not flip cleanly: every edge from {offsets.min() * 1e12:+.2f} to "
                         f"{offsets.max() * 1e12:+.2f} ps was {kind}" if len(caught) else "the vernier has no sample")
    latest, earliest = offsets[caught == 1].max(), offsets[caught == 0].min()
    if latest > earliest:
        between = int(np.count_nonzero((offsets >= earliest) & (offsets <= latest)))
        if between > mixed:
            raise TableError(f"the vernier does not flip cleanly: {between} samples mix from an edge missed at "
                             f"{earliest * 1e12:+.2f} ps to one caught at {latest * 1e12:+.2f} ps")
    return float((latest + earliest) / 2)


# Delay table

def interpolate_codes(measured, count=128):
    """Delays at every fine code, piecewise linear between the measured codes, which must include both ends."""
    if not measured:
        raise TableError("no measured fine code")
    codes = sorted(int(code) for code in measured)
    if codes[0] != 0 or codes[-1] != count - 1:
        raise TableError(f"the measured codes must include 0 and {count - 1}, not {codes[0]} to {codes[-1]}")
    values = np.array([float(measured[code]) for code in codes])
    if not np.all(np.isfinite(values)):
        raise TableError("a measured delay is not a number")
    if np.any(np.diff(values) <= 0):
        raise TableError("the measured delay does not rise with the fine code")
    return np.interp(np.arange(count), codes, values)


def delays_near(pad, clock, predicted, period):
    """Delay from each pad edge to the clock edge nearest PREDICTED after it.

    The clock edge must lie within a quarter PERIOD of the prediction, so that an edge of the period
    before or after cannot be taken for it.
    """
    pad = np.asarray(pad, dtype=float).reshape(-1)
    clock = np.asarray(clock, dtype=float).reshape(-1)
    if not len(pad) or not len(clock):
        raise TableError("no pad edge or no clock edge to pair")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(clock))) or not np.isfinite(predicted):
        raise TableError("an edge time or the predicted delay is not a number")
    if np.any(np.diff(clock) <= 0):
        raise TableError("the clock edges are not in time order")
    if not period > 0:
        raise TableError(f"the period {period} is not positive")
    found = []
    for edge in pad:
        nearest = clock[int(np.argmin(np.abs(clock - edge - predicted)))]
        if abs(nearest - edge - predicted) > period / 4:
            raise TableError(f"no clock edge within {period / 4 * 1e12:.1f} ps of {predicted * 1e12:.1f} ps after the "
                             f"pad edge at {edge * 1e9:.4f} ns")
        found.append(nearest - edge)
    return np.array(found)


# Table file

SIZES = {"vref": 64, "trim_even": 31, "trim_odd": 31, "leg_pu": 128, "leg_pd": 128}
SINGLES = ("vdd", "ui", "pad_low", "pad_high", "pulse_step", "offset_even", "offset_odd", "offset_sigma",
           "flip_even", "flip_odd", "zq_resistor", "zq_offset", "noise", "jitter")
COUNTED = ("pulse_victim", "pulse_aggressor1", "pulse_aggressor2")
SAMPLED = ("sample_even", "sample_odd")
LENGTH = "response_ui"
ORDER = ("corner", "vdd", "ui", "pad_low", "pad_high", "pulse_step", LENGTH) + COUNTED + (
    "vref", "trim_even", "trim_odd", "offset_even", "offset_odd", "offset_sigma") + SAMPLED + (
    "flip_even", "flip_odd", "leg_pu", "leg_pd", "zq_resistor", "zq_offset", "noise", "jitter")
SAMPLE_TAPS, SAMPLE_CODES = 4, 128
COMMENT_WIDTH = 108


def _numbers(key, values, size=None):
    array = np.asarray(values, dtype=float).reshape(-1)
    if size is not None and array.size != size:
        raise TableError(f"{key} has {array.size} values, not {size}")
    if not array.size or not np.all(np.isfinite(array)):
        raise TableError(f"{key} holds a value that is not a number")
    return array


def response_points(entries):
    """Points of each pulse response: its length in whole UIs (response_ui) on the pulse_step grid. Every response
    present must have exactly that many."""
    try:
        length, ui, step = entries[LENGTH], float(entries["ui"]), float(entries["pulse_step"])
    except KeyError as missing:
        raise TableError(f"the responses need {missing.args[0]}") from None
    if int(length) != length or length < 1 or not (ui > 0 and step > 0):
        raise TableError(f"{LENGTH} {length} is not a whole number of UIs, or the UI {ui} or step {step} is bad")
    points = int(round(length * ui / step))
    if abs(points * step - length * ui) > 1e-3 * step:
        raise TableError(f"{length} UIs of {ui} s are not a whole number of {step} s steps")
    for key in COUNTED:
        if key in entries and np.size(entries[key]) != points:
            raise TableError(f"{key} has {np.size(entries[key])} points, not the {points} of {int(length)} UIs")
    return points


def table_lines(entries, comments=None):
    """The lines of a table file. ENTRIES maps each key to its values; COMMENTS maps a key to the comment
    lines written above it (key None for the top of the file)."""
    comments = comments or {}
    unknown = set(entries) - set(ORDER)
    if unknown:
        raise TableError(f"unknown table keys: {', '.join(sorted(unknown))}")
    if any(key in entries for key in COUNTED + (LENGTH,)):
        response_points(entries)
    lines = _comment(comments.get(None, []))
    for key in ORDER:
        if key not in entries:
            continue
        lines += _comment(comments.get(key, []))
        value = entries[key]
        if key == "corner":
            if not re.fullmatch(r"[a-z]+", str(value)):
                raise TableError(f"corner {value!r} is not a corner name")
            lines.append(f"corner {value}")
        elif key in SINGLES:
            lines.append(f"{key} {_numbers(key, [value], 1)[0]:.6g}")
        elif key == LENGTH:
            lines.append(f"{key} {int(value)}")
        elif key in COUNTED:
            array = _numbers(key, value)
            lines.append(f"{key} {array.size} " + " ".join(f"{v:.6g}" for v in array))
        elif key in SAMPLED:
            taps = np.asarray(value, dtype=float)
            if taps.shape != (SAMPLE_TAPS, SAMPLE_CODES):
                raise TableError(f"{key} has shape {taps.shape}, not {SAMPLE_TAPS} by {SAMPLE_CODES}")
            for tap in range(SAMPLE_TAPS):
                row = _numbers(key, taps[tap], SAMPLE_CODES)
                lines.append(f"{key} {tap} " + " ".join(f"{v:.5e}" for v in row))
        else:
            lines.append(f"{key} " + " ".join(f"{v:.6g}" for v in _numbers(key, value, SIZES[key])))
    return lines


def _comment(texts):
    return [f"# {line}" for text in texts for line in textwrap.wrap(text, COMMENT_WIDTH)]


def write_table(path, entries, comments=None):
    path = Path(path)
    path.write_text("\n".join(table_lines(entries, comments)) + "\n")
    return path


def read_table(path):
    """A table file as {key: value}: a name for corner, a float for single values, arrays for the rest."""
    entries = {}
    samples = {key: {} for key in SAMPLED}
    seen = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key, *words = text.split()
        where = f"line {number} ({key})"
        if key not in SAMPLED and key in seen:
            raise TableError(f"{where}: repeated")
        seen.add(key)
        if key == "corner":
            if len(words) != 1:
                raise TableError(f"{where}: corner takes one name")
            entries[key] = words[0]
            continue
        try:
            values = np.array([float(word) for word in words])
        except ValueError:
            raise TableError(f"{where}: a value is not a number") from None
        if not np.all(np.isfinite(values)):
            raise TableError(f"{where}: a value is not finite")
        if key in SINGLES:
            if values.size != 1:
                raise TableError(f"{where}: takes one value, not {values.size}")
            entries[key] = float(values[0])
        elif key == LENGTH:
            if values.size != 1 or int(values[0]) != values[0] or values[0] < 1:
                raise TableError(f"{where}: takes one whole number of UIs")
            entries[key] = int(values[0])
        elif key in COUNTED:
            if values.size < 2 or values[0] != values.size - 1:
                raise TableError(f"{where}: the count does not match the values")
            entries[key] = values[1:]
        elif key in SAMPLED:
            if values.size != SAMPLE_CODES + 1 or not values[0] in range(SAMPLE_TAPS):
                raise TableError(f"{where}: needs a tap 0 to {SAMPLE_TAPS - 1} and {SAMPLE_CODES} values")
            if int(values[0]) in samples[key]:
                raise TableError(f"{where}: repeated tap")
            samples[key][int(values[0])] = values[1:]
        elif key in SIZES:
            if values.size != SIZES[key]:
                raise TableError(f"{where}: has {values.size} values, not {SIZES[key]}")
            entries[key] = values
        else:
            raise TableError(f"{where}: unknown key")
    for key, taps in samples.items():
        if not taps:
            continue
        if sorted(taps) != list(range(SAMPLE_TAPS)):
            raise TableError(f"{key} lines for taps {sorted(taps)}, not 0 to {SAMPLE_TAPS - 1}")
        entries[key] = np.stack([taps[tap] for tap in range(SAMPLE_TAPS)])
    if any(key in entries for key in COUNTED + (LENGTH,)):
        response_points(entries)
    return entries
