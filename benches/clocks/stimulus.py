"""PRBS7 word sources for the clock decks"""

import argparse
import sys

from measure import prbs

EDGE = 20e-12

# Ramp a source that starts high with the decks' supplies, and start the data after the ramp and the
# first reset release
POWER_UP = 0.5e-9
WORD_START = 1225e-12
SLICER_START = 500e-12


def pwl(name, node, times, levels):
    """A PWL source line that holds each level from its time to the next, with 20 ps edges."""
    if levels[0] == "0":
        points = ["0 0"]
    elif len(times) > 1 and times[1] < POWER_UP:
        raise ValueError(f"{name} changes at {times[1]:.3g} s, inside the {POWER_UP:.3g} s supply ramp")
    else:
        points = ["0 0", f"{POWER_UP * 1e12:.0f}p {levels[0]}"]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points.append(f"{time * 1e12:.0f}p {before}")
            points.append(f"{(time + EDGE) * 1e12:.0f}p {after}")
    lines, line = [], f"{name} {node} 0 PWL("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line)
            line = "+"
        line += " " + point
    lines.append(line + ")")
    return "\n".join(lines)


def words_deck(count, start, period):
    """One source per bit of the transmit word."""
    words = prbs.pack(prbs.prbs7(8 * count))
    times = [start + period * index for index in range(count)]
    lines = []
    for bit in range(8):
        levels = ["{vdd}" if (word >> bit) & 1 else "0" for word in words]
        lines.append(pwl(f"Vword{bit}", f"word{bit}", [0.0] + times[1:], levels))
    return "\n".join(lines)


def lanes_deck(count, delay, period):
    """Even and odd slicer outputs: line bits 0, 2, 4 ... on d_even and 1, 3, 5 ... on d_odd."""
    bits = prbs.prbs7(2 * count)
    lines = []
    for name, offset, phase in (("even", 0, 0.0), ("odd", 1, period / 2)):
        times = [0.0] + [delay + phase + period * index for index in range(1, count)]
        levels = ["{vdd}" if bit else "0" for bit in bits[offset::2]]
        lines.append(pwl(f"V{name}", f"slicer_{name}", times, levels))
    return "\n".join(lines)


def expected(count):
    return " ".join(str(bit) for bit in prbs.prbs7(8 * count))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["words", "lanes", "bits"])
    parser.add_argument("--count", type=int, default=24)
    args = parser.parse_args()

    # Print the requested block
    if args.what == "words":
        print(words_deck(args.count, WORD_START, 1e-9))
    elif args.what == "lanes":
        print(lanes_deck(args.count, SLICER_START + 60e-12, 250e-12))
    else:
        print(expected(args.count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
