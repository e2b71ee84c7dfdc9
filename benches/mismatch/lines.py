"""Even and odd DQS line skew under mismatch"""

import math

import numpy as np

from benches.dqs_delay.run import LOAD, PERIOD
from benches.mismatch import copies
from measure import delay, mismatch, spice, tables

# Codes as (coarse, fine), held in this order. The skew grew with the fine code on every pair run, so fine 64
# is left out to save CPU time.
CODES = [(0, 0), (0, 127), (3, 127)]

# Line delays from clk_in to clk_out at tt, measured on a pair without mismatch in this bench. They set the
# holds, and predict each code's delay from the one before, which pairs the edges.
NOMINAL = {(0, 0): 294.9e-12, (0, 127): 580.1e-12, (3, 127): 924.0e-12}
# The first code's delay at each corner against tt, to pair its edges, and an upper bound for the holds
TYPICAL = {"tt": 1.0, "ss": 1.37, "ff": 0.79}
SLOWER = {"tt": 1.1, "ss": 1.5, "ff": 0.9}
# Upper bound on the receiver's delay from the DQS pads to a line input
RECEIVER = 50e-12

START = 0.6e-9
SUPPLY_RAMP = 200e-12
LEAD = 50e-12
EDGE = 15e-12
# Against 1 ps steps, 3 ps steps moved a skew by up to 0.17 ps and 5 ps steps by up to 0.9 ps
STEP = "3p"
MEASURED = 2
# Edges to skip after the start and after each change. At ss a line dropped the first two DQS edges after
# power-up and passed the third 0.8 ps late. The plates just switched in still share charge on the first edge
# after a fine change, and a tap change waits for both taps low.
SKIP_START, SKIP_FINE, SKIP_TAP = 4, 1, 3
# Largest spread of the measured edges of one code, for each line's delay
SETTLED = 0.5e-12

FINE_BITS, COARSE_BITS = 7, 2
FINE_NETS = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
COARSE_NETS = " ".join(f"coarse{bit}" for bit in reversed(range(COARSE_BITS)))
LINES = ("even", "odd")


def code_nets(pair):
    """Decoded code of one pair: seg7 to seg1 and therm15 to therm1, as dqs_decode gives them."""
    return " ".join([f"seg{k}_{pair}" for k in range(7, 0, -1)] + [f"therm{k}_{pair}" for k in range(15, 0, -1)])


def schedule(corner, codes=CODES):
    """Segments in time order as (coarse, fine, first period, periods held, periods skipped), and the run's end.

    Each segment holds long enough for its last measured odd edge, half a period after the even one, to leave
    the line at the bounded delay before the next code arrives LEAD ahead of a DQS edge.
    """
    segments, period = [], 0
    for index, code in enumerate(codes):
        if index == 0:
            skip = SKIP_START
        else:
            skip = SKIP_TAP if code[0] != codes[index - 1][0] else SKIP_FINE
        exit_periods = math.ceil((SLOWER[corner] * NOMINAL[code] + RECEIVER + PERIOD / 2 + LEAD) / PERIOD) - 1
        hold = skip + MEASURED + exit_periods
        segments.append((code[0], code[1], period, hold, skip))
        period += hold
    return segments, START + period * PERIOD


def change_time(segment):
    return START + segment[2] * PERIOD - LEAD


def code_sources(segments):
    """Coarse and fine bits as register outputs through 1 kohm, each changing LEAD before its segment's first
    DQS edge."""
    lines = []
    for name, width, position in (("coarse", COARSE_BITS, 0), ("fine", FINE_BITS, 1)):
        for bit in range(width):
            level = (segments[0][position] >> bit) & 1
            points = [f"0 {{{level}*vdd}}"]
            for segment in segments[1:]:
                new = (segment[position] >> bit) & 1
                if new != level:
                    at = change_time(segment)
                    points.append(f"{at:.6e} {{{level}*vdd}} {at + EDGE:.6e} {{{new}*vdd}}")
                    level = new
            lines += [f"Vcode_{name}{bit} {name}{bit}_src 0 pwl({' '.join(points)})",
                      f"Rcode_{name}{bit} {name}{bit}_src {name}{bit} 1k"]
    return lines


