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
