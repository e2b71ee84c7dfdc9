"""Seeded threshold mismatch for ASAP7 devices"""

import re

import numpy as np

SIGMA_ONE_FIN = 0.020
DEVICE = re.compile(r"(?i)^(N\S*)\s.*\b(nmos|pmos)_\w+\b")


def _fins(line):
    nfin = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", line)
    multiplier = re.search(r"(?i)\bm\s*=\s*(\S+)", line)
    if not nfin:
        raise ValueError(f"device without nfin: {line}")

    # A multiplier left as an expression ({8*legs}) must be written out first, or the merged fingers would be
    # drawn with the spread of one
    if multiplier and not re.fullmatch(r"[0-9.]+", multiplier.group(1)):
        raise ValueError(f"device multiplier is not a number: {line}")
    return float(nfin.group(1)) * (float(multiplier.group(1)) if multiplier else 1.0)


def subcircuit(netlist, cell):
    """The lines of .subckt CELL, from its .subckt card to its .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise ValueError(f"the netlist has no .subckt {cell}")
    return match.group(0).split("\n")


def draw(netlist, cell, copy, seed):
    """A copy of CELL named CELL_COPY whose devices carry delvtrand drawn with sigma 20 mV / sqrt(fins).

    The draw depends only on the seed, the copy's name and the device order, so a bench repeats it exactly.
    """
    rng = np.random.default_rng([seed, *copy.encode()])
    lines = subcircuit(netlist, cell)
    name = f"{cell}_{copy}"
    out, shifts = [], {}
    for line in lines:
        if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line):
            line = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}", rf"\g<1>{name}", line)
        elif re.match(r"(?i)^\.ends", line):
            line = f".ends {name}"
        elif DEVICE.match(line):
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise ValueError(f"device already carries delvtrand: {line}")
            shift = SIGMA_ONE_FIN / np.sqrt(_fins(line)) * rng.standard_normal()
            shifts[DEVICE.match(line).group(1)] = shift
            line = f"{line} delvtrand={shift:.6g}"
        out.append(line)
    if not shifts:
        raise ValueError(f"{cell} has no ASAP7 device to draw")
    return "\n".join(out) + "\n", shifts
