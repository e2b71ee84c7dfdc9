"""Waveform input checks"""

import numpy as np


def checked(time, values, error=ValueError):
    """Time and values as float arrays, or ERROR when they can't be a sampled waveform."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise error("time and values must be equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise error("the time axis does not increase")
    return time, values