def deck(netlist, pairs, corner, record):
    """Side by side, one DQS pair, receiver, decoder and even and odd line for each seed, the lines drawn
    on their own and loaded as on the byte."""
    segments, stop = schedule(corner)
    parts = [f"* mismatch bench, even and odd DQS lines of seeds {', '.join(map(str, pairs))}\n{spice.header()}"]
    for seed in pairs:
        parts += [mismatch.draw(netlist, "dqs_delay", f"{line}{seed}", seed)[0] for line in LINES]

    # Supplies ramp up so that the run starts without an operating point
    lines = [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})", f"Vddq vddq 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
             f"Vdqs_t drive_t 0 pulse(0 {{vdd}} {START - 10e-12:.6e} 20p 20p 105p {PERIOD:.6g})",
             f"Vdqs_c drive_c 0 pulse({{vdd}} 0 {START - 10e-12:.6e} 20p 20p 105p {PERIOD:.6g})"]
    lines += code_sources(segments)
    saved = []
    for seed in pairs:
        lines += [
            f"* seed {seed}: 34 ohm drivers, 200 fF pads, 40 ohm to VDDQ",
            f"Rsrc_t{seed} drive_t pad_t{seed} 34", f"Rsrc_c{seed} drive_c pad_c{seed} 34",
            f"Rodt_t{seed} pad_t{seed} vddq 40", f"Rodt_c{seed} pad_c{seed} vddq 40",
            f"Cpad_t{seed} pad_t{seed} 0 200f", f"Cpad_c{seed} pad_c{seed} 0 200f",
            f"Xrx{seed} pad_t{seed} pad_c{seed} clk_t{seed} clk_c{seed} vdd 0 dqs_rx",
            f"Cw_t{seed} clk_t{seed} 0 {{2f*cscale*wscale}}", f"Cw_c{seed} clk_c{seed} 0 {{2f*cscale*wscale}}",
            f"Xdecode{seed} {FINE_NETS} {code_nets(seed)} vdd 0 dqs_decode",
            f"Xeven{seed} clk_t{seed} {COARSE_NETS} {code_nets(seed)} clk_even{seed} vdd 0 dqs_delay_even{seed}",
            f"Xodd{seed} clk_c{seed} {COARSE_NETS} {code_nets(seed)} clk_odd{seed} vdd 0 dqs_delay_odd{seed}",
            f"Cload_even{seed} clk_even{seed} 0 {LOAD}", f"Cload_odd{seed} clk_odd{seed} 0 {LOAD}",
        ]
        saved += [f"v(clk_t{seed})", f"v(clk_c{seed})", f"v(clk_even{seed})", f"v(clk_odd{seed})"]
    lines += [".options klu", f".tran {STEP} {stop:.6e} 0 {STEP} uic", ".control", "save " + " ".join(saved), "run",
              f"wrdata {record} " + " ".join(saved), ".endc"]
    return "\n".join(parts) + "\n" + "\n".join(lines) + "\n"


def columns(pairs):
    return [f"{name}{seed}" for seed in pairs for name in ("clk_t", "clk_c", "even", "odd")]


def input_edges(time, clock, vdd, count):
    """The first COUNT rising edges of a line input from the first DQS edge on, which must come once a period."""
    edges = delay.crossings(time, clock, vdd / 2, True)
    edges = edges[edges > START - PERIOD / 2][:count]
    if len(edges) < count:
        raise copies.MismatchError(f"the line input rose {len(edges)} times, not {count}")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - PERIOD) > 0.02 * PERIOD):
        raise copies.MismatchError(f"the line input does not rise once every {PERIOD * 1e12:.0f} ps")
    return edges


def line_delays(time, clock, out, vdd, segments, corner):
    """Delay of one line at each segment's code, from its input to its output at half supply.

    Each segment's measured edges are paired with the output edge nearest the delay that the code before
    predicts, or the first code's typical delay at the corner, and must have left the line before the next
    code came.
    """
    count = segments[-1][2] + segments[-1][3]
    inputs = input_edges(time, clock, vdd, count)
    outputs = delay.crossings(time, out, vdd / 2, True)
    found = []
    for index, (coarse, fine, first, _, skip) in enumerate(segments):
        code = (coarse, fine)
        if index == 0:
            predicted = NOMINAL[code] * TYPICAL[corner]
        else:
            before = segments[index - 1][:2]
            predicted = found[-1] * NOMINAL[code] / NOMINAL[before]
        edges = inputs[first + skip:first + skip + MEASURED]
        try:
            values = tables.delays_near(edges, outputs, predicted, PERIOD)
        except tables.TableError as error:
            raise copies.MismatchError(f"code {coarse}/{fine}: {error}") from None
        if index + 1 < len(segments):
            following = change_time(segments[index + 1])
            if np.any(edges + values > following):
                raise copies.MismatchError(f"code {coarse}/{fine}: a measured edge left the line after the next code came")
        if np.ptp(values) > SETTLED:
            raise copies.MismatchError(f"code {coarse}/{fine}: the delays spread over {np.ptp(values) * 1e12:.2f} ps")
        found.append(float(np.mean(values)))
    return found


def pair_skews(path, pairs, vdd, corner):
    """Per seed and code, the even and odd line delays and their difference, in seconds."""
    segments, _ = schedule(corner)
    time, waves = spice.read_wrdata(path, columns(pairs))
    found = {}
    for seed in pairs:
        even = line_delays(time, waves[f"clk_t{seed}"], waves[f"even{seed}"], vdd, segments, corner)
        odd = line_delays(time, waves[f"clk_c{seed}"], waves[f"odd{seed}"], vdd, segments, corner)
        for (coarse, fine, *_), one, other in zip(segments, even, odd):
            found[(seed, (coarse, fine))] = {"even": one, "odd": other, "skew": one - other}
    return found
