"""Code steps and settling"""

import math

import numpy as np


def _finite(values, what):
    if values is None:
        raise ValueError(f"no {what} given")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} are not all numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{what} must be a flat list, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} hold a value that is not finite")
    return array


def in_code_order(pairs, count):
    """Levels for codes 0 to count - 1 from (code, level) pairs. A missing, repeated or unknown code raises."""
    levels = {}
    for code, level in pairs:
        if isinstance(code, float) and not code.is_integer():
            raise ValueError(f"code {code} is not a whole number")
        code = int(code)
        if not 0 <= code < count:
            raise ValueError(f"code {code} is outside 0 to {count - 1}")
        if code in levels:
            raise ValueError(f"code {code} appears twice")
        levels[code] = float(level)
    missing = [code for code in range(count) if code not in levels]
    if missing:
        raise ValueError(f"{len(missing)} codes have no level, the first is {missing[0]}")
    return _finite([levels[code] for code in range(count)], "levels")


def steps(levels):
    """Differences between adjacent codes, in code order. A step that goes down is negative."""
    array = _finite(levels, "levels")
    if array.size < 2:
        raise ValueError("steps need at least two levels")
    return np.diff(array)


def worst_steps(levels):
    """(largest, smallest) step between adjacent codes, with its sign kept."""
    difference = steps(levels)
    return float(difference.max()), float(difference.min())


def span(levels):
    """(lowest, highest) level over all codes."""
    array = _finite(levels, "levels")
    if array.size == 0:
        raise ValueError("no levels given")
    return float(array.min()), float(array.max())


def settling_time(time, wave, start, final, tolerance):
    """Time from start until the wave enters final +- tolerance for good. Raises if it never settles or stays out."""
    time = _finite(time, "times")
    wave = _finite(wave, "samples")
    if time.size != wave.size or time.size < 2:
        raise ValueError(f"{time.size} times against {wave.size} samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("times are not in order")
    if not math.isfinite(final) or not tolerance > 0:
        raise ValueError("the final value must be finite and the tolerance positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} is outside the record")

    # Search only after the start
    after = time >= start
    window_time, window = time[after], wave[after]
    outside = np.abs(window - final) > tolerance
    if outside[-1]:
        raise ValueError(f"the wave ends {abs(window[-1] - final):.3g} away from {final:.6g}, outside {tolerance:.3g}")
    if not outside.any():
        return 0.0

    # Interpolate the last crossing into the band
    last = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(tolerance, window[last] - final)
    fraction = (edge - window[last]) / (window[last + 1] - window[last])
    return float(window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start)
