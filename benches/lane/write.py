"""Lane write direction"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.lane import common
from measure import bits, energy, eye, prbs, spice
from spice import junctions

ROOT = Path(__file__).resolve().parents[2]
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"

UI = 125e-12
WORD = 8 * UI
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 30e-12
CLOCK_START = 100e-12
DATA_EDGE = 25e-12
DRAM_EDGE = 40e-12

# Reset release, off the 4 GHz grid
RESET_CYCLE = 4
RESET_PHASE = 37e-12

# Word data changes this long after a ck_t rising edge, once per ck1 cycle. ck1 rises 80 to 180 ps
# after some ck_t rising edge, and which of the four depends on the reset, so a change here stays at
# least 70 ps from every possible ck1 rising edge. The run measures the margin it got.
LAUNCH_DELAY = 255e-12
LAUNCH_MARGIN = 40e-12

# Words sent, settled and compared
SETTLE_WORDS = 5
COMPARED_WORDS = 32
WORDS = SETTLE_WORDS + COMPARED_WORDS + 2
PHASES = 125
POWER_RAMP = 200e-12

# Hold the time step to 5 ps, which took the fewest Newton iterations at tt (2.5 and 10 ps took more, as did 7.5 ps
# once the step passes the sources' corners).
# WRITE_STEP sets another cap by hand.
MAX_STEP = float(os.environ.get("WRITE_STEP", "5e-12"))
TRUNCATION_TOLERANCE = 10

# Clock loads of the other 15 serialisers: their pins and the 120 fF spine, as the clocks testbench loads them
SERIALISERS = 16
CLOCK_PIN_LOAD = {"ck4_t": 3e-15, "ck4_c": 2e-15, "ck2": 1.5e-15, "ck1": 2e-15}
CLOCK_SPINE = 120e-15

# Aggressor start states, distinct from the victim's 0x7f and from the read side's
AGGRESSOR_STATES = (0x35, 0x4A)

WRITE_BLOCKS = ("tx_clkgen", "ser_8to1", "tx_predrv", "pu_leg", "pd_leg")
SUPPLIES = ("vdd_tx", "vddq_tx", "vdd_clk", "vddq_term", "vdd_bench")


class WriteError(RuntimeError):
    pass


def bus(name, top):
    return " ".join(f"{name}{k}" for k in range(top, -1, -1))


# Far-end receiver

def widest_gap(column):
    """The widest gap between sorted samples that leaves at least a tenth of them on each side.

    Returns the gap and its middle. A closed eye gives a small gap.
    """
    values = np.sort(np.asarray(column, dtype=float))
    if values.ndim != 1 or len(values) < 20 or not np.all(np.isfinite(values)):
        raise WriteError("a phase needs at least 20 finite samples")
    keep = len(values) // 10
    gaps = np.diff(values)[keep - 1:len(values) - keep]
    index = int(np.argmax(gaps)) + keep - 1
    return float(values[index + 1] - values[index]), float(0.5 * (values[index + 1] + values[index]))


def far_end_receiver(time, volts, start, count, sent):
    """Decide COUNT bits at the eye centre and the middle of the eye, and align them with SENT.

    The phase with the widest vertical gap labels the samples without knowing the data. The labelled eye
    then gives the centre of its open phases, and the threshold goes to the middle of the eye there. Bit k
    is sampled at start + offset + k UI, and the offset is returned with the comparison, the threshold and
    the eye, whose figures come from the sent bits at the lag found, so a wrong decision closes the eye.
    """
    phases, samples = eye.fold(time, volts, UI, start, count, PHASES)
    gaps = [widest_gap(samples[:, index]) for index in range(PHASES)]
    first = int(np.argmax([gap for gap, _ in gaps]))
    threshold = gaps[first][1]
    labels = (samples[:, first] > threshold).astype(np.int8)
    instant = start + phases[first] * UI

    # Centre the phase on the labelled eye, then put the threshold in the middle of the eye there
    # Each fold starts half a UI before the sampling instant, so that one row holds one whole bit. An eye
    # that reaches past the fold is cut there, so the centre moves halfway at most and is found again.
    for _ in range(12):
        window = instant - UI / 2
        centre = window + eye.eye(time, volts, UI, threshold, window, labels, PHASES).centre * UI
        moved = abs(centre - instant)
        instant = centre
        levels = np.interp(instant + np.arange(count) * UI, time, volts)
        threshold = float(0.5 * (levels[labels == 1].min() + levels[labels == 0].max()))
        if moved < 0.25e-12:
            break

    received = (levels > threshold).astype(np.int8)
    comparison = bits.compare(received, sent)
    truth = np.asarray(sent)[comparison.lag:comparison.lag + count]
    found = eye.eye(time, volts, UI, threshold, instant - UI / 2, truth, PHASES)
    return comparison, instant - start, threshold, found


def capture_edges(rising, changes):
    """The ck1 rising edge that captures each word, and the closest that any edge came to a data change.

    Word n sits on the flops' inputs from changes[n - 1] to changes[n], so exactly one rising edge must
    fall in that span. Word 0 has no edge before the reset is released and gets NaN.
    """
    rising = np.sort(np.asarray(rising, dtype=float))
    changes = np.asarray(changes, dtype=float)
    if len(rising) < 2 or len(changes) < 2:
        raise WriteError("too few ck1 edges or data changes to pair them")
    captures = np.full(len(changes), np.nan)
    for n in range(1, len(changes)):
        inside = rising[(rising > changes[n - 1]) & (rising <= changes[n])]
        running = rising[0] < changes[n - 1] and changes[n] < rising[-1]
        if len(inside) > 1 or (running and len(inside) == 0):
            raise WriteError(f"word {n} is captured by {len(inside)} ck1 edges")
        if len(inside):
            captures[n] = inside[0]
    margin = float(np.min(np.abs(rising[:, None] - changes[None, :])))
    return captures, margin


def word_latency(start, lag, phase, words, captures, falling):
    """Delay from the ck1 falling edge that loads each whole word to the far-end sample of its bit 0.

    Received bit k was sampled at start + phase + k UI and is sent bit k + lag. Word n holds sent bits
    8n to 8n + 7, and the serialiser loads it on the first ck1 falling edge after its capture edge.
    """
    falling = np.sort(np.asarray(falling, dtype=float))
    first = -(-lag // 8)
    numbers = np.arange(first, first + words)
    if numbers[-1] >= len(captures) or np.any(np.isnan(np.asarray(captures)[numbers])):
        raise WriteError("a compared word has no capture edge")
    index = np.searchsorted(falling, np.asarray(captures)[numbers])
    if index[-1] >= len(falling):
        raise WriteError("ck1 has no falling edge after every capture")
    return start + phase + (8 * numbers - lag) * UI - falling[index]


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# Deck pieces

def pwl(name, node, changes, edge, high="{vdd}", low="0"):
    """A PWL source from (time, bit) pairs, whose first pair sets the level at t = 0."""
    points = [(0.0, changes[0][1])]
    for (_, before), (at, after) in zip(changes, changes[1:]):
        if after != before:
            points += [(at - edge / 2, before), (at + edge / 2, after)]
    text = [f"{name} {node} 0 PWL("]
    text += [f"+ {at:.6g} {high if level else low}" for at, level in points]
    text.append("+ )")
    return "\n".join(text)


def word_flop():
    """The kit's DFFHQNx1 (R) as the bench's word flop, renamed so that it never clashes with a leaf's copy.

    Its devices get their junction geometry and its inner nets the wire load, as the kit cells in the leaves do.
    Without them the flop's stacked nodes held almost no charge, and the run stopped on a time step too small
    (singular matrix in the flop) at a 5 ps step cap.
    """
    if not KIT_CDL.is_file():
        raise WriteError(f"no kit netlist at {KIT_CDL}")
    match = re.search(r"(?ims)^\.SUBCKT DFFHQNx1_ASAP7_75t_R (.*?)$(.*?)^\.ENDS", KIT_CDL.read_text())
    if not match:
        raise WriteError("the kit netlist has no DFFHQNx1_ASAP7_75t_R")
    ports = match.group(1).strip().lower().split()
    lines = [f".subckt word_flop {' '.join(ports)}"]
    inner = []
    for line in match.group(2).strip().splitlines():
        fields = line.split()
        kept = [field.lower() for field in fields[1:] if not field.lower().startswith("w=")]
        try:
            lines.append(junctions.annotate(" ".join(["N" + fields[0]] + kept)))
        except ValueError as problem:
            raise WriteError(f"the kit's word flop: {problem}") from None
        inner += [net for net in kept[:4] if net not in ports and net not in inner]
    if not inner:
        raise WriteError("the kit's word flop has no inner nets")
    lines += [f"Cw_{net} {net} vss {{cwire}}" for net in inner]
    lines.append(".ends word_flop")
    return "\n".join(lines) + "\n"


class Setup:
    """Everything a write deck includes, gathered once per run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if not netlist_path or not Path(netlist_path).is_file():
            raise WriteError("SIGNOFF_NETLIST is not set to a file; run this bench through signoff")
        common.check_leaves(Path(netlist_path).read_text(), WRITE_BLOCKS, WriteError)
        self.includes = common.bench_files(WriteError) + [ROOT / "netlist/dq_tx.spice", ROOT / "netlist/dq_driver.spice"]

    def header(self, title):
        lines = [f"* {title}", spice.header().rstrip()]

        # Use KLU, because the micro-ohm resistors of the kit's extracted cells make the default solver fail
        lines.append(".options klu")

        # Integrate with Gear. At ff on the calibrated codes 53/53 the trapezoidal rule stopped on a time step too
        # small in the VDDQ source's branch 3.26 ns in; Gear ran through with as many time points.
        lines.append(".options method=gear")

        # Let the step pass the sources' corners, and raise trtol from 7 to 10. With minbreak at the step cap ngspice
        # drops a breakpoint that lies within one step, so the clock and data edges no longer cut the next step to a
        # tenth.
        lines.append(f".options minbreak={MAX_STEP:.3g} trtol={TRUNCATION_TOLERANCE:g}")
        lines += [f'.include "{path}"' for path in self.includes]
        return lines


