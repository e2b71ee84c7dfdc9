"""Lane bench parts shared by both directions"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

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
    files = [ROOT / "benches/lib/channel.spice", ROOT / "benches/lib/dram.spice"]
    for path in files:
        if not path.is_file():
            raise error(f"no bench model at {path}")
    return files


def powered(value):
    """A supply or static level that ramps up from 0 V after t = 0."""
    return f"PWL(0 0 {POWER_UP:.6g} {value})"


def statics(levels):
    """Static control nets, each driven through 1 kohm."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Vs_{net} s_{net} 0 {powered('{vdd}') if level else 0}")
        lines.append(f"Rs_{net} s_{net} {net} 1k")
    return lines
