"""Leg impedance and code search"""

import numpy as np

CODES = 128


class ImpedanceError(ValueError):
    pass


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ImpedanceError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ImpedanceError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ImpedanceError(f"{name} holds a value that is not finite")
    return array


def leg_ohms(across, current):
    """Static resistance of a leg: the voltage across it over the current through it, both signed the same way."""
    across = _array(across, "the voltage across the leg")
    current = _array(current, "the leg current")
    if across.shape != current.shape:
        raise ImpedanceError(f"{across.size} voltages against {current.size} currents")
    if np.any(current == 0):
        raise ImpedanceError("a leg carries no current")
    ohms = across / current
    if np.any(ohms <= 0):
        raise ImpedanceError("a leg resistance is not positive: the current flows the wrong way")
    return ohms


def _table(ohms):
    table = _array(ohms, "the code table")
    if table.size != CODES:
        raise ImpedanceError(f"the code table has {table.size} entries, not {CODES}")
    if np.any(table <= 0):
        raise ImpedanceError("the code table holds a resistance that is not positive")

    # A leg adds fingers as the code rises, so a table that does not fall is read in the wrong bit order.
    if not np.all(np.diff(table) < 0):
        worst = int(np.argmax(np.diff(table)))
        raise ImpedanceError(f"the resistance does not fall from code {worst} to code {worst + 1}")
    return table


def nearest_code(ohms, target=240.0):
    """The code whose resistance is nearest the target. The target must lie inside the table's range."""
    table = _table(ohms)
    if not table[-1] <= target <= table[1]:
        raise ImpedanceError(f"{target} ohm is outside the codes' range of {table[-1]:.4g} to {table[1]:.4g} ohm")
    return int(np.argmin(np.abs(table - target)))


def step_pct_max(ohms, code, span=8):
    """The largest relative step between adjacent codes within span codes of the given one, in percent."""
    table = _table(ohms)
    if not 1 <= code < CODES:
        raise ImpedanceError(f"code {code} is outside 1 to {CODES - 1}")
    low = max(1, code - span)
    high = min(CODES - 1, code + span)
    steps = table[low:high] / table[low + 1:high + 1] - 1.0
    return float(100.0 * np.max(steps))


def linearity_pct(across, current, reference, floor=0.05):
    """The worst deviation of the static resistance from the reference, in percent.

    Points with less than floor volts across the leg are left out, where the ratio of two vanishing numbers means
    nothing (a pull-up leg with its pad at the rail).
    """
    across = _array(across, "the voltage across the leg")
    current = _array(current, "the leg current")
    if across.shape != current.shape:
        raise ImpedanceError(f"{across.size} voltages against {current.size} currents")
    if not np.isfinite(reference) or reference <= 0:
        raise ImpedanceError(f"the reference resistance {reference} is not positive")
    kept = np.abs(across) >= floor
    if np.count_nonzero(kept) < 2:
        raise ImpedanceError("fewer than two points have enough voltage across the leg")
    ohms = leg_ohms(across[kept], current[kept])
    return float(100.0 * np.max(np.abs(ohms / reference - 1.0)))


def ohms_at_code(ohms, code, legs=1):
    """The resistance of legs equal legs in parallel at one code of a leg table."""
    table = _table(ohms)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ImpedanceError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
    if isinstance(legs, bool) or not isinstance(legs, (int, np.integer)) or legs < 1:
        raise ImpedanceError(f"{legs!r} is not a whole number of legs")
    return float(table[code] / legs)


def furthest(values, target):
    """The name and value furthest from the target, from a mapping of names to values (one per resistor end)."""
    if not values:
        raise ImpedanceError("no values to choose from")
    if not np.isfinite(target) or target <= 0:
        raise ImpedanceError(f"the target {target} is not positive")
    names = list(values)
    array = _array([values[name] for name in names], "the values")
    worst = int(np.argmax(np.abs(array - target)))
    return names[worst], float(array[worst])


def decisions(time, clock, output, sense, level):
    """Each strobe of a clocked comparator: the sense voltage at the clock's rising edge through level, and the
    output just before the next rising edge as 0 or 1.

    The output must sit within 40 % of level from a rail (level is half the supply), so an undecided or slow
    output raises instead of counting as either value.
    """
    time = _array(time, "the time")
    clock = _array(clock, "the clock")
    output = _array(output, "the output")
    sense = _array(sense, "the sense voltage")
    if not time.shape == clock.shape == output.shape == sense.shape:
        raise ImpedanceError("the time, clock, output and sense vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise ImpedanceError("the time does not rise")
    if not np.isfinite(level) or level <= 0:
        raise ImpedanceError(f"the level {level} is not positive")

    # Find the rising clock edges
    below = clock < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if rising.size < 2:
        raise ImpedanceError(f"the clock rises {rising.size} times, fewer than two strobes")
    fraction = (level - clock[rising]) / (clock[rising + 1] - clock[rising])
    edges = time[rising] + fraction * (time[rising + 1] - time[rising])

    # Read each strobe's output shortly before the next one
    samples = edges[:-1] + 0.9 * np.diff(edges)
    held = np.interp(samples, time, output)
    undecided = np.abs(held - level) < 0.6 * level
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ImpedanceError(f"strobe {first} at {edges[first]:.4g} s left the output undecided at {held[first]:.4g} V")
    return np.interp(edges[:-1], time, sense), (held > level).astype(int)


def trip_point(levels, bits):
    """The sense voltage at which a comparator's decisions on a rising ramp turn from 0 to 1: the midpoint between
    the last 0 and the first 1. The decisions must start at 0 and turn exactly once."""
    levels = _array(levels, "the sense levels")
    bits = _array(bits, "the decisions")
    if levels.shape != bits.shape:
        raise ImpedanceError(f"{levels.size} sense levels against {bits.size} decisions")
    if np.any(np.diff(levels) <= 0):
        raise ImpedanceError("the sense levels do not rise")
    if not np.all((bits == 0) | (bits == 1)):
        raise ImpedanceError("a decision is neither 0 nor 1")
    turns = np.flatnonzero(np.diff(bits) != 0)
    if bits[0] != 0 or bits[-1] != 1:
        raise ImpedanceError("the ramp does not cross the trip point: the decisions must start at 0 and end at 1")
    if turns.size != 1:
        raise ImpedanceError(f"the decisions turn {turns.size} times, not once")
    return float((levels[turns[0]] + levels[turns[0] + 1]) / 2)
