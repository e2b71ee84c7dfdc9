"""Model tables from transistor runs"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.lane import read
from benches.lane.common import CHANNEL, POWER_UP, powered, statics
from benches.offset import pads
from benches.offset import run as offset_bench
from benches.vref_dac import run as vref_bench
from benches.zq import run as zq_bench
from measure import delay, impedance, mismatch, offset, spice
from measure import tables

UI = read.UI
DQS_PERIOD = read.DQS_PERIOD
STEP = read.STEP
DATA_EDGE = read.DATA_EDGE
SEED = read.SEED

# Channel responses
# The pads still drift slowly after power-up, so every stepped copy is read against a quiet copy
STEP_AT = 1.5e-9
PULSE_STEP = 1e-12
CHANNEL_COPIES = ("victim", "aggressor1", "aggressor2", "quiet")

# A response ends once every stepped copy moves at most SETTLED_V over SETTLE_WINDOW at SETTLED_CHECKS UIs in a
# row, and the channel fails when that takes more than SETTLE_BOUND UIs. The victim has arrived once it has
# moved ARRIVED_V, twenty times the tolerance and far below any swing.
SETTLE_WINDOW = 0.3e-9
SETTLED_V = 0.5e-3
SETTLED_CHECKS = 2
SETTLE_BOUND = 64
ARRIVED_V = 10e-3

# Trim bisection windows at the pad (V) and steps
RAW_WINDOW, RAW_STEPS = 0.048, 8
FIRST_SPAN, BEHIND, WALK, MIN_SPAN = 0.03, 0.002, 2.5, 0.012
CODE_STEPS = 5
# A code whose threshold lies outside its window (a step past the last one's WALK times, as at an MSB change)
# is searched again in a window twice as wide beyond the side it decided on, at most SHIFTS times
SHIFTS = 4
TRIMS = range(-15, 16)

# Offset sigma from these seeds at trim 0, beside the lane's own
SIGMA_SEEDS = range(2, 10)
SIGMA_WINDOW, SIGMA_STEPS = 0.032, 4

# A trim or sigma transient ends once the even slicer's latch and output latch have both settled, as a
# fraction of the supply, and never before the odd slicer's reading
SETTLED = 0.9
EARLIEST_END = "292p"

# Delay table: one line stepped through these codes. The fine line comes before the coarse taps, so a tap
# adds the same delay at every fine code. The fine curve is measured on tap 0, each tap at fine 127, and
# tap 3 also at fine 0 to check that the taps add.
DELAY_CODES = [(0, 0), (0, 64), (0, 127), (1, 127), (2, 127), (3, 127), (3, 0)]
MEASURED_EDGES = 2

# The delay run's strobe pauses after one period
LEAD_PERIODS = 1

# The first code pairs its edges after one pause of the strobe. Later codes pair each pad edge with the clock
# edge nearest the delay of the code before, scaled by these delays of the line at tt. The scaled delay fell
# within 12 ps of the measured one at ss, against the quarter period that pairing allows.
NOMINAL_DELAY = {(0, 0): 326e-12, (0, 64): 466e-12, (0, 127): 603e-12, (1, 127): 716e-12, (2, 127): 832e-12,
                 (3, 127): 951e-12, (3, 0): 673e-12}
DQS_FLIGHT = 0.8e-9
MAX_DELAY = 1.6e-9
SETTLED_S = 1.5e-12
BYTE_DQS = 8

# The first edges after a pause of the strobe pass the line late (by 4 ps at ss on the second edge), so
# the first code is measured from the third edge after the pause on
SKIPPED_EDGES = 2

# Periods to skip after a tap change, to let the edges leave the fine line, and to let them leave the whole
# line, by corner; and the time an edge takes through the fine line
HOLD = {"tt": (3, 2, 4), "ss": (4, 3, 6), "ff": (3, 2, 4)}
FINE_EXIT = {"tt": 0.45e-9, "ss": 0.7e-9, "ff": 0.4e-9}

# Vernier at one code of the delay run: the DQ toggles every UI and each slicer's data edges slide later by 2 SLIDE
# a period across its sweep. Each slicer runs at the trim that nulls its offset, and its data edges are read
# where the pad crosses its own threshold.
VERNIER_CODE = (0, 64)

# The vernier runs after the delay run, whose delay at the vernier's code and strobe flights place it. Its strobe
# toggles from the start with no pause, and its clock edges pair with the pad edges from that delay. The sweep
# begins at the fifth strobe edge, because the first edges after the start pass the line late (the fourth by
# 2.8 ps at tt).
VERNIER_LEAD, VERNIER_PRELUDE = 4, 8
VERNIER_SAMPLES = 11
SLIDE = 1e-12
DECIDED_AFTER = 150e-12

# Each sweep first spans HALF_SWEEP either side of its clock edge. A sweep that catches every edge or none moves
# on by its own span to the side that the flip lies on, at most WIDENINGS times, and all its runs are read
# together.
HALF_SWEEP = (VERNIER_SAMPLES - 1) * SLIDE
WIDENINGS = 2

# Near its flip a slicer may miss an edge and catch the next, later one (seed 25 at tt missed at -7.7 ps and
# caught at -6.8 ps), so two neighbouring samples may mix and the flip lies between them. A wider mix fails.
MIXED_SAMPLES = 2

# Assumed, not measured: the read budget's limits for receiver input noise (1.5 mV rms) and DQS path random
# jitter (1 ps rms)
NOISE_V = 1.5e-3
JITTER_S = 1e-12

ZQ_RESISTOR = 240.0

# ZQ comparator ramp about VDDQ/2, half as long as the ZQ bench's. On a rising ramp the filtered input lags the
# pin by about 1 mV, so the trips lay 0.6 to 1.3 mV above VDDQ/2 at tt, ss and ff. A trip must come at least
# 20 strobes (four filter time constants) after the ramp's start, where the lag has settled within 2 %.
ZQ_RAMP = (-5e-3, 3e-3)
ZQ_SETTLE = 20 * zq_bench.RAMP_STEP

VREF_FRACTION = 0.74


class TablesError(RuntimeError):
    pass


# Runs

def timed_run(deck, folder, name):
    """One ngspice run, checked as spice.run checks it: its log and the CPU seconds that it took."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        child = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=out,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    found = spice.FATAL.search(text)
    if child.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit code {child.returncode}"
        raise spice.SimulationError(f"ngspice failed on {path}: {why}")
    return text, usage.ru_utime + usage.ru_stime


# Leg table

def leg_deck(setup):
    lines = setup.header("bocca-dq model tables: leg tables")
    lines += ["Vvddq vddq 0 {vdd}", "Vlow low 0 0", "Vhigh high 0 {vdd}"]
    for kind in ("pu", "pd"):
        for code in range(128):
            pins = " ".join("high" if code >> k & 1 else "low" for k in range(6, -1, -1))
            lines += [f"X{kind}{code} high {pins} {kind}{code} vddq 0 {kind}_leg",
                      f"V{kind}{code} {kind}{code} 0 {{0.5*vdd}}"]
    vectors = [f"i(v{kind}{code})" for kind in ("pu", "pd") for code in range(128)]

    # Go straight to source stepping, which took 7 CPU s at tt where the failed direct attempt and dynamic
    # gmin stepping took 10, and gave every leg current within 0.01 %
    lines += [".options noopiter gminsteps=0"]
    lines += [".control", "op"] + ["print " + " ".join(vectors[k:k + 16]) for k in range(0, len(vectors), 16)]
    return "\n".join(lines + [".endc"]) + "\n.end\n", vectors


def leg_tables(text, vectors, vdd):
    found = {match.group(1).lower(): float(match.group(2))
             for match in re.finditer(r"(?im)^\s*(i\(v(?:pu|pd)\d+\))\s*=\s*([-+0-9.eE]+)", text)}
    missing = [vector for vector in vectors if vector not in found]
    if missing:
        raise TablesError(f"the leg run printed no current for {len(missing)} legs, the first {missing[0]}")
    half = np.full(128, 0.5 * vdd)

    # Pull-up current leaves the source's positive node, pull-down current enters it
    pull_up = impedance.leg_ohms(half, [found[f"i(vpu{code})"] for code in range(128)])
    pull_down = impedance.leg_ohms(half, [-found[f"i(vpd{code})"] for code in range(128)])
    return pull_up, pull_down


# Channel responses

def step_source(name, node, at):
    """A 0 to 1 V step centred at AT with the lane's data edge, or a steady 0 V when AT is None."""
    if at is None:
        return f"{name} {node} 0 0"
    return f"{name} {node} 0 PWL(0 0 {at - DATA_EDGE / 2:.6g} 0 {at + DATA_EDGE / 2:.6g} 1)"