def statics(levels):
    """Static control nets, each driven through 1 kohm."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Vs_{net} s_{net} 0 {'{vdd}' if level else 0}")
        lines.append(f"Rs_{net} s_{net} {net} 1k")
    return lines


def code_levels(prefix, value, width):
    return {f"{prefix}{k}": value >> k & 1 for k in range(width)}


def clock_edge(cycle):
    """The 50 % crossing of the bench's ck_t rising edge in the given cycle."""
    return CLOCK_START + CLOCK_EDGE / 2 + cycle * CLOCK_PERIOD


def data_changes(count):
    return clock_edge(RESET_CYCLE) + LAUNCH_DELAY + np.arange(count) * WORD


def write_deck(setup, words, codes, stop, record):
    """Bench clock and reset, tx_clkgen, word flops, dq_tx with its pad, the channel and the DRAM's termination."""
    lines = setup.header("bocca-dq lane write")
    lines.append(word_flop())
    # Power up from zero rather than solve an operating point
    # The serialiser latches and the pre-driver interlock leave ngspice without a DC solution, so the
    # transient starts with every node at 0 V and the supplies ramp while the PHY reset is asserted.
    for supply in SUPPLIES:
        lines.append(f"V{supply} {supply} 0 PWL(0 0 {POWER_RAMP:.6g} {{vdd}})")

    # Differential 4 GHz clock and the PHY reset
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    release = clock_edge(RESET_CYCLE) + RESET_PHASE
    lines += [
        f"Vck_t s_ck_t 0 PULSE(0 {{vdd}} {CLOCK_START:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {width:.6g} "
        f"{CLOCK_PERIOD:.6g})",
        f"Vck_c s_ck_c 0 PULSE({{vdd}} 0 {CLOCK_START:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {width:.6g} "
        f"{CLOCK_PERIOD:.6g})",
        "Rck_t s_ck_t ck_t 50",
        "Rck_c s_ck_c ck_c 50",
        f"Vrst s_rst 0 PWL(0 {{vdd}} {release - 10e-12:.6g} {{vdd}} {release + 10e-12:.6g} 0)",
        "Rrst s_rst rst 200",
        "Xclkgen ck_t ck_c rst ck4_t ck4_c ck2 ck1 vdd_clk 0 tx_clkgen",
    ]
    for pin, load in CLOCK_PIN_LOAD.items():
        lines.append(f"Cothers_{pin} {pin} 0 {{{CLOCK_SPINE:.4g}*cscale*wscale + {(SERIALISERS - 1) * load:.4g}*cscale}}")

    # Word flops launch on ck1 and drive QN, so their data goes in inverted
    at = data_changes(len(words))
    for k in range(8):
        changes = [(0.0, 1 - (words[0] >> k & 1))]
        changes += [(at[n - 1], 1 - (words[n] >> k & 1)) for n in range(1, len(words))]
        lines.append(pwl(f"Vword{k}", f"s_word{k}", changes, DATA_EDGE))
        lines.append(f"Rword{k} s_word{k} word{k} 200")
        lines.append(f"Xflop{k} ck1 word{k} d{k} vdd_bench 0 word_flop")

    # Write mode and leg codes
    levels = {"drv_en": 1, "odt_en": 0}
    levels.update(code_levels("pu_code", codes["pu"], 7))
    levels.update(code_levels("pd_code", codes["pd"], 7))
    lines += statics(levels)

    # Transmit slice and pad
    # The receiver is left off the pad to save CPU, because its 0.7 fF preamp input is lost in the 200 fF pad.
    lines.append(f"Xtx {bus('d', 7)} ck4_t ck4_c ck2 ck1 drv_en odt_en {bus('pu_code', 6)} {bus('pd_code', 6)} "
                 "pad vdd_tx vddq_tx 0 dq_tx")
    lines.append("Cpad pad 0 {200f*cscale}")

    # Channel and the DRAM side: 40 ohm to VDDQ and a 150 fF pad
    lines += [
        "Xchannel agg1_near pad agg2_near agg1_far far agg2_far chan_dq3",
        "Rfar far vddq_term 40",
        "Cfar far 0 150f",
    ]

    # Aggressors from the near end, on the bench clock's bit grid, with dram_dq's 0 to 1 V data node
    grid = clock_edge(RESET_CYCLE)
    for index, state in enumerate(AGGRESSOR_STATES, start=1):
        pattern = prbs.prbs7(len(words) * 8, state)
        changes = [(0.0, int(pattern[0]))] + [(grid + j * UI, int(bit)) for j, bit in enumerate(pattern[1:], 1)]
        lines.append(pwl(f"Vagg{index}", f"agg{index}_data", changes, DRAM_EDGE, high="1"))
        lines += [f"Xagg{index} agg{index}_data agg{index}_near vdd_bench dram_dq",
                  f"Ragg{index} agg{index}_far vdd_bench 40", f"Cagg{index} agg{index}_far 0 150f"]

    lines += [f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              "wrdata write.dat " + " ".join(record), ".endc"]
    return "\n".join(lines) + "\n.end\n"


