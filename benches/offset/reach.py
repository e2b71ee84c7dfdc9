"""Trim reach from a bisection's decisions"""

import numpy as np

from measure import offset


def reach(levels, decisions, start, direction):
    """Distance from START to the threshold on the DIRECTION side (+1 up, -1 down), and whether it is only a bound.

    Decisions are 1 above the threshold. When every decision still lies on START's side, the threshold is beyond the
    farthest level searched, and the distance to that level is returned, flagged. Decisions that all lie on the far
    side, or a threshold on the wrong side of START, mean that the trim did not move the threshold that way, and
    raise.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction {direction} is neither +1 nor -1")
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or not len(levels):
        raise offset.DecisionError(f"{len(levels)} levels against {len(decisions)} decisions")
    if not np.all(np.isfinite(levels)) or not np.isfinite(start):
        raise offset.DecisionError("a level is not a number")
    if not np.all(np.isin(decisions, (0, 1))):
        raise offset.DecisionError("a decision is neither 0 nor 1")

    # Threshold beyond the search window
    near_side = 0 if direction > 0 else 1
    if np.all(decisions == near_side):
        bound = float(np.max(direction * (levels - start)))
        if bound <= 0:
            raise offset.DecisionError("no level was searched on the trim's side")
        return bound, True

    distance = direction * (offset.threshold(levels, decisions) - start)
    if distance <= 0:
        raise offset.DecisionError(f"the threshold moved {abs(distance) * 1e3:.2f} mV the wrong way")
    return float(distance), False
