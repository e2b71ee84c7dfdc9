"""xschem sheet writer"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Terminal offsets from the instance origin
TERMINALS = {
    "nmos4": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos4": {"s": (20, -30), "d": (20, 30), "g": (-20, 0), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

BUS = re.compile(r"(\w+)\[(\d+):(\d+)\]$")
BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def terminals(symbol):
    # Take kit-cell pins from the centers of their boxes in cells/SYMBOL.sym
    if symbol not in TERMINALS:
        pins = {}
        for line in (CELLS / f"{symbol}.sym").read_text().split("\n"):
            box = BOX.match(line)
            if box:
                x1, y1, x2, y2 = (float(value) for value in box.group(1, 2, 3, 4))
                pins[box.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
        if not pins:
            raise SystemExit(f"no pins in cells/{symbol}.sym")
        TERMINALS[symbol] = pins
    return TERMINALS[symbol]


def pin_places(pins, outputs):
    # Put supplies top and bottom, inputs down the left, outputs down the right
    places = {"VDD": (0, -60), "VSS": (0, 60)}
    inputs = [pin for pin in pins if pin not in outputs and pin not in places]
    for k, pin in enumerate(inputs):
        places[pin] = (-60, -30 + 20 * k)
    for k, pin in enumerate(pin for pin in pins if pin in outputs):
        places[pin] = (60, -30 + 20 * k)
    return places


def symbol(cell, pins, outputs, suffix):
    lines = HEADER[:2] + ["K {type=primitive", f'format="@name @pinlist {cell}"', 'template="name=x1"',
                          'generated="by cells/draw/clocks.py: edit the script, not this file"', "}"] + HEADER[3:]

    # Draw the body
    corners = [(-40, -40), (40, -40), (40, 40), (-40, 40)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # Add pins in the kit's port order, which sets the netlist order
    places = pin_places(pins, outputs)
    for pin in pins:
        x, y = places[pin]
        direction = "out" if pin in outputs else "inout" if pin in ("VSS", "VDD") else "in"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        if x < 0:
            lines += [f"L 4 {x} {y} -40 {y} {{}}", f"T {{{pin}}} -36 {y - 5} 0 0 0.15 0.15 {{}}"]
        elif x > 0:
            lines += [f"L 4 40 {y} {x} {y} {{}}", f"T {{{pin}}} 36 {y - 5} 0 1 0.15 0.15 {{}}"]
        else:
            lines += [f"L 4 0 {y} 0 {40 if y > 0 else -40} {{}}", f"T {{{pin}}} 4 {y + (4 if y < 0 else -16)} 0 0 0.15 0.15 {{}}"]

    lines += ["T {@name} -36 -56 0 0 0.2 0.2 {}", f"T {{{cell.removesuffix(suffix)}}} -36 44 0 0 0.15 0.15 {{}}"]
    path = CELLS / f"{cell}.sym"
    path.write_text("\n".join(lines) + "\n")
    TERMINALS.pop(cell, None)
    print(f"wrote {path.relative_to(ROOT)}: {len(pins)} pins")


def expand(label):
    nets = []
    for part in label.split(","):
        bus = BUS.match(part)
        if bus:
            first, last = int(bus.group(2)), int(bus.group(3))
            step = 1 if last >= first else -1
            nets += [f"{bus.group(1)}[{bit}]" for bit in range(first, last + step, step)]
        else:
            nets.append(part)
    return nets


def load_name(net, split=False):
    # Keep an underscore after a base that ends in a digit, so mux1[10] and mux11[0] stay apart
    base, _, bit = net.rstrip("]").partition("[")
    if bit and (split or base[-1].isdigit()):
        return f"Cw_{base}_{bit}"
    return f"Cw_{base}{bit}"


def escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")


class Sheet:
    def __init__(self, script, unloaded=("vss",), split=False, sort_buses=True):
        self.script = Path(script).resolve().relative_to(ROOT)
        self.unloaded = unloaded
        self.split = split
        self.sort_buses = sort_buses
        self.items = []
        self.code = []
        self.nets = []
        self.port_nets = []
        self.pins = 0
        self.labels = 0
        self.devices = 0
        self.left, self.top, self.right = 0, 0, 0

    def reach(self, x, y):
        self.left, self.top, self.right = min(self.left, x), min(self.top, y), max(self.right, x)

    def load(self, nets):
        for net in nets:
            if net not in self.nets and net not in self.unloaded:
                self.nets.append(net)

    def net(self, *labels):
        for label in labels:
            nets = expand(label)

            # Load a bus from bit 0 up, whichever way the label runs
            if self.sort_buses and BUS.match(label):
                nets.sort(key=lambda net: int(net[net.index("[") + 1:-1]))
            self.load(nets)

    def sort_loads(self, last=()):
        # Order the loads as the ports, the inner nets by name, then LAST
        first = [net for net in self.port_nets if net in self.nets and net not in last]
        rest = sorted(net for net in self.nets if net not in first and net not in last)
        self.nets = first + rest + [net for net in last if net in self.nets]

    def text(self, words, x, y):
        self.items.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")
        self.reach(x, y)

    def ports(self, ports, x, y, pitch):
        for kind, label in ports:
            self.pins += 1
            self.items.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={label}}}")
            self.port_nets += expand(label)
            self.load(expand(label))
            self.reach(x, y)
            x += pitch

    def label(self, x, y, label):
        self.labels += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={label}}}")
        self.net(label)

    def place(self, symbol, x, y, attributes, nets, note=None):
        self.devices += 1
        self.items.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        self.reach(x, y)
        for terminal, label in nets.items():
            dx, dy = terminals(symbol)[terminal]
            self.label(x + dx, y + dy, label)
        if note:
            self.text(note, x + 60, y - 50)

    def mos(self, name, model, nfin, x, y, d, g, s, b, m=1, l="20n", note=None):
        attributes = f'name={name} model={model} w=0 l={l} extra="nfin={nfin}" m={m}'
        self.place(model[:4] + "4", x, y, attributes, {"d": d, "g": g, "s": s, "b": b}, note)

    def res(self, name, value, x, y, p, m, note=None):
        self.place("res", x, y, f'name={name} value="{escape(value)}" m=1', {"p": p, "m": m}, note)

    def cap(self, name, value, x, y, p, m, note=None):
        self.place("capa", x, y, f'name={name} value="{escape(value)}" m=1', {"p": p, "m": m}, note)

    def kit(self, name, cell, x, y, nets, note=None):
        self.place(cell, x, y, f"name={name}", nets, note)

    def comment(self, words):
        self.code.append(f"* {words}")

    def spice(self, line, *nets):
        self.code.append(line)
        self.net(*nets)

    def write(self, cell):
        generated = f"T {{Generated by {self.script}: edit the script, not this file}} {self.left} {self.top - 100} 0 0 0.2 0.2 {{}}"
        loads = [f"{load_name(net, self.split)} {net} vss {{cwire}}" for net in self.nets]
        loads = "\n".join(escape(line) for line in self.code + loads)
        code = f'C {{code_shown.sym}} {self.right + 400} {self.top} 0 0 {{name=wires only_toplevel=false value="\n{loads}\n"}}'
        path = CELLS / f"{cell}.sch"
        path.write_text("\n".join(HEADER + [generated] + self.items + [code]) + "\n")
        print(f"wrote {path.relative_to(ROOT)}: {self.pins} pins, {self.devices} devices, {len(self.nets)} wire loads")
