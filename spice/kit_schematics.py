"""Kit cell schematics for a leaf netlist"""

import os
import re
import sys
from pathlib import Path

KIT_CELL = re.compile(r"(?i)^\w+_ASAP7_75t_(L|R|SL)$")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*")


def kit_file(cell, suffix):
    flavour = KIT_CELL.match(cell).group(1).upper()
    path = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.{suffix}"
    if not path.is_file():
        raise SystemExit(f"no kit netlist at {path}")
    return path


def definitions(path):
    return {match.group(1).lower(): match for match in SUBCKT.finditer(path.read_text(errors="replace"))}


def used_cells(netlist):
    cells = []
    for line in netlist.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and KIT_CELL.match(words[-1]) and words[-1] not in cells:
            cells.append(words[-1])
    return cells


def schematic(cell):
    """The kit's schematic view of CELL, ports in the order of its extracted view, with a wire load on each inner net."""
    drawn = definitions(kit_file(cell, "cdl")).get(cell.lower())
    extracted = definitions(kit_file(cell, "sp")).get(cell.lower())
    if not drawn or not extracted:
        raise SystemExit(f"the kit has no schematic and extracted view of {cell}")
    ports = extracted.group(2).split()
    if sorted(port.lower() for port in ports) != sorted(port.lower() for port in drawn.group(2).split()):
        raise SystemExit(f"the two views of {cell} have different ports")
    lines = [f".subckt {cell} {' '.join(ports)}"]
    nets = []
    for line in drawn.group(3).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("M"):
            raise SystemExit(f"unexpected element in the schematic of {cell}: {line}")
        lines.append(line.strip())
        for net in words[1:5]:
            if net.lower() not in (port.lower() for port in ports) and net not in nets:
                nets.append(net)
    lines += [f"Cw_{net} {net} VSS {{cwire}}" for net in nets]
    return "\n".join(lines + [f".ends {cell}"])


def main(path):
    path = Path(path)
    netlist = path.read_text()
    cells = used_cells(netlist)
    if not cells:
        return
    print(f"{path.name}: kit cells from their schematic view: {' '.join(cells)}")
    body = netlist.rstrip()
    end = ""
    if body.endswith(".end"):
        body, end = body[: -len(".end")].rstrip(), "\n.end"
    path.write_text(body + "\n" + "\n".join(schematic(cell) for cell in cells) + end + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
