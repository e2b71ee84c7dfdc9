"""Bit decisions and bit compare"""

from dataclasses import dataclass

import numpy as np

MINIMUM_BITS = 254


class CompareError(ValueError):
    pass


@dataclass
class Comparison:
    errors: int
    bits: int
    lag: int
    error_index: list


def decide(levels, vdd, low=0.3, high=0.7):
    """Sampled logic voltages to bits. A level between LOW and HIGH of VDD is undecided and raises."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise CompareError("logic levels must be a non-empty flat list of numbers")
    if not vdd > 0:
        raise CompareError(f"supply must be positive, not {vdd}")
    undecided = (levels > low * vdd) & (levels < high * vdd)
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise CompareError(f"sample {index} sits at {levels[index]:.3f} V, between logic levels")
    return (levels >= high * vdd).astype(np.int8)


def compare(received, sent, minimum=MINIMUM_BITS):
    """Align RECEIVED inside SENT and count the errors over every received bit.

    received[i] is taken as sent[i + lag], and the lag with the fewest errors wins (the smallest
    on a tie). A constant stream never aligns, and neither does a best lag that misses more than a
    quarter of the bits, because such a match carries no information about the link.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if len(received) < minimum:
        raise CompareError(f"only {len(received)} received bits, at least {minimum} are compared")
    if len(sent) < len(received):
        raise CompareError(f"{len(sent)} sent bits cannot hold {len(received)} received bits")
    if received.min() == received.max():
        raise CompareError(f"the received stream is stuck at {received[0]}")

    # Count errors at every lag
    lags = len(sent) - len(received) + 1
    windows = np.lib.stride_tricks.sliding_window_view(sent, len(received))[:lags]
    misses = (windows != received).sum(axis=1)
    lag = int(np.argmin(misses))
    errors = int(misses[lag])
    if 4 * errors > len(received):
        raise CompareError(f"no alignment: the best lag {lag} still misses {errors} of {len(received)} bits")

    wrong = np.flatnonzero(windows[lag] != received).tolist()
    return Comparison(errors=errors, bits=len(received), lag=lag, error_index=wrong)


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise CompareError(f"{name} bits must be a non-empty flat sequence")
    if not np.all((array == 0) | (array == 1)):
        raise CompareError(f"{name} bits must be 0 or 1")
    return array.astype(np.int8)