# Codes

def load_codes(path):
    """The pull-up and pull-down codes that the logic's ZQ calibration found on the model."""
    return common.load_codes(path, ("pu", "pd"), WriteError)


# Bench

def run(folder):
    """Write PRBS7 words through the lane at the calibrated leg codes and return the figures."""
    setup = Setup(folder)
    vdd = setup.vdd
    codes = load_codes(os.environ.get("LANE_CODES"))
    print(f"write: calibrated codes: pu {codes['pu']}, pd {codes['pd']}", flush=True)

    # PRBS7 words, d[0] first
    line = prbs.prbs7(WORDS * 8)
    words = prbs.pack(line)
    changes = data_changes(WORDS)
    release = clock_edge(RESET_CYCLE) + RESET_PHASE
    start = changes[0] + SETTLE_WORDS * WORD
    count = COMPARED_WORDS * 8
    stop = start + (count + 2) * UI
    record = ["v(far)", "v(ck1)"] + [f"i(v{supply})" for supply in SUPPLIES[:4]]
    print(f"write: reset released {RESET_PHASE * 1e12:.0f} ps after a ck_t rising edge; {WORDS} words, "
          f"{stop * 1e9:.1f} ns of transient", flush=True)
    spice.run(write_deck(setup, words, codes, stop, record), setup.folder, "write")
    time, waves = spice.read_wrdata(setup.folder / "write.dat", ["far", "ck1"] + list(SUPPLIES[:4]))

    # Pair each word with the ck1 edge that launched it
    rising = crossings(time, waves["ck1"], vdd / 2)
    captures, margin = capture_edges(rising[rising > release], changes)
    print(f"write: first ck1 rising edge {np.nanmin(captures) * 1e9:.4f} ns, word data changes at least "
          f"{margin * 1e12:.0f} ps from a ck1 rising edge", flush=True)
    if margin < LAUNCH_MARGIN:
        raise WriteError(f"word data changes {margin * 1e12:.0f} ps from a ck1 rising edge, "
                         f"under {LAUNCH_MARGIN * 1e12:.0f} ps")

    # Sample the far end and compare
    # The lag is searched over the settling words only, so that the 127-bit PRBS7 period cannot alias the word boundary.
    sent = line[:count + 8 * SETTLE_WORDS]
    comparison, phase, threshold, found = far_end_receiver(time, waves["far"], start, count, sent)
    print(f"write: far end sampled {phase % UI * 1e12:.0f} ps into the UI at {threshold * 1e3:.1f} mV, "
          "the eye centre and the middle of the eye", flush=True)

    # Words leave whole when each starts a fixed delay after the ck1 falling edge that loads it
    falling = crossings(time, waves["ck1"], vdd / 2, rising=False)
    latency = word_latency(start, comparison.lag, phase, COMPARED_WORDS - 1, captures, falling)
    whole = comparison.errors == 0 and np.ptp(latency) < UI / 4
    print(f"write: {comparison.bits} bits compared, {comparison.errors} errors; each word starts "
          f"{np.mean(latency) * 1e12:.0f} ps after the ck1 falling edge that loads it, bit d[0] first; "
          f"words whole: {'yes' if whole else 'no'}", flush=True)

    # Energy per bit over the compared span
    span = (start, start + count * UI)
    pieces = {}
    for supply, name in zip(SUPPLIES[:4], ("tx", "legs", "clkgen", "term")):
        joules = energy.supply_energy(time, np.full(len(time), vdd), -waves[supply], *span)
        if supply == "vdd_clk":
            joules /= SERIALISERS
        pieces[f"write_energy_{name}_pj"] = energy.per_bit_pj(joules, count)

    return {
        "write_errors": comparison.errors,
        "write_bits": comparison.bits,
        "write_energy_pj": sum(pieces.values()),
        **pieces,
        "write_pu_code": codes["pu"],
        "write_pd_code": codes["pd"],
        "write_reset_phase_ps": RESET_PHASE * 1e12,
        "write_words_whole": int(whole),
        "write_latency_ps": float(np.mean(latency)) * 1e12,
        "write_eye_height_mv": found.height * 1e3,
        "write_eye_width_ui": found.width,
        "write_threshold_mv": threshold * 1e3,
    }


def main():
    try:
        figures = run(spice.run_folder())
    except (spice.SimulationError, bits.CompareError, eye.EyeError, energy.EnergyError,
            WriteError) as error:
        print(f"write: failed: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
