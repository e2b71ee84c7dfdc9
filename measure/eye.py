"""Eye of a data waveform around a threshold

The waveform is folded at the UI, and every sample carries the bit that was sent in its UI.
At each phase the top margin is the lowest sample of a one less the threshold, and the bottom margin
is the threshold less the highest sample of a zero. The eye height is 2 x min(top, bottom) at the
phase where that figure is largest, and it goes negative when the eye is closed. The eye width is the
longest run of phases (in UI, wrapping round the fold) at which both margins are positive, and the
eye centre is the middle of that run.
"""

from dataclasses import dataclass

import numpy as np

from measure import waveform


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    height: float
    width: float
    phase: float
    top: float
    bottom: float
    centre: float


def fold(time, volts, ui, start, count, points=128):
    """Samples at start + (k + j / points) x ui for bits k < count and phases j < points."""
    time, volts = waveform.checked(time, volts, EyeError)
    if not ui > 0 or count < 1 or points < 8:
        raise EyeError(f"bad fold: ui {ui}, {count} bits, {points} points")
    phases = np.arange(points) / points
    instants = start + (np.arange(count)[:, None] + phases[None, :]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EyeError(f"the fold from {start:.4g} s over {count} UI leaves the waveform "
                       f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return phases, np.interp(instants, time, volts)


def align(time, volts, ui, threshold, bits, earliest, latest, points=64):
    """The start of bit 0 at which the decisions in the middle of each UI best match BITS.

    Every start from EARLIEST to LATEST in steps of ui / points is tried, and the middle of the
    widest run of best matches is returned. Fewer than 3 in 4 right raises.
    """
    bits = _bits(bits)
    time, volts = waveform.checked(time, volts, EyeError)
    if not latest > earliest:
        raise EyeError("the alignment search needs latest after earliest")
    starts = np.arange(earliest, latest, ui / points)
    centres = starts[:, None] + (np.arange(len(bits))[None, :] + 0.5) * ui
    if centres.min() < time[0] or centres.max() > time[-1]:
        raise EyeError("the alignment search leaves the waveform")
    decisions = np.interp(centres, time, volts) > threshold
    matches = (decisions == bits[None, :].astype(bool)).sum(axis=1)
    best = matches.max()
    if 4 * best < 3 * len(bits):
        raise EyeError(f"no alignment: at best {best} of {len(bits)} bits match")
    first, last = widest_run(matches == best)
    return float(starts[(first + last) // 2])


def eye(time, volts, ui, threshold, start, bits, points=128):
    """Eye height (V) and width (UI) around THRESHOLD, with bit k in [start + k ui, start + (k + 1) ui)."""
    bits = _bits(bits)
    if bits.min() == bits.max():
        raise EyeError("an eye needs both ones and zeros")
    phases, samples = fold(time, volts, ui, start, len(bits), points)
    top = samples[bits == 1].min(axis=0) - threshold
    bottom = threshold - samples[bits == 0].max(axis=0)
    margin = np.minimum(top, bottom)
    best = int(np.argmax(margin))
    open_phases = margin > 0
    if open_phases.any():
        first, last = widest_run(open_phases, wrap=True)
        width = (last - first + 1) / points
        centre = ((first + last) / 2 % points) / points
    else:
        width, centre = 0.0, float(phases[best])
    return Eye(height=2 * float(margin[best]), width=width, phase=float(phases[best]),
               top=float(top[best]), bottom=float(bottom[best]), centre=centre)


def widest_run(flags, wrap=False):
    """First and last index of the longest run of True (the last may pass the end when wrapping)."""
    flags = np.asarray(flags, dtype=bool)
    count = len(flags)
    if flags.all():
        return 0, count - 1
    doubled = np.concatenate([flags, flags]) if wrap else flags
    best, best_first, run_first = 0, 0, None
    for index, flag in enumerate(doubled):
        if flag and run_first is None:
            run_first = index
        if run_first is not None and (not flag or index == len(doubled) - 1):
            run_last = index if flag else index - 1
            length = min(run_last - run_first + 1, count)
            if length > best:
                best, best_first = length, run_first
            run_first = None
    return best_first, best_first + best - 1


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.all((array == 0) | (array == 1)):
        raise EyeError("bits must be a non-empty flat sequence of 0 and 1")
    return array.astype(np.int8)