def channel_deck(setup, codes, vref_level):
    lines = setup.header("bocca-dq model tables: channel responses")
    stop = STEP_AT + (SETTLE_BOUND + SETTLED_CHECKS - 1) * UI + 20e-12
    for supply in ("vdd_rx", "vdd_tx", "vddq_dq", "vdd_dram"):
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")
    levels = {"drv_en": 0, "odt_en": 1, "dout": 0}
    levels.update(read.code_levels("pu_code", codes["pu"], 7))
    levels.update(read.code_levels("pd_code", codes["pd"], 7))
    lines += statics(levels)
    lines += [f"Vvref s_vref 0 {powered(f'{vref_level:.6f}')}", "Rvref s_vref vref 100"]
    preamp = read.seeded(setup)[0]

    # Build one copy per stepped line and a quiet one, each with its own DRAM, channel, pad and preamp. The
    # slicers behind the preamp are left out, which moved the pulse responses by less than 2 uV at tt.
    for copy in CHANNEL_COPIES:
        for line, name in (("agg1", "aggressor1"), ("dq", "victim"), ("agg2", "aggressor2")):
            lines.append(step_source(f"V{line}_{copy}", f"{line}_data_{copy}", STEP_AT if name == copy else None))
            lines.append(f"X{line}_dram_{copy} {line}_data_{copy} {line}_dram_{copy} vdd_dram dram_dq")
        for line in ("agg1", "agg2"):
            lines += [f"R{line}_{copy} {line}_phy_{copy} vdd_dram 40", f"C{line}_{copy} {line}_phy_{copy} 0 200f"]
        pad = f"pad_{copy}"
        lines += [f"Xchannel_{copy} agg1_dram_{copy} dq_dram_{copy} agg2_dram_{copy} agg1_phy_{copy} {pad} "
                  f"agg2_phy_{copy} chan_dq3",
                  f"Cpad_{copy} {pad} 0 {{200f*cscale}}",
                  f"Xdriver_{copy} dout drv_en odt_en {read.bus('pu_code', 6)} {read.bus('pd_code', 6)} {pad} "
                  "vdd_tx vddq_dq 0 dq_driver",
                  f"Xpreamp_{copy} {pad} vref outp_{copy} outm_{copy} vdd_rx 0 {preamp}",
                  f"Cw_outp_{copy} outp_{copy} 0 {{2f*cscale*wscale}}", f"Cw_outm_{copy} outm_{copy} 0 {{2f*cscale*wscale}}"]
    record = [f"v(pad_{copy})" for copy in CHANNEL_COPIES]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record)]
    lines += settle_control()
    lines += ["wrdata channel.dat " + " ".join(record), ".endc"]
    return "\n".join(lines) + "\n.end\n"


def settle_control():
    """Nutmeg lines that run the channel deck from the step on and end it once the steps have settled, as
    tables.settled_length judges them on the same points, or at SETTLE_BOUND UIs.

    The run pauses a UI at a time until the victim arrives, then at the first check after its echo, then a UI at
    a time again, because every pause adds time points.
    """
    copies = CHANNEL_COPIES[:-1]
    last = SETTLE_BOUND + SETTLED_CHECKS - 1
    lines = ["let count = 1", f"let checkpoint = {STEP_AT:.6g} + {UI:.6g}", f"stop when time > {STEP_AT + UI:.6g}",
             "run", "let passed = 0", "let done = 0", "while done < 1"]

    # Find the victim's arrival and its first echo
    lines += ["  let victim = v(pad_victim) - v(pad_quiet)",
              f"  let reached = vecmin(time + (abs(victim) lt {ARRIVED_V:.6g}))",
              f"  let echo = {STEP_AT:.6g} + 3*(reached - {STEP_AT:.6g})",
              "  let worst = 1",
              f"  if checkpoint - {SETTLE_WINDOW:.6g} > echo - 1e-15",
              f"    let inside = (time ge (checkpoint - {SETTLE_WINDOW:.6g})) * (time le checkpoint)",
              "    let worst = 0"]
    for copy in copies:
        lines += [f"    let step = v(pad_{copy}) - v(pad_quiet)",
                  "    let moved = vecmax(step - 10*(1 - inside)) - vecmin(step + 10*(1 - inside))",
                  "    if moved > worst", "      let worst = moved", "    end"]
    lines += ["  end", f"  if worst > {SETTLED_V:.6g}", "    let passed = 0", "  else",
              "    let passed = passed + 1", "  end", '  echo "settle check $&checkpoint $&worst"']

    # Stop at the last check needed or at the bound, else go on to the next check
    lines += [f"  if passed > {SETTLED_CHECKS - 0.5}", "    let done = 1", "  else",
              f"    if count > {last - 0.5}", "      let done = 1", "    else",
              "      let count = count + 1",
              "      if reached < 0.5",
              f"        let gate = ceil((echo + {SETTLE_WINDOW:.6g} - {STEP_AT:.6g})/{UI:.6g} - 1e-9)",
              "        if gate > count", "          let count = gate", "        end", "      end",
              f"      if count > {last - 0.5}", f"        let count = {last}", "      end",
              f"      let checkpoint = {STEP_AT:.6g} + count*{UI:.6g}",
              "      delete all", "      stop when time > $&checkpoint", "      resume", "    end", "  end", "end"]
    return lines


def channel_tables(folder):
    time, waves = spice.read_wrdata(Path(folder) / "channel.dat", list(CHANNEL_COPIES))
    quiet = waves["quiet"]
    steps = {}
    for copy in CHANNEL_COPIES[:-1]:
        steps[copy] = waves[copy] - quiet
        early = np.max(np.abs(steps[copy][time < STEP_AT - DATA_EDGE]))
        if early > 1e-6:
            raise TablesError(f"the {copy} copy differs from the quiet copy by {early * 1e3:.3f} mV before its step")

    # Cut every response at the channel's settling
    length = tables.settled_length(time, list(steps.values()), STEP_AT, UI, SETTLE_WINDOW, SETTLED_V, ARRIVED_V,
                                   SETTLED_CHECKS, SETTLE_BOUND)
    count = int(round(length * UI / PULSE_STEP))
    result = {copy: tables.pulse_from_step(time, step, UI, STEP_AT, PULSE_STEP, count) for copy, step in steps.items()}
    result["length"] = length
    result["pad_low"], result["pad_high"] = float(quiet[-1]), float(waves["victim"][-1])
    result["pad_delay"] = tables.step_delay(time, steps["victim"], STEP_AT)
    return result


# Trim tables and offsets

def seed_circuit(netlist, seed, suffix=""):
    """The offset bench's preamp and two slicers drawn at SEED, with every bench name given SUFFIX."""
    body = offset_bench.CIRCUIT.replace("COPY", offset_bench.PREAMP_COPY)
    body += "".join(offset_bench.SLICER.replace("SLICER", slicer) for slicer in offset_bench.SLICERS)
    copies = [mismatch.draw(netlist, "rx_preamp", offset_bench.PREAMP_COPY, seed)[0]]
    copies += [mismatch.draw(netlist, "sa_slicer", slicer, seed)[0] for slicer in offset_bench.SLICERS]
    if not suffix:
        return "".join(copies) + body

    # Rename the copies and every element and node of the bench around them
    names = set()
    for line in body.splitlines():
        if line[:1] in "VRCX":
            names.update(line.split("(")[0].split("{")[0].split())
    names = {name for name in names if re.fullmatch(r"[A-Za-z_]\w*", name)} - {"pulse"}
    longest_first = sorted(map(re.escape, names), key=len, reverse=True)
    pattern = re.compile(r"(?<![\w.])(" + "|".join(longest_first) + r")(?![\w\[])")
    lines = []
    for line in body.splitlines():
        if not line.startswith("*"):
            pieces = re.split(r"(\{[^}]*\})", line)
            line = "".join(piece if piece.startswith("{") else pattern.sub(lambda m: m.group(1) + suffix, piece)
                           for piece in pieces)
        lines.append(line)
    body = "\n".join(lines) + "\n"
    copies = [re.sub(r"(?im)^(\.subckt\s+\S+|\.ends\s+\S+)", lambda m: m.group(1) + suffix, text) for text in copies]
    return "".join(copies) + body


PRELUDE = ("op\nlet supply_op = v(vdd{suffix})\nlet reference_op = v(vref_src{suffix})\n"
           "set levels = ( \"$&supply_op\" \"$&reference_op\" )\ndestroy all\nsetplot const\n"
           "let supply = $levels[1]\nlet reference = $levels[2]\necho \"vref $&reference\"\n")

# The sigma decks read the supply and Vref from their sources, because an operating point only for them took
# 163 of a seed's 3,001 Newton iterations, and every sigma decision came out the same at tt without it. The
# trim walk keeps its operating point: without it the later operating points differed in their last digits, and
# the thresholds of codes -5 to -15 and +8 to +15 moved by up to 2.3 mV at tt.
SOURCES = "let supply = @vdd{suffix}[dc]\nlet reference = @vref{suffix}[dc]\necho \"vref $&reference\"\n"


