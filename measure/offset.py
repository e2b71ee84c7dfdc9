"""Slicer thresholds from decisions"""

import math
import re

import numpy as np

DECISION = re.compile(r"^decision\s+(\w+)\s+(\w+)\s+(-?\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class DecisionError(ValueError):
    pass


def threshold(levels, decisions):
    """The input level at which the decisions turn from 0 to 1: halfway between the highest 0 and the lowest 1.

    Decisions are 1 above the threshold. A set with no 0, no 1, or a 0 above a 1 has no single threshold and raises.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or not len(levels):
        raise DecisionError(f"{len(levels)} levels against {len(decisions)} decisions")
    if not np.all(np.isfinite(levels)):
        raise DecisionError("a level is not a number")
    if not np.all(np.isin(decisions, (0, 1))):
        raise DecisionError("a decision is neither 0 nor 1")
    decisions = decisions.astype(bool)
    if decisions.all() or not decisions.any():
        value = int(decisions[0])
        raise DecisionError(f"every decision is {value}, so the threshold lies outside {levels.min():.6g} to {levels.max():.6g}")
    highest_zero = levels[~decisions].max()
    lowest_one = levels[decisions].min()
    if highest_zero >= lowest_one:
        raise DecisionError(f"a 0 at {highest_zero:.6g} lies above a 1 at {lowest_one:.6g}")
    return (highest_zero + lowest_one) / 2


def read_decisions(text, vdd):
    """Decision lines of a bench log, grouped as {(search, slicer, code): (levels, decisions)}.

    A line reads 'decision SEARCH SLICER CODE LEVEL Q QB'. The slicer must have resolved: q and qb lie more than
    vdd/2 apart, else the line raises, as does a line that starts with 'decision' and does not parse.
    """
    groups = {}
    for line in text.splitlines():
        if not line.startswith("decision"):
            continue
        match = DECISION.match(line)
        if not match:
            raise DecisionError(f"garbled decision line: {line!r}")
        search, slicer, code, level, q, qb = match.groups()
        try:
            level, q, qb = float(level), float(q), float(qb)
        except ValueError:
            raise DecisionError(f"garbled decision line: {line!r}") from None
        if not all(map(math.isfinite, (level, q, qb))):
            raise DecisionError(f"garbled decision line: {line!r}")
        if abs(q - qb) < vdd / 2:
            raise DecisionError(f"the slicer did not resolve: {line!r}")
        levels, decisions = groups.setdefault((search, slicer, int(code)), ([], []))
        levels.append(level)
        decisions.append(int(q > qb))
    if not groups:
        raise DecisionError("the log holds no decision")
    return groups


def worst(values):
    """The entry of {name: value} with the largest magnitude, as (name, value)."""
    if not values:
        raise DecisionError("nothing to pick a worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def lowest(values):
    """The entry of {name: value} with the smallest value, as (name, value)."""
    if not values:
        raise DecisionError("nothing to pick a worst from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]
