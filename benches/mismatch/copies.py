"""Leaf and level copies for the mismatch bench"""

import re

from measure import mismatch


# The direct Newton attempt failed at every operating point of this bench, and dynamic gmin stepping took 220 to
# 730 iterations for each. Source stepping took 60 to 140. On the legs deck it failed at ff, where ngspice fell
# back to a transient operating point of 1,416 iterations, so that deck keeps dynamic gmin stepping.
SOURCE_STEPPING = ".options klu noopiter gminsteps=0"
GMIN_STEPPING = ".options klu noopiter"


class MismatchError(ValueError):
    pass


def renamed(lines, cell, name):
    """The lines of .subckt CELL renamed to NAME."""
    first = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{name}", lines[0])
    return [first] + lines[1:-1] + [f".ends {name}"]


def plain(netlist, cell, copy):
    """A copy of CELL named CELL_COPY with no mismatch."""
    return "\n".join(renamed(mismatch.subcircuit(netlist, cell), cell, f"{cell}_{copy}")) + "\n"


def shifted(netlist, cell, copy, gate, shift):
    """A copy of CELL named CELL_COPY in which only the devices gated by the net GATE carry delvtrand=SHIFT.

    Returns the text and the (name, nmos or pmos) of each shifted device.
    """
    lines, found = [], []
    for line in plain(netlist, cell, copy).splitlines():
        device = mismatch.DEVICE.match(line)
        if device and line.split()[2] == gate:
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise MismatchError(f"device already carries delvtrand: {line}")
            line = f"{line} delvtrand={shift:.6g}"
            found.append((device.group(1), device.group(2).lower()))
        lines.append(line)
    if not found:
        raise MismatchError(f"no device of {cell} has its gate on {gate}")
    return "\n".join(lines) + "\n", found


def fixed_legs(netlist, cell, legs):
    """CELL with its legs parameter set to LEGS and every device multiplier written out as a number.

    mismatch.draw takes the fin count from nfin times a numeric m and refuses a multiplier left as {8*legs}.
    """
    if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
        raise MismatchError(f"{legs!r} is not a whole number of legs")
    lines = mismatch.subcircuit(netlist, cell)
    if not re.search(r"(?i)\blegs\s*=\s*\d+\b", lines[0]):
        raise MismatchError(f"{cell} has no legs parameter")
    out = [re.sub(r"(?i)\blegs\s*=\s*\d+\b", f"legs={legs}", lines[0])]
    for line in lines[1:]:
        line = re.sub(r"(?i)\bm\s*=\s*\{\s*(?:(\d+)\s*\*\s*)?legs\s*\}",
                      lambda match: f"m={int(match.group(1) or 1) * legs}", line)
        if mismatch.DEVICE.match(line) and re.search(r"(?i)\bm\s*=\s*\{", line):
            raise MismatchError(f"a device multiplier that is not a whole number of legs: {line}")
        out.append(line)
    return "\n".join(out) + "\n"


def level(text, name, copy, cells):
    """A copy of the hand-written level NAME, named NAME_COPY, whose instances of each cell in CELLS use
    CELL_COPY instead. Every cell named must be instantiated."""
    lines = renamed(mismatch.subcircuit(text, name), name, f"{name}_{copy}")
    used = set()
    for index, line in enumerate(lines):
        if not re.match(r"(?i)^x", line):
            continue
        tokens = line.split()
        model = max(k for k, token in enumerate(tokens) if "=" not in token)
        if tokens[model] in cells:
            used.add(tokens[model])
            tokens[model] = f"{tokens[model]}_{copy}"
            lines[index] = " ".join(tokens)
    missing = set(cells) - used
    if missing:
        raise MismatchError(f"{name} instantiates no {', '.join(sorted(missing))} on a single line")
    return "\n".join(lines) + "\n"