# The direct Newton attempt at the operating point fails on every sigma transient, so it is skipped there.
# Dynamic gmin stepping still finds the operating point, and the sigma offsets came out the same at tt.
# The trim walk keeps the direct attempt: from gmin stepping alone the output latches start in other
# states, which moved the even slicer's threshold at trim +14 by 2 mV at tt and 0 C and sent +15 out of the
# walk's window. Source stepping moved thresholds by up to 4.5 mV, so it is used in neither.
NO_OP_ITERATION = ".options noopiter\n"


def later(instant, delay):
    """A time in picoseconds as the decks write it ("290p"), DELAY seconds later."""
    if not re.fullmatch(r"\d+(\.\d+)?p", instant):
        raise TablesError(f"{instant!r} is not a time in picoseconds")
    if not delay:
        return instant
    return f"{float(instant[:-1]) + delay * 1e12:g}p"


def early_end(vdd, suffix="", delay=0):
    """Nutmeg breakpoints that pause a transient once the even slicer has decided either way.

    The latch's two nodes must have split and the output latch must agree with them, so that a decision which
    settles late still runs on to the offset bench's reading. DELAY moves the earliest pause with the clocks.
    """
    high, low = f"{SETTLED * vdd:.6g}", f"{(1 - SETTLED) * vdd:.6g}"
    latch = f"xslicer_even{suffix}"
    lines = []
    for falls, rises, output_high, output_low in (("xp", "xm", "q", "qb"), ("xm", "xp", "qb", "q")):
        lines.append(f"stop when time > {later(EARLIEST_END, delay)} when v({latch}.{falls}) < {low} "
                     f"when v({latch}.{rises}) > {high} when v({output_high}_even{suffix}) > {high} "
                     f"when v({output_low}_even{suffix}) < {low}\n")
    return "".join(lines)


def sample(suffix="", delay=0):
    """Nutmeg lines of one transient that reads both slicers of the circuit named by SUFFIX into the const plot.

    The odd slicer is read at the offset bench's instant. The even slicer is read where a breakpoint of
    early_end paused the run, or at the offset bench's instant when none did. DELAY moves the instants and the
    end with the clocks.
    """
    even, odd = later(offset_bench.EVEN_SAMPLE, delay), later(offset_bench.ODD_SAMPLE, delay)
    lines = [f"  tran 2p {later(offset_bench.STOP, delay)}\n"]
    lines += [f"  meas tran {name}_odd_at{suffix} find v({name}_odd{suffix}) at={odd}\n" for name in ("q", "qb")]
    lines.append(f"  let last = length(time) - 1\n  let ended = time[last]\n  if ended < {even}\n")
    lines += [f"    let {name}_even_at{suffix} = v({name}_even{suffix})[last]\n" for name in ("q", "qb")]
    lines.append("  else\n")
    lines += [f"    meas tran {name}_even_at{suffix} find v({name}_even{suffix}) at={even}\n" for name in ("q", "qb")]
    lines.append('  end\n  echo "even read at $&ended"\n')

    # Carry the readings over to the const plot
    outputs = [f"{name}_{slicer}_at{suffix}" for slicer in offset_bench.SLICERS for name in ("q", "qb")]
    lines.append("  set outputs = ( " + " ".join(f'"$&{name}"' for name in outputs) + " )\n"
                 "  destroy all\n  setplot const\n")
    lines += [f"  let {name} = $outputs[{index}]\n" for index, name in enumerate(outputs, start=1)]
    return "".join(lines)


def bisect(search, steps):
    """The offset bench's bisection of both slicers, with each transient read by sample."""
    text = offset_bench.bisect(search, steps)
    if text.count(offset_bench.SAMPLE) != 1:
        raise TablesError("the offset bench's bisection no longer holds its sample lines once")
    return text.replace(offset_bench.SAMPLE, sample())


def trim_deck(netlist, vdd, levels):
    """Both seeded slicers bisected at every trim code, walking out from trim 0 on each side.

    Each code's window starts just behind the threshold of the code before and reaches WALK times the last
    step ahead of it, because the first trim step is far larger than the others. No window reaches past the
    pad's LEVELS (low, high), and each is echoed, so that a code that does not flip inside them can be named.

    The even slicer decides 110 ps after the pad leaves the odd slicer's level, and its threshold moved by
    2.1 mV at tt between odd levels 50 mV above and below Vref. Runs with other windows gave thresholds of
    either slicer up to about 2 mV apart, more than the 0.5 mV of the last bisection step.
    """
    window = offset_bench.window
    slicers = offset_bench.SLICERS
    text = [PRELUDE.format(suffix=""), f"let pad_low = {levels[0]:.6f}\nlet pad_high = {levels[1]:.6f}\n",
            early_end(vdd)]
    for slicer in slicers:
        text.append(f"let code_{slicer} = 0\n"
                    + window(slicer, f"reference - {RAW_WINDOW}", f"reference + {RAW_WINDOW}"))
    text.append(bisect("raw", RAW_STEPS))

    for slicer in slicers:
        text.append(f"let raw_{slicer} = (low_{slicer} + high_{slicer})/2\n")

    # Walk up, then down, with every window cut at the pad's levels
    for direction in (1, -1):
        for slicer in slicers:
            text.append(f"let last_{slicer} = raw_{slicer}\nlet span_{slicer} = {FIRST_SPAN}\n")
        for magnitude in range(1, 16):
            code = direction * magnitude
            for slicer in slicers:
                if direction > 0:
                    low, high = f"last_{slicer} - {BEHIND}", f"last_{slicer} + span_{slicer}"
                else:
                    low, high = f"last_{slicer} - span_{slicer}", f"last_{slicer} + {BEHIND}"
                text.append(f"let code_{slicer} = {code}\n" + window(slicer, low, high)
                            + f"if high_{slicer} > pad_high\n  let high_{slicer} = pad_high\nend\n"
                            f"if low_{slicer} < pad_low\n  let low_{slicer} = pad_low\nend\n"
                            f'echo "window trim {slicer} {code} $&low_{slicer} $&high_{slicer}"\n'
                            f"let bottom_{slicer} = low_{slicer}\nlet top_{slicer} = high_{slicer}\n")
            text.append(bisect("trim", CODE_STEPS) + shift(code))
            for slicer in slicers:
                text.append(f"let next_{slicer} = (low_{slicer} + high_{slicer})/2\n"
                            f"let span_{slicer} = {WALK}*{direction}*(next_{slicer} - last_{slicer})\n"
                            f"if span_{slicer} < {MIN_SPAN}\n  let span_{slicer} = {MIN_SPAN}\nend\n"
                            f"let last_{slicer} = next_{slicer}\n")
    control = ".control\n" + "".join(text) + ".endc\n"
    return f"* model tables, trim of seed {SEED}\n{spice.header()}" + seed_circuit(netlist, SEED) + control + ".end\n"


def shift(code):
    """Nutmeg lines that search a slicer again when its last bisection decided the same way throughout its window.

    The window moves past the side that it decided on, overlapping the old one by BEHIND and twice as wide, cut at
    the pad's LEVELS, and is echoed as 'shift trim SLICER CODE PASS LOW HIGH'. Both slicers are bisected in each
    pass, with decisions named shiftPASS; a slicer that does not move keeps its bracket, and only the decisions of
    a slicer's last pass that moved it count. A window already at the pad's level on that side does not move.
    """
    slicers = offset_bench.SLICERS

    def move(slicer, near, far, level, out):
        """Lines that move the window outward (OUT "+" up, "-" down) past its FAR edge while that edge lies short of
        the pad's LEVEL, keeping BEHIND of the old window at its NEAR edge."""
        back, short, past = ("-", "<", ">") if out == "+" else ("+", ">", "<")
        return f"""if {far}_{slicer} {short} {level} {back} 1e-9
  let width_{slicer} = 2*(top_{slicer} - bottom_{slicer})
  let {near}_{slicer} = {far}_{slicer} {back} {BEHIND}
  let {far}_{slicer} = {far}_{slicer} {out} width_{slicer}
  if {far}_{slicer} {past} {level}
    let {far}_{slicer} = {level}
  end
  let again = 1
  let low_{slicer} = bottom_{slicer}
  let high_{slicer} = top_{slicer}
  echo "shift trim {slicer} {code} $&pass $&bottom_{slicer} $&top_{slicer}"
end
"""

    lines = ["let pass = 0\nlet again = 1\nwhile again > 0\n  let again = 0\n"]
    for slicer in slicers:
        up = move(slicer, "bottom", "top", "pad_high", "+")
        down = move(slicer, "top", "bottom", "pad_low", "-")
        lines.append(f"  if pass < {SHIFTS}\n    if high_{slicer} > top_{slicer} - 1e-9\n"
                     + "".join("      " + line + "\n" for line in up.splitlines())
                     + f"    else\n      if low_{slicer} < bottom_{slicer} + 1e-9\n"
                     + "".join("        " + line + "\n" for line in down.splitlines())
                     + "      end\n    end\n  end\n")
    lines.append("  if again > 0\n")
    lines += ["    " + line + "\n" for line in bisect("shift$&pass", CODE_STEPS).splitlines()]
    lines.append("    let pass = pass + 1\n  end\nend\n")
    return "".join(lines)


