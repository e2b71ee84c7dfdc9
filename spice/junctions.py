"""Junction geometry for a leaf netlist"""

import re
import sys
from pathlib import Path

# Layout rule for the source and drain of a fin device: the fins' epitaxy merges into one
# diffusion of nfin fin pitches by half a contacted gate pitch, shared with the next gate.
FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 27e-9

DEVICE = re.compile(r"(?i)^[MN]\S*\s+(?:\S+\s+){4}[np]mos_\w+\b")
FINS = re.compile(r"(?i)\bnfin\s*=\s*([0-9.]+)")
GIVEN = re.compile(r"(?i)\b(asej|adej|psej|pdej)\s*=")


def geometry(fins):
    """Junction area (m2) and perimeter (m) of the source or drain of a device with FINS fins."""
    if not fins > 0:
        raise ValueError(f"a device needs at least one fin, not {fins}")
    width = fins * FIN_PITCH
    return width * DIFFUSION_LENGTH, 2 * (width + DIFFUSION_LENGTH)


def annotate(line):
    """A device line with its junction areas and perimeters appended."""
    if not DEVICE.match(line):
        return line
    if GIVEN.search(line):
        raise ValueError(f"device already carries junction geometry: {line}")
    fins = FINS.search(line)
    if not fins:
        raise ValueError(f"device without nfin: {line}")
    area, perimeter = geometry(float(fins.group(1)))
    return f"{line} asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def main(path):
    path = Path(path)
    lines = path.read_text().split("\n")
    annotated = [annotate(line) for line in lines]
    count = sum(1 for old, new in zip(lines, annotated) if old != new)
    print(f"{path.name}: junction geometry on {count} devices")
    path.write_text("\n".join(annotated))


if __name__ == "__main__":
    main(sys.argv[1])
