"""Lane bench parts shared by both directions"""

import json
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The bench channel, or another fit that LANE_CHANNEL names for a run by hand (make lossy-channel)
CHANNEL = ROOT / os.environ.get("LANE_CHANNEL", "benches/lib/channel.spice")

# Latches of the kit's flops take minutes of gmin stepping at an operating point, so every transient
# starts from 0 V with uic and ramps its supplies and static levels up over POWER_UP.
POWER_UP = 0.5e-9


def check_leaves(netlist_text, blocks, error):
    """Every named leaf must come from the run's netlist as transistors."""
    missing = [block for block in blocks if not re.search(rf"(?im)^\.subckt\s+{block}\s", netlist_text)]
    if missing:
        raise error(f"the netlist lacks {', '.join(missing)}")


def bench_files(error):
    """The channel's and the DRAM's bench models."""
    files = [CHANNEL, ROOT / "benches/lib/dram.spice"]
    for path in files:
        if not path.is_file():
            raise error(f"no bench model at {path}")
    return files


def powered(value, ramp=POWER_UP):
    """A supply or static level that ramps up from 0 V after t = 0."""
    return f"PWL(0 0 {ramp:.6g} {value})"


def statics(levels, ramp=POWER_UP):
    """Static control nets, each driven through 1 kohm."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Vs_{net} s_{net} 0 {powered('{vdd}', ramp) if level else 0}")
        lines.append(f"Rs_{net} s_{net} {net} 1k")
    return lines


# Trained codes of the lane's DQ (DQ0 of byte 0), their ranges
CODE_RANGES = {"pu": (0, 127), "pd": (0, 127), "vref": (0, 63), "coarse": (0, 3), "fine": (0, 127),
               "trim_even": (-15, 15), "trim_odd": (-15, 15)}
PER_BYTE = ("vref", "coarse", "fine", "trim_even", "trim_odd")

# Levels in volts beside the codes: the trained Vref level, and each slicer's threshold from Vref at its trained
# trim (its offset and trim shift)
LEVEL_RANGES = {"vref_level": (0.2, 0.8), "shift_even": (-0.2, 0.2), "shift_odd": (-0.2, 0.2)}


def load_codes(path, names, error):
    """The named codes that the logic trained on the model, from the model stage's file (LANE_CODES).

    Per-byte and per-bit codes are taken for the lane's DQ. The names of LEVEL_RANGES are levels in volts.
    """
    if not path or not Path(path).is_file():
        raise error(f"no trained codes at {path!r}; the lane bench's model stage writes them (LANE_CODES)")
    try:
        trained = json.loads(Path(path).read_text())
        codes = {}
        for name in names:
            if name in LEVEL_RANGES:
                codes[name] = float(trained[name])
            else:
                codes[name] = int(trained[name][0] if name in PER_BYTE else trained[name])
    except (ValueError, KeyError, IndexError, TypeError) as problem:
        raise error(f"the trained codes in {path} can't be read: {problem!r}") from None
    for name, code in codes.items():
        if name in LEVEL_RANGES:
            low, high = LEVEL_RANGES[name]
            if not low < code < high:
                raise error(f"{name} = {code} V lies outside {low} to {high} V")
            continue
        low, high = CODE_RANGES[name]
        if not low <= code <= high:
            raise error(f"trained code {name} = {code} lies outside {low} to {high}")
    return codes