def null_trims(thresholds):
    """{slicer: (code, threshold - Vref)} at the trim code whose threshold lies nearest Vref.

    THRESHOLDS are a trim run's {slicer: {code: threshold - Vref}}. A slicer whose thresholds lie on one side of
    Vref at every code has its offset beyond the trim reach, and fails.
    """
    found = {}
    for slicer in offset_bench.SLICERS:
        codes = thresholds.get(slicer, {})
        if sorted(codes) != list(TRIMS):
            raise TablesError(f"the {slicer} slicer has thresholds at {len(codes)} trim codes, not {len(TRIMS)}")
        values = np.array([codes[code] for code in TRIMS], dtype=float)
        if not np.all(np.isfinite(values)):
            raise TablesError(f"a threshold of the {slicer} slicer is not a number")
        if values.min() > 0 or values.max() < 0:
            raise TablesError(f"the {slicer} slicer's threshold lies {values.min() * 1e3:+.2f} to "
                              f"{values.max() * 1e3:+.2f} mV from Vref over the trim codes, so its offset lies "
                              "beyond the trim reach")
        best = int(np.argmin(np.abs(values)))
        found[slicer] = (TRIMS[best], float(values[best]))
    return found


WINDOW = re.compile(r"^window\s+trim\s+(\w+)\s+(-?\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
SHIFT = re.compile(r"^shift\s+trim\s+(\w+)\s+(-?\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def trim_windows(text):
    """{(slicer, code): (search, low, high)} from the window and shift lines of a trim run.

    A code's last shift line replaces its window, and its search is that pass's (shiftPASS), else trim.
    """
    windows = {}
    for slicer, code, low, high in WINDOW.findall(text):
        try:
            windows[slicer, int(code)] = ("trim", float(low), float(high))
        except ValueError:
            raise TablesError(f"garbled window line for trim {code} of the {slicer} slicer") from None
    for slicer, code, number, low, high in SHIFT.findall(text):
        try:
            windows[slicer, int(code)] = (f"shift{int(float(number))}", float(low), float(high))
        except ValueError:
            raise TablesError(f"garbled shift line for trim {code} of the {slicer} slicer") from None
    if len(SHIFT.findall(text)) != sum(line.startswith("shift") for line in text.splitlines()):
        raise TablesError("a shift line of the trim run does not parse")
    return windows


def slicer_thresholds(text, vdd, levels):
    """{slicer: {code: threshold - Vref}} from a trim run's decisions.

    Code 0 comes from the raw search, and each other code from the decisions of its last window (see
    trim_windows). A code that decided the
    same way throughout a last window cut at one of the pad's LEVELS (low, high) has its threshold outside the
    pad's levels, and raises saying so.
    """
    reference = offset_bench.reference_level(text)
    windows = trim_windows(text)
    groups = offset.read_decisions(text, vdd)
    found = {slicer: {} for slicer in offset_bench.SLICERS}
    for slicer in found:
        if ("raw", slicer, 0) in groups:
            found[slicer][0] = offset.threshold(*groups["raw", slicer, 0]) - reference
    for (slicer, code), (search, low, high) in windows.items():
        if slicer not in found:
            raise TablesError(f"a window names an unknown slicer {slicer!r}")
        if (search, slicer, code) not in groups:
            continue
        probed, decisions = groups[search, slicer, code]
        if len(set(decisions)) == 1:
            side, level, name = (("above", high, "high") if decisions[0] == 0 else ("below", low, "low"))
            bound = levels[1] if name == "high" else levels[0]
            if abs(level - bound) < 1e-6:
                raise TablesError(f"trim code {code:+d} of the {slicer} slicer (seed {SEED}) puts its threshold {side} "
                                  f"the pad's {name} level of {bound:.4f} V, so the trim reaches past what the "
                                  "preamp can balance")
            raise TablesError(f"trim code {code:+d} of the {slicer} slicer did not flip inside its window "
                              f"{low:.4f} to {high:.4f} V")
        found[slicer][code] = offset.threshold(probed, decisions) - reference
    for slicer, codes in found.items():
        missing = sorted(set(TRIMS) - set(codes))
        if missing:
            raise TablesError(f"the {slicer} slicer has no threshold at trim {missing[0]}")
    return found


def sigma_deck(netlist, seed, vdd):
    """Preamp and slicers of one sigma seed at trim 0, both slicers bisected together.

    Each seed runs on its own, because in one circuit every seed takes the others' time steps and gmin steps.
    The eight seeds took 25 CPU s at tt in one circuit and 19 in their own runs, with the same decisions at tt
    and ff. At ss four of the sixteen offsets moved by one bisection step.
    """
    suffix = f"_s{seed}"
    text = [SOURCES.format(suffix=suffix), early_end(vdd, suffix)]
    for slicer in offset_bench.SLICERS:
        text.append(f"let low_{slicer}{suffix} = reference - {SIGMA_WINDOW}\n"
                    f"let high_{slicer}{suffix} = reference + {SIGMA_WINDOW}\n")
    text.append(f"let step = 0\nwhile step < {SIGMA_STEPS}\n"
                f"  let mid_even{suffix} = (low_even{suffix} + high_even{suffix})/2\n"
                f"  let mid_odd{suffix} = (low_odd{suffix} + high_odd{suffix})/2\n"
                f"  let jump{suffix} = mid_even{suffix} - mid_odd{suffix}\n"
                f"  alter Vpad_odd{suffix} dc = mid_odd{suffix}\n"
                f"  alter @Vpad_even{suffix}[pulse] = [ 0 $&jump{suffix} 150p 20p 20p 1n 2n ]\n")
    text.append(sample(suffix))
    for slicer in offset_bench.SLICERS:
        text.append(f'  echo "decision sigma {slicer}{suffix} 0 $&mid_{slicer}{suffix} $&q_{slicer}_at{suffix} '
                    f'$&qb_{slicer}_at{suffix}"\n'
                    f"  if q_{slicer}_at{suffix} > qb_{slicer}_at{suffix}\n"
                    f"    let high_{slicer}{suffix} = mid_{slicer}{suffix}\n  else\n"
                    f"    let low_{slicer}{suffix} = mid_{slicer}{suffix}\n  end\n")
    outputs = [f"{name}_{slicer}_at{suffix}" for slicer in offset_bench.SLICERS for name in ("q", "qb")]
    text.append("  unlet " + " ".join(outputs) + "\n  let step = step + 1\nend\n")
    control = ".control\n" + "".join(text) + ".endc\n"
    return f"* model tables, offsets of seed {seed}\n{spice.header()}" + seed_circuit(netlist, seed, suffix) \
        + NO_OP_ITERATION + control + ".end\n"


def seed_offsets(texts, vdd):
    """{unit: threshold - Vref} at trim 0 from the sigma runs' logs, one log a seed."""
    offsets = {}
    for text in texts:
        reference = offset_bench.reference_level(text)
        for (_, unit, _), (levels, decisions) in offset.read_decisions(text, vdd).items():
            if unit in offsets:
                raise TablesError(f"the sigma runs decided the {unit} slicer twice")
            offsets[unit] = offset.threshold(levels, decisions) - reference
    expected = {f"{slicer}_s{seed}" for seed in SIGMA_SEEDS for slicer in offset_bench.SLICERS}
    if set(offsets) != expected:
        raise TablesError(f"the sigma runs decided {len(offsets)} slicers, not {len(expected)}")
    return offsets


# Vref table

def vref_sweep(folder):
    """The Vref bench's static sweep, going straight to source stepping at each code.

    The direct Newton attempt fails at every code of the sweep, and dynamic gmin stepping took about 750
    iterations a code. Source stepping took 5 CPU s for the 64 codes at tt against 33, and its levels lie
    within 2.6 uV of those of gmin stepping.
    """
    return vref_bench.sweep_deck(folder).replace(".control\n", ".options noopiter gminsteps=0\n.control\n", 1)


# Delay table

def delay_schedule(corner, codes=DELAY_CODES):
    """Segments of a delay run through CODES in time order, as (coarse, fine, code change time, first measured period),
    the run's length in periods, and the period in which the strobe pauses.

    A code reaches the decoder half a period before the segment's first DQS edge reaches the pads. The first
    code is measured from SKIPPED_EDGES after the pause on, and each later one once its change has settled.
    The segment then lets its measured edges leave the fine line, or the whole line when the tap changes next
    or the run ends.
    """
    settle, fine_exit, line_exit = HOLD[corner]
    segments, period, pause = [], LEAD_PERIODS, None
    for index, (coarse, fine) in enumerate(codes):
        tap_change = index > 0 and coarse != codes[index - 1][0]
        tap_next = index + 1 == len(codes) or coarse != codes[index + 1][0]
        change = (period + 0.5) * DQS_PERIOD + DQS_FLIGHT
        if index == 0:
            pause = period + 1
            first = pause + 1 + SKIPPED_EDGES
        else:
            first = period + (settle if tap_change else 1)
        segments.append((coarse, fine, change, first))
        period = first + MEASURED_EDGES + (line_exit if tap_next else fine_exit)
    return segments, period, pause


def delay_deck(setup, codes, segments, periods, pause):
    """One delay line behind its own receiver and decoder with the byte's clock load, stepped through the
    codes while the DRAM's strobe toggles with one pause in the first segment."""
    lines = setup.header("bocca-dq model tables: DQS delay")
    stop = (periods + 1) * DQS_PERIOD + DQS_FLIGHT
    for supply in ("vdd_line", "vddq_line", "vdd_dram"):
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")
    lines += statics({"odt_on": 1, **read.code_levels("pu_code", codes["pu"], 7)})

    # Drive the code bits through 1 kohm
    for name, width, position in (("coarse", 2, 0), ("fine", 7, 1)):
        for bit in range(width):
            level = (segments[0][position] >> bit) & 1
            points = [f"0 0 {POWER_UP:.6g} {{{level}*vdd}}"]
            for segment in segments[1:]:
                new = (segment[position] >> bit) & 1
                if new != level:
                    points.append(f"{segment[2]:.6g} {{{level}*vdd}} {segment[2] + 15e-12:.6g} {{{new}*vdd}}")
                    level = new
            lines += [f"Vcode_{name}{bit} s_{name}{bit} 0 PWL({' '.join(points)})",
                      f"Rcode_{name}{bit} s_{name}{bit} {name}{bit} 1k"]

    # Send the strobe through its channel
    lines.append(read.pwl("Vdqs", "dqs_strobe", strobe_levels(int(stop / DQS_PERIOD) + 1, {pause}),
                          DQS_PERIOD - UI, UI, DATA_EDGE, high="1"))
    lines += ["Xdram_dqs dqs_strobe dqs_dram_t dqs_dram_c vdd_dram dram_dqs",
              "Xchannel_dqs dqs_dram_t dqs_dram_c dqs_t dqs_c chan_dqs"]

    # Terminate each pad with six ODT legs
    for pad in ("dqs_t", "dqs_c"):
        lines.append(f"Cpad_{pad} {pad} 0 {{200f*cscale}}")
        lines.append(f"Xodt_{pad} odt_on {read.bus('pu_code', 6)} {pad} vddq_line 0 pu_leg legs=6")

    # Load the even line with the byte's clock load
    code = " ".join([f"seg{k}" for k in range(7, 0, -1)] + [f"therm{k}" for k in range(15, 0, -1)])
    lines += ["Xrx dqs_t dqs_c clk_t clk_c vdd_line 0 dqs_rx",
              "Cclk_t clk_t 0 {2f*cscale*wscale}", "Cclk_c clk_c 0 {2f*cscale*wscale}",
              f"Xdecode {read.bus('fine', 6)} {code} vdd_line 0 dqs_decode",
              f"Xline clk_t {read.bus('coarse', 1)} {code} clk_even vdd_line 0 dqs_delay",
              "Cw_even clk_even 0 {60f*cscale*wscale}"]
    lines += [f"Xload{k} clk_even 0 0 vdd_line 0 dq_clock_load" for k in range(BYTE_DQS)]
    saved = ["v(dqs_t)", "v(dqs_c)", "v(clk_even)"]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(saved), "run",
              "wrdata delay.dat " + " ".join(saved), ".endc"]
    return "\n".join(lines) + "\n.end\n"


def strobe_levels(periods, paused):
    """DQS line levels, one per UI, toggling from the first period with no edge in the PAUSED periods."""
    levels = [0]
    for period in range(periods):
        levels += [0, 0] if period in paused else [1, 0]
    return levels


def pad_edges(time, dqs):
    """Rising crossings of the DQS pad pair, leaving out the supplies' ramp, before any DQS edge can arrive."""
    pad = delay.crossings(time, dqs, 0.0, True)
    return pad[pad > DQS_FLIGHT + DQS_PERIOD / 2]


def swept_edges(time, dqs, clock, vdd, line_delay, later=0.0):
    """DQS pad rising edges within the vernier's sweep, LATER than the rising edges of the strobe's launch, and the
    clock edge that each one causes: the one nearest LINE_DELAY after it, within a quarter period."""
    pad = pad_edges(time, dqs)
    low = (VERNIER_LEAD + 0.5) * DQS_PERIOD + DQS_FLIGHT + later
    high = (VERNIER_LEAD + VERNIER_SAMPLES + 0.5) * DQS_PERIOD + DQS_FLIGHT + later
    pad = pad[(pad > low) & (pad < high)]
    if len(pad) < VERNIER_SAMPLES - 2:
        raise TablesError(f"the DQS pads have {len(pad)} edges in the sweep")
    out = delay.crossings(time, clock, vdd / 2, True)
    return pad, pad + tables.delays_near(pad, out, line_delay, DQS_PERIOD)


def after_pause(pad, out, first, before=np.inf):
    """Index of the clock edge that the pad edge FIRST, the first after a pause, causes.

    It is the latest clock edge up to MAX_DELAY after it, and before the next code change at BEFORE, that
    follows a gap of more than 1.5 periods, since the edges after a pause run on unbroken until then. The
    clock's first edge counts as following a gap, because the line may pass no edge before the pause.
    """
    gaps = np.concatenate([[0], np.flatnonzero(np.diff(out) > 1.5 * DQS_PERIOD) + 1])
    closing = [index for index in gaps if pad[first] < out[index] <= min(pad[first] + MAX_DELAY, before)]
    if not closing:
        raise TablesError(f"no clock pause follows the DQS pause at {pad[first] * 1e9:.3f} ns")
    return closing[-1]


def segment_delays(time, dqs, clock, vdd, segments, periods, pause, corner):
    """Delay from the DQS pad to the clock for each segment's code."""
    pad = pad_edges(time, dqs)
    out = delay.crossings(time, clock, vdd / 2, True)
    found = []
    for index, (coarse, fine, change, first) in enumerate(segments):
        if index + 1 < len(segments):
            following = segments[index + 1][2]
            tap_next = coarse != segments[index + 1][0]
        else:
            following, tap_next = (periods + 0.5) * DQS_PERIOD + DQS_FLIGHT, True

        # Find the measured pad edges
        chosen = []
        for period in range(first, first + MEASURED_EDGES):
            expected = (period + 1) * DQS_PERIOD + DQS_FLIGHT
            nearest = int(np.argmin(np.abs(pad - expected)))
            if abs(pad[nearest] - expected) > DQS_PERIOD / 2:
                raise TablesError(f"no DQS pad edge near {expected * 1e9:.3f} ns at code {coarse}/{fine}")
            chosen.append(nearest)

        # Pair the first code after the pause, and the others from the delay before
        if index == 0:
            after = int(np.argmin(np.abs(pad - ((pause + 2) * DQS_PERIOD + DQS_FLIGHT))))
            if after == 0 or pad[after] - pad[after - 1] < 1.5 * DQS_PERIOD:
                raise TablesError(f"the DQS pads show no pause before code {coarse}/{fine}")
            start = after_pause(pad, out, after, following)
            caused = [out[start + edge - after] for edge in chosen if start + edge - after < len(out)]
            values = [clock_edge - pad[edge] for edge, clock_edge in zip(chosen, caused)]
        else:
            before = segments[index - 1][:2]
            predicted = found[-1] * NOMINAL_DELAY[(coarse, fine)] / NOMINAL_DELAY[before]
            values = list(tables.delays_near(pad[chosen], out, predicted, DQS_PERIOD))

        # Keep the edges that left the line before the next change could reach them
        values = [value for edge, value in zip(chosen, values)
                  if (pad[edge] + value if tap_next else pad[edge] + FINE_EXIT[corner]) < following]
        if len(values) < MEASURED_EDGES:
            raise TablesError(f"code {coarse}/{fine} has {len(values)} clean edges, fewer than {MEASURED_EDGES}")
        if np.ptp(values) > SETTLED_S:
            raise TablesError(f"the delays at code {coarse}/{fine} spread over {np.ptp(values) * 1e12:.2f} ps")
        found.append(float(np.mean(values)))
    return found


def sweep_launches(placements):
    """DQ edge times at the DRAM source for the vernier, in time order, each slicer's sweep placed on its own.

    PLACEMENTS holds for each slicer its strobe's flight from launch to pad ("flight"), the delay from the DQS pad
    edge to its clock ("delay"), the DQ's flight to the middle of the pad's swing on the slicer's edges ("dq"), the
    time that the pad takes from there to the slicer's threshold ("shift") and the first swept offset of those
    edges from the clock ("low"). The even slicer takes the edges launched with the rising DQS edges, the odd one
    those a UI later, and each sample lies 2 SLIDE later than the one before.
    """
    launches = []
    for sample in range(-VERNIER_PRELUDE // 2, VERNIER_SAMPLES + 1):
        for slicer, later in (("even", 0.0), ("odd", UI)):
            place = placements[slicer]
            values = [place[key] for key in ("flight", "delay", "dq", "shift", "low")]
            if not all(np.isfinite(values)):
                raise TablesError(f"the {slicer} slicer's sweep placement {place} is not a set of numbers")
            clock = (VERNIER_LEAD + sample + 1) * DQS_PERIOD + later + place["flight"] + place["delay"]
            launches.append(clock + place["low"] + 2 * sample * SLIDE - place["shift"] - place["dq"])
    gaps = np.diff(launches)
    if gaps.min() < DATA_EDGE:
        raise TablesError(f"the sweeps put two data edges {gaps.min() * 1e12:.1f} ps apart, less than an edge")
    return launches


def vernier_stop(placements):
    """End of a vernier run: after the odd slicer's last decision on the later of the two clocks."""
    latest = max(place["flight"] + place["delay"] for place in placements.values())
    return (VERNIER_LEAD + VERNIER_SAMPLES + 0.5) * DQS_PERIOD + latest + DECIDED_AFTER + 50e-12


def vernier_deck(setup, codes, vref_level, launches, trims, stop, name="vernier"):
    """The lane's read front at one DQS code: DRAM, channel, pad and ODT, the seeded receiver at TRIMS
    ({slicer: code}) and the byte's DQS path, the DQ's edges launched at LAUNCHES (see sweep_launches)."""
    lines = setup.header("bocca-dq model tables: vernier")
    for supply in ("vdd_rx", "vdd_tx", "vddq_dq", "vdd_dqs", "vddq_dqs", "vdd_dram"):
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")
    coarse, fine = VERNIER_CODE
    levels = {"drv_en": 0, "odt_en": 1, "odt_on": 1, "dout": 0}
    levels.update(read.code_levels("pu_code", codes["pu"], 7))
    levels.update(read.code_levels("pd_code", codes["pd"], 7))
    levels.update(read.code_levels("coarse", coarse, 2))
    levels.update(read.code_levels("fine", fine, 7))
    levels.update(read.trim_levels("trim_even", trims["even"]))
    levels.update(read.trim_levels("trim_odd", trims["odd"]))
    lines += statics(levels)
    lines += [f"Vvref s_vref 0 {powered(f'{vref_level:.6f}')}", "Rvref s_vref vref 100"]
    lines += [f"Vrst s_rst 0 PWL(0 0 {POWER_UP:.6g} {{vdd}} {read.RESET_RELEASE - 10e-12:.6g} {{vdd}} "
              f"{read.RESET_RELEASE + 10e-12:.6g} 0)", "Rrst s_rst rst 200"]

    # Send the sliding DQ with quiet aggressors
    points, level = [(0.0, 0)], 0
    for at in launches:
        points += [(at - DATA_EDGE / 2, level), (at + DATA_EDGE / 2, 1 - level)]
        level = 1 - level
    lines.append("Vdq dq_data 0 PWL(" + " ".join(f"{at:.6g} {value}" for at, value in points) + ")")
    lines.append("Xdram dq_data dq_dram vdd_dram dram_dq")
    for index in (1, 2):
        lines += [f"Vagg{index} agg{index}_data 0 0", f"Xagg{index} agg{index}_data agg{index}_dram vdd_dram dram_dq",
                  f"Ragg{index} agg{index}_phy vdd_dram 40", f"Cagg{index} agg{index}_phy 0 200f"]
    lines.append("Xchannel agg1_dram dq_dram agg2_dram agg1_phy pad agg2_phy chan_dq3")

    # Toggle the strobe from the start
    lines.append(read.pwl("Vdqs", "dqs_strobe", strobe_levels(int(stop / DQS_PERIOD) + 1, set()),
                          DQS_PERIOD - UI, UI, DATA_EDGE, high="1"))
    lines += ["Xdram_dqs dqs_strobe dqs_dram_t dqs_dram_c vdd_dram dram_dqs",
              "Xchannel_dqs dqs_dram_t dqs_dram_c dqs_t dqs_c chan_dqs"]

    # Add the byte's DQS path and the DQ's read path
    lines.append(f"Xdqs dqs_t dqs_c odt_on {read.bus('pu_code', 6)} {read.bus('coarse', 1)} "
                 f"{read.bus('fine', 6)} rst clk_even clk_odd rclk vdd_dqs vddq_dqs 0 dqs_path")
    lines.append("Cpad pad 0 {200f*cscale}")
    lines.append(f"Xdriver dout drv_en odt_en {read.bus('pu_code', 6)} {read.bus('pd_code', 6)} pad vdd_tx "
                 "vddq_dq 0 dq_driver")
    lines.append(f"Xrx pad vref clk_even clk_odd rclk trim_even_sign {read.bus('trim_even_mag', 3)} "
                 f"trim_odd_sign {read.bus('trim_odd_mag', 3)} {read.bus('q', 7)} vdd_rx 0 dq_rx")
    record = ["v(pad)", "v(vref)", "v(dqs_t)", "v(dqs_c)", "v(clk_even)", "v(clk_odd)", "v(xrx.d_even)",
              "v(xrx.d_odd)"]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              f"wrdata {name}.dat " + " ".join(record), ".endc"]
    return "\n".join(lines) + "\n.end\n"


VERNIER_COLUMNS = ["pad", "vref", "dqs_t", "dqs_c", "clk_even", "clk_odd", "d_even", "d_odd"]


def pad_edges_at(time, pad, level):
    """Crossings of the pad at LEVEL in time order, and their polarities (1 rising)."""
    rise = delay.crossings(time, pad, level, True)
    fall = delay.crossings(time, pad, level, False)
    order = np.argsort(np.concatenate([rise, fall]))
    edges = np.concatenate([rise, fall])[order]
    return edges, np.concatenate([np.ones(len(rise), int), np.zeros(len(fall), int)])[order]


def strobe_flights(time, dqs):
    """Flight of the strobe from launch to pad on the delay run, for its rising edges (the even slicer's) and its
    falling edges (the odd slicer's)."""
    rising = tables.strobe_flight(pad_edges(time, dqs), DQS_PERIOD, DQS_FLIGHT)
    falling = tables.strobe_flight(pad_edges(time, -dqs) - UI, DQS_PERIOD, DQS_FLIGHT)
    return {"even": rising, "odd": falling}


def vernier_placements(responses, middle, residuals, line_delays, flights):
    """Each slicer's sweep placement (see sweep_launches) but its first offset, with the slope of the toggling
    pad where it crosses the middle of its swing.

    The vernier's DQ toggles every UI, and such a line crosses the middle of the swing several ps before a lone
    step does, so its flight and slope come from that pattern on the victim's pulse response. A slicer RESIDUALS
    (V) above the MIDDLE meets a rising edge later and a falling edge sooner, by the residual over the slope.
    """
    edges = tables.toggle_edges(responses["victim"], PULSE_STEP, UI, middle - responses["pad_low"])
    found = {}
    for slicer, edge, later in (("even", "rising", 0.0), ("odd", "falling", UI)):
        crossing, slope = edges[edge]
        flight = crossing - later + 2 * UI * np.round((responses["pad_delay"] - crossing + later) / (2 * UI))
        found[slicer] = {"flight": flights[slicer], "delay": line_delays[slicer], "dq": flight,
                         "shift": residuals[slicer] / slope, "slope": slope}
    return found


def vernier_result(folder, vdd, placements, residuals, name="vernier"):
    """Per slicer, from one vernier run: each swept data edge's offset from its clock edge, its polarity and the
    slicer's decision, the offset that its placement aimed at, the clock's delay from the DQS pad edge, the DQS
    flight from launch to pad and the level read. Each slicer's clock edges pair by its PLACEMENTS delay, and its
    data edges are where the pad crosses Vref plus its threshold at the vernier's trim (RESIDUALS, V), each taken
    near the offset that its placement aims it at."""
    time, waves = spice.read_wrdata(Path(folder) / f"{name}.dat", VERNIER_COLUMNS)
    threshold = float(np.median(waves["vref"][time > time[-1] / 2]))
    strobe = waves["dqs_t"] - waves["dqs_c"]
    result = {}
    for slicer, sign, clock in (("even", 1, "clk_even"), ("odd", -1, "clk_odd")):
        place = placements[slicer]
        edges, polarity = pad_edges_at(time, waves["pad"], threshold + residuals[slicer])
        later = 0.0 if sign > 0 else UI
        pad, instants = swept_edges(time, sign * strobe, waves[clock], vdd, place["delay"], later)
        if instants[-1] + DECIDED_AFTER > time[-1]:
            raise TablesError(f"the vernier ends before the {slicer} slicer's last decision")
        periods = np.floor((pad - later - DQS_FLIGHT) / DQS_PERIOD + 0.5)
        launch = periods * DQS_PERIOD + later
        aimed = place["low"] + 2 * SLIDE * (periods - 1 - VERNIER_LEAD)
        offsets, polarities = tables.nearest_edges(edges, polarity, instants, float(np.mean(aimed)))
        decided = (np.interp(instants + DECIDED_AFTER, time, waves[f"d_{slicer}"]) > vdd / 2).astype(int)
        result[slicer] = {"offsets": offsets, "aimed": aimed, "polarities": polarities, "decisions": decided,
                          "clock": float(np.mean(instants - pad)), "flight": float(np.mean(pad - launch)),
                          "level": threshold + residuals[slicer]}
    return result


def sweep_vernier(simulate, read_run, placements, log=print):
    """Flip instants of both slicers, each sweep widened on its own until it flips.

    SIMULATE(placements, name) runs one vernier with every slicer at its placement (see sweep_launches) and returns
    its CPU s, and READ_RUN(placements, name) reads it (see vernier_result). Each slicer's first sweep spans
    HALF_SWEEP either side of its clock edge. A slicer that caught every edge or none is swept again past its
    latest or earliest offset, aimed less the amount by which its last sweep missed its aim, and its runs are read
    together. Returns {slicer: result} with the flip, the first run's clock, flight and level, the samples, the
    span and the first sweep's miss, and the CPU s of every run.
    """
    placements = {slicer: dict(place, low=-HALF_SWEEP) for slicer, place in placements.items()}
    found, widening, cpu = {}, list(placements), 0.0
    for attempt in range(WIDENINGS + 1):
        name = "vernier" if attempt == 0 else f"vernier{attempt + 1}"
        cpu += simulate(placements, name)
        run = read_run(placements, name)

        # Merge each open slicer's samples and see where its flip lies
        for slicer in list(widening):
            miss = float(np.mean(run[slicer]["offsets"] - run[slicer]["aimed"]))
            if slicer not in found:
                found[slicer] = dict(run[slicer], miss=miss)
            else:
                found[slicer].update({key: np.concatenate([found[slicer][key], run[slicer][key]])
                                      for key in ("offsets", "aimed", "polarities", "decisions")})
            merged = found[slicer]
            side = tables.flip_side(merged["offsets"], merged["polarities"], merged["decisions"])
            if side == 0:
                widening.remove(slicer)
                continue
            low, high = merged["offsets"].min(), merged["offsets"].max()
            caught = "every" if side > 0 else "no"
            if attempt == WIDENINGS:
                raise TablesError(f"the {slicer} slicer's vernier caught {caught} data edge from {low * 1e12:+.1f} to "
                                  f"{high * 1e12:+.1f} ps of its clock edge after {WIDENINGS} widenings, so its flip "
                                  f"lies {'later' if side > 0 else 'earlier'}")

            # Move the sweep on past the side that it missed
            start = high + 2 * SLIDE if side > 0 else low - 2 * SLIDE - 2 * HALF_SWEEP
            placements[slicer] = dict(placements[slicer], low=start - miss)
            log(f"the {slicer} slicer caught {caught} edge from {low * 1e12:+.1f} to {high * 1e12:+.1f} ps of its "
                f"clock edge, so it is swept again from {start * 1e12:+.1f} ps")
        if not widening:
            break

    # Read each slicer's flip from all its runs
    for slicer, merged in found.items():
        try:
            merged["flip"] = tables.vernier_instant(merged["offsets"], merged["polarities"], merged["decisions"],
                                                    MIXED_SAMPLES)
        except tables.TableError as error:
            raise TablesError(f"the {slicer} slicer: {error}") from None
        merged["samples"] = len(merged["offsets"])
        merged["span"] = (float(merged["offsets"].min()), float(merged["offsets"].max()))
    return found, cpu


# Tables

def zq_figures(folder, vdd):
    """zq_resistor and zq_offset from the ZQ comparator's trip points on the ZQ bench's deck with a shorter ramp of
    about the same slope (0.2 mV a strobe), and the CPU s of the run.

    The comparator filters its sense input over about 5 ns, so a steeper ramp would leave the filtered level
    behind the ramp's end. A trip closer to the ramp's start than ZQ_SETTLE, or outside the ramp, fails.
    """
    (Path(folder) / zq_bench.TRIP_FILE).unlink(missing_ok=True)
    start, end = ZQ_RAMP
    _, seconds = timed_run(zq_bench.trip_deck(start, end) + ".end\n", folder, "zq_trip")
    trips = zq_bench.read_trips(folder, vdd)
    for swap, trip in trips.items():
        if trip - vdd / 2 - start < ZQ_SETTLE:
            raise TablesError(f"the ZQ comparator with swap {swap} trips {(trip - vdd / 2 - start) * 1e3:.2f} mV "
                              f"into its ramp, before its filter has settled ({ZQ_SETTLE * 1e3:.1f} mV)")
    return zq_bench.RESISTOR, (trips["off"] - trips["on"]) / 2, seconds


def make_tables(folder):
    """Run every table's deck at the run's corner and write them to one table file. Returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in HOLD:
        raise TablesError(f"unknown corner '{corner}'; run the tables through signoff")
    setup = read.Setup(folder)
    vdd = setup.vdd
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cpu = {}
    print(f"tables {corner}: legs and trim first, at most {spice.POOL} ngspice runs at once, channel {CHANNEL}",
          flush=True)

    # Bound the trim walk by the pad's levels
    levels = pads.levels(folder, vdd)
    print(f"tables {corner}: trim walk bounded by the pad's levels {levels[0]:.4f} to {levels[1]:.4f} V", flush=True)

    with ThreadPoolExecutor(max_workers=spice.POOL) as pool:
        deck, vectors = leg_deck(setup)
        legs = pool.submit(timed_run, deck, folder, "legs")
        trim = pool.submit(timed_run, trim_deck(netlist, vdd, levels), folder, "trim")

        # Pick the ODT code from the leg tables
        text, cpu["leg"] = legs.result()
        pull_up, pull_down = leg_tables(text, vectors, vdd)
        codes = {"pu": impedance.nearest_code(pull_up, ZQ_RESISTOR),
                 "pd": impedance.nearest_code(pull_down, ZQ_RESISTOR)}
        print(f"tables {corner}: pull-up leg {pull_up[codes['pu']]:.1f} ohm at code {codes['pu']}, "
              f"pull-down leg {pull_down[codes['pd']]:.1f} ohm at code {codes['pd']}", flush=True)

        # Start the delay run first, because the vernier waits for its delay at the vernier's code, then the
        # channel, whose pad levels the vernier also needs, and the rest
        segments, periods, pause = delay_schedule(corner)
        line = pool.submit(timed_run, delay_deck(setup, codes, segments, periods, pause), folder, "delay")
        channel = pool.submit(timed_run, channel_deck(setup, codes, VREF_FRACTION * vdd), folder, "channel")
        sigma = [pool.submit(timed_run, sigma_deck(netlist, seed, vdd), folder, f"sigma{seed}") for seed in SIGMA_SEEDS]
        (folder / "sweep.txt").unlink(missing_ok=True)
        vref = pool.submit(timed_run, vref_sweep(folder), folder, "vref")
        zq = pool.submit(zq_figures, folder, vdd)

        _, cpu["delay"] = line.result()
        time, waves = spice.read_wrdata(folder / "delay.dat", ["dqs_t", "dqs_c", "clk_even"])
        delays = segment_delays(time, waves["dqs_t"] - waves["dqs_c"], waves["clk_even"], vdd, segments, periods,
                                pause, corner)
        measured = dict(zip(DELAY_CODES, delays))
        for (coarse, fine), value in measured.items():
            print(f"tables {corner}: line delay {value * 1e12:.1f} ps at code {coarse}/{fine}", flush=True)

        # Take the channel's responses and the trims that null the slicers' offsets
        _, cpu["channel"] = channel.result()
        responses = channel_tables(folder)
        middle = 0.5 * (responses["pad_low"] + responses["pad_high"])
        print(f"tables {corner}: pad {responses['pad_low']:.4f} to {responses['pad_high']:.4f} V, pulse peak "
              f"{responses['victim'].max() * 1e3:.1f} mV, pad delay {responses['pad_delay'] * 1e12:.1f} ps, "
              f"settled in {responses['length']} UI", flush=True)
        _, cpu["trim"] = trim.result()
        thresholds = slicer_thresholds((folder / "trim.log").read_text(), vdd, levels)
        nulled = null_trims(thresholds)
        residuals = {slicer: residual for slicer, (_, residual) in nulled.items()}
        for slicer, (code, residual) in nulled.items():
            print(f"tables {corner}: the vernier runs the {slicer} slicer at trim {code:+d}, "
                  f"{residual * 1e3:+.2f} mV from Vref", flush=True)

        # Place each slicer's sweep from its own line's delay, today the one line of the delay run
        flights = strobe_flights(time, waves["dqs_t"] - waves["dqs_c"])
        line_delays = {slicer: measured[VERNIER_CODE] for slicer in offset_bench.SLICERS}
        placements = vernier_placements(responses, middle, residuals, line_delays, flights)
        for slicer, place in placements.items():
            print(f"tables {corner}: the {slicer} slicer's sweep is placed from a strobe flight of "
                  f"{place['flight'] * 1e12:.1f} ps, a line delay of {place['delay'] * 1e12:.1f} ps, a DQ flight of "
                  f"{place['dq'] * 1e12:.1f} ps to the middle of the toggling pad's swing and its threshold "
                  f"{place['shift'] * 1e12:+.2f} ps from there ({place['slope'] * 1e-12 * 1e3:+.2f} mV/ps)", flush=True)
        vernier_trims = {slicer: code for slicer, (code, _) in nulled.items()}

        def simulate(where, name):
            deck = vernier_deck(setup, codes, middle, sweep_launches(where), vernier_trims, vernier_stop(where), name)
            return timed_run(deck, folder, name)[1]

        def read_run(where, name):
            return vernier_result(folder, vdd, where, residuals, name)

        vernier = pool.submit(sweep_vernier, simulate, read_run, placements,
                              lambda line: print(f"tables {corner}: {line}", flush=True))

        _, cpu["vref"] = vref.result()
        vref_table, _, _ = vref_bench.static_levels(folder / "sweep.txt")
        cpu["sigma"] = sum(run.result()[1] for run in sigma)
        zq_resistor, zq_offset, cpu["zq"] = zq.result()
        flips, cpu["vernier"] = vernier.result()

    # Collect the trim tables and offsets
    offsets = seed_offsets([(folder / f"sigma{seed}.log").read_text() for seed in SIGMA_SEEDS], vdd)
    lane = [thresholds[slicer][0] for slicer in offset_bench.SLICERS]
    drawn = np.array(list(offsets.values()) + lane)
    sigma_v = float(np.sqrt(np.mean(drawn ** 2)))
    trims = {slicer: np.array([thresholds[slicer][code] - thresholds[slicer][0] for code in TRIMS])
             for slicer in offset_bench.SLICERS}
    for slicer in offset_bench.SLICERS:
        print(f"tables {corner}: {slicer} slicer offset {thresholds[slicer][0] * 1e3:+.2f} mV, trim "
              f"{trims[slicer][0] * 1e3:+.1f} to {trims[slicer][-1] * 1e3:+.1f} mV", flush=True)
    print(f"tables {corner}: offset sigma {sigma_v * 1e3:.2f} mV from {len(drawn)} slicers", flush=True)

    # Refer the delay table to the pad
    fine = tables.interpolate_codes({code: measured[(0, code)] for coarse, code in DELAY_CODES if coarse == 0})
    taps = [0.0] + [measured[(coarse, 127)] - measured[(0, 127)] for coarse in (1, 2, 3)]
    line_table = np.array([fine + tap for tap in taps])
    additivity = measured[(3, 0)] - line_table[3][0]
    instants = {slicer: result["clock"] + result["flip"] + result["flight"] - responses["pad_delay"]
                for slicer, result in flips.items()}
    anchor = line_table[VERNIER_CODE[0]][VERNIER_CODE[1]]
    samples = {slicer: line_table - anchor + instants[slicer] for slicer in offset_bench.SLICERS}
    for slicer, result in flips.items():
        print(f"tables {corner}: {slicer} clock {result['clock'] * 1e12:.1f} ps after the DQS pad, flips "
              f"{result['flip'] * 1e12:+.1f} ps from it at {result['level']:.4f} V over {result['samples']} samples, "
              f"{instants[slicer] * 1e12:.1f} ps after the bit start at the pad (sweep "
              f"{result['span'][0] * 1e12:+.1f} to {result['span'][1] * 1e12:+.1f} ps, the first "
              f"{result['miss'] * 1e12:+.1f} ps from its aim)", flush=True)
    print(f"tables {corner}: the line alone gives {anchor * 1e12:.1f} ps at code {VERNIER_CODE[0]}/{VERNIER_CODE[1]}, "
          f"the byte's even clock {flips['even']['clock'] * 1e12:.1f} ps; taps add within "
          f"{additivity * 1e12:+.2f} ps", flush=True)

    # Write the table file
    entries = {"corner": corner, "vdd": vdd, "ui": UI, "pad_low": responses["pad_low"],
               "pad_high": responses["pad_high"], "pulse_step": PULSE_STEP, "response_ui": responses["length"],
               "pulse_victim": responses["victim"],
               "pulse_aggressor1": responses["aggressor1"], "pulse_aggressor2": responses["aggressor2"],
               "vref": vref_table, "trim_even": trims["even"], "trim_odd": trims["odd"],
               "offset_even": thresholds["even"][0], "offset_odd": thresholds["odd"][0], "offset_sigma": sigma_v,
               "sample_even": samples["even"], "sample_odd": samples["odd"], "flip_even": flips["even"]["flip"],
               "flip_odd": flips["odd"]["flip"], "leg_pu": pull_up, "leg_pd": pull_down, "zq_resistor": zq_resistor,
               "zq_offset": zq_offset, "noise": NOISE_V, "jitter": JITTER_S}
    comments = table_comments(corner, codes, responses, instants, additivity, nulled)
    comments["zq_resistor"] = ["zq_resistor and zq_offset come from the ZQ comparator's trip points on the ZQ "
                               "bench's trip deck"]
    print(f"tables {corner}: zq comparator offset {zq_offset * 1e3:+.3f} mV with swap off", flush=True)
    path = tables.write_table(folder / f"tables_{corner}.txt", entries, comments)
    tables.read_table(path)

    # Print the CPU time of each table
    per_table = {"channel": cpu["channel"], "vref": cpu["vref"], "trim": cpu["trim"], "offset_sigma": cpu["sigma"],
                 "sample": cpu["delay"] + cpu["vernier"], "leg": cpu["leg"], "zq": cpu["zq"]}
    for name, seconds in per_table.items():
        print(f"tables {corner}: {name} table took {seconds:.1f} CPU s", flush=True)
    print(f"tables {corner}: the delay run took {cpu['delay']:.1f} and the vernier {cpu['vernier']:.1f} CPU s",
          flush=True)
    print(f"tables {corner}: {sum(per_table.values()) / 60:.2f} CPU min in all, written to {path}", flush=True)
    return path


def table_comments(corner, codes, responses, instants, additivity, nulled):
    return {
        None: [f"bocca-dq model tables at {corner}, from transistor runs of benches/model/tables.py"],
        "pad_low": [f"ODT pull-up code {codes['pu']}, DRAM at 34 ohm through the coupled channel, seeded preamp "
                    "on the pad"],
        "pulse_step": ["Responses start at the bit's start at the DRAM source. A bit starts at the DQ pad when the "
                       f"victim's step crosses half its swing, {responses['pad_delay'] * 1e12:.1f} ps later."],
        "response_ui": [f"Each response runs until every stepped copy moves at most {SETTLED_V * 1e3:g} mV over "
                        f"{SETTLE_WINDOW * 1e9:g} ns at {SETTLED_CHECKS} UIs in a row, the checks starting once the "
                        "first echo of the victim's step has reached the pad"],
        "offset_sigma": [f"RMS about zero of the trim-0 offsets of seeds {SIGMA_SEEDS[0]} to {SIGMA_SEEDS[-1]} "
                         f"and the lane's seed {SEED}, both slicers"],
        "sample_even": ["Time from the bit's start at the DQ pad to the sampling instant, for a DRAM that launches "
                        "DQ edge-aligned with DQS, one table for each slicer. The even slicer decides the bits "
                        "launched with the rising DQS edge, the odd slicer those launched with the falling edge "
                        f"({instants['even'] * 1e12:.1f} and {instants['odd'] * 1e12:.1f} ps at code "
                        f"{VERNIER_CODE[0]}/{VERNIER_CODE[1]}).",
                        "The delay line was measured with the byte's clock load at "
                        + ", ".join(f"{coarse}/{fine}" for coarse, fine in DELAY_CODES) + ". Fine codes on a tap are "
                        "linear between the measured tap-0 codes, and each tap adds its delay at fine 127 "
                        f"(tap 3 at fine 0 agrees within {additivity * 1e12:+.2f} ps).",
                        "The vernier on the byte's DQS path with the seeded receiver refers each table to the pad at "
                        f"code {VERNIER_CODE[0]}/{VERNIER_CODE[1]}, with the even slicer at trim "
                        f"{nulled['even'][0]:+d} and the odd at {nulled['odd'][0]:+d}, the trims that null their "
                        "offsets."],
        "flip_even": ["Offset from each slicer's clock edge (half swing) at which a data edge crossing the slicer's "
                      "own threshold at the pad is just caught, from the same vernier"],
        "noise": ["noise and jitter are assumed, not measured: the budget's limits for receiver input noise "
                  "(1.5 mV rms) and DQS path random jitter (1 ps rms)"],
    }


def main():
    try:
        make_tables(spice.run_folder())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"tables failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
