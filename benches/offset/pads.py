"""Pad levels at the receiver"""

import re

from benches.lane.common import bench_files
from measure import spice

# The specification's termination to VDDQ stands in for the ODT legs, which this bench does not hold
TERMINATION = 40

LEVEL = re.compile(r"(?im)^\s*(pad_low|pad_high)\s*=\s*([-+0-9.eE]+)\s*$")


class PadError(spice.SimulationError):
    pass


def deck():
    """The DRAM driving low and high through the coupled channel into the termination, aggressors low."""
    lines = [f"* pad levels\n{spice.header(netlist=False)}".rstrip()]
    lines += [f'.include "{path}"' for path in bench_files(PadError)]
    lines.append("Vvddq vddq 0 {vdd}")
    for level, data in (("low", 0), ("high", 1)):
        lines += [f"Vdata_{level} data_{level} 0 {data}", "Vquiet_" + level + f" quiet_{level} 0 0",
                  f"Xdram_{level} data_{level} dram_{level} vddq dram_dq",
                  f"Xagg1_{level} quiet_{level} agg1_dram_{level} vddq dram_dq",
                  f"Xagg2_{level} quiet_{level} agg2_dram_{level} vddq dram_dq",
                  f"Xchannel_{level} agg1_dram_{level} dram_{level} agg2_dram_{level} agg1_{level} pad_{level} "
                  f"agg2_{level} chan_dq3",
                  f"Rodt_{level} pad_{level} vddq {TERMINATION}"]
        lines += [f"Ragg{k}_{level} agg{k}_{level} vddq {TERMINATION}" for k in (1, 2)]
    lines += [".control", "op", "let pad_low = v(pad_low)", "let pad_high = v(pad_high)", "print pad_low pad_high",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(text, vdd):
    """(low, high) in volts from the run's log. Both must be printed once, in order, and within the supply."""
    found = {}
    for name, value in LEVEL.findall(text):
        name = name.lower()
        if name in found:
            raise PadError(f"the pad run printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise PadError(f"the pad run printed {name} as {value!r}") from None
    missing = [name for name in ("pad_low", "pad_high") if name not in found]
    if missing:
        raise PadError(f"the pad run printed no {missing[0]}")
    # Round to what a nutmeg echo carries, so that a search can be checked against the level it was given
    low, high = round(found["pad_low"], 5), round(found["pad_high"], 5)
    if not 0 < low < high <= 1.01 * vdd:
        raise PadError(f"pad levels {low:.4f} and {high:.4f} V are not two levels within a {vdd:.3f} V supply")
    return low, high


def levels(folder, vdd):
    """The corner's pad levels, (low, high) in volts, from their own run in FOLDER."""
    return read_levels(spice.run(deck(), folder, "pads"), vdd)
