"""Lane read direction"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.lane import common
from benches.lane.common import POWER_UP, powered, statics
from measure import bits, energy, eye, mismatch, prbs, sampling, spice

ROOT = Path(__file__).resolve().parents[2]

UI = 125e-12
DQS_PERIOD = 2 * UI
DATA_EDGE = 42e-12
DATA_START = 2.5e-9
RESET_RELEASE = 1.6e-9

# Hold the time step to 5 ps. At 8 ps the fine-step deck stopped on a time step too small, and at
# 12 ps the lane deck. READ_STEP sets another cap by hand.
STEP = float(os.environ.get("READ_STEP", "5e-12"))

# Mismatch seed of the preamp and both slicers; LANE_SEED runs another by hand
SEED = int(os.environ.get("LANE_SEED", "100"))

# Aggressor start states, distinct from the victim's 0x7f and from the write side's
VICTIM_STATE = 0x7F
AGGRESSOR_STATES = (0x1B, 0x66)

# Figures handed to the lane bench, in the run folder
FIGURES_FILE = "read_figures.json"

# Line bits sent on the lane run
LANE_BITS = 296
SETTLE_WORDS = 3
STOP_TAIL = 1.5e-9

# Words are compared from this long after the first bit reaches the pad, which covers up to four words
# of receiver latency and keeps the compare lag positive
WORD_SETTLE = 4e-9

# A slicer's output latch is read this long after its clock edge, as the tables' vernier reads it
DECIDED_AFTER = 150e-12

# Slicer nodes saved beside the pad: clocks, the preamp outputs that both slicers take, and the decisions
SLICER_NODES = {"clk_even": "clk_even", "clk_odd": "clk_odd", "outp": "xrx.outp", "outm": "xrx.outm",
                "d_even": "xrx.d_even", "d_odd": "xrx.d_odd"}
SLICER_NAMES = ("even", "odd")

READ_BLOCKS = ("rx_preamp", "sa_slicer", "vref_dac", "vref_buf", "dqs_rx", "dqs_decode", "dqs_delay", "rx_clkdiv",
               "deser_1to8")
WRITE_BLOCKS = ("tx_clkgen", "ser_8to1", "tx_predrv", "pu_leg", "pd_leg")
NETLISTS = ("dq_driver", "dq_rx", "dqs_path", "dq_clock_load", "vref")

SUPPLIES = {
    "vdd_rx": "rx", "vdd_tx": "term", "vddq_dq": "term",
    "vdd_dqs": "dqs", "vddq_dqs": "dqs", "vdd_vref": "vref", "vddq_vref": "vref",
}


class ReadError(RuntimeError):
    pass


# Deck pieces

def bus(name, top):
    return " ".join(f"{name}{k}" for k in range(top, -1, -1))


def pwl(name, node, levels, start, ui, edge, high="{vdd}", low="0"):
    """A PWL source that holds levels[0] until START and then sends one level per UI with linear edges."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = start + k * ui
            points += [(at - edge / 2, levels[k - 1]), (at + edge / 2, levels[k])]
    text = [f"{name} {node} 0 PWL("]
    for time, level in points:
        text.append(f"+ {time:.6g} {high if level else low}")
    text.append("+ )")
    return "\n".join(text)


def code_levels(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def trim_levels(prefix, trim):
    levels = {f"{prefix}_sign": int(trim < 0)}
    levels.update(code_levels(f"{prefix}_mag", abs(trim), 4))
    return levels


def retarget(text, instance, model):
    """Point one instance of a netlist (continuation lines joined) at another subcircuit."""
    pattern = re.compile(r"(?im)^(" + re.escape(instance) + r"\s(?:[^\n]*\n\+)*[^\n]*\s)(\S+)[ \t]*$")
    match = pattern.search(text)
    if not match:
        raise ReadError(f"no instance {instance} in the netlist")
    return text[:match.start(2)] + model + text[match.end(2):]


# Leaves and mismatch copies


def mismatch_copies(netlist_text):
    """Seeded copies of the preamp and both slicers, and dq_rx pointed at them."""
    receiver = (ROOT / "netlist/dq_rx.spice").read_text()
    copies = []
    for instance, cell, copy in (("xpreamp", "rx_preamp", "main"), ("xeven", "sa_slicer", "even"),
                                 ("xodd", "sa_slicer", "odd")):
        text, _ = mismatch.draw(netlist_text, cell, copy, SEED)
        copies.append(text)
        receiver = retarget(receiver, instance, f"{cell}_{copy}")
    return "\n".join(copies), receiver


def seeded(setup):
    """Names of the seeded preamp and the even and odd slicers that the run's receiver uses."""
    receiver = (setup.folder / "dq_rx_seeded.spice").read_text()
    return tuple(re.search(rf"(?ims)^{instance}\s.*?\s({cell}\S*)\s*$", receiver).group(1)
                 for instance, cell in (("xpreamp", "rx_preamp"), ("xeven", "sa_slicer"), ("xodd", "sa_slicer")))


class Setup:
    """Everything a read deck includes, gathered once per run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if "SIGNOFF_VDD" not in os.environ:
            raise ReadError("SIGNOFF_VDD is not set; run this bench through signoff")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if not netlist_path or not Path(netlist_path).is_file():
            raise ReadError("SIGNOFF_NETLIST is not set to a file; run this bench through signoff")
        netlist_text = Path(netlist_path).read_text()
        common.check_leaves(netlist_text, READ_BLOCKS + WRITE_BLOCKS, ReadError)
        copies, receiver = mismatch_copies(netlist_text)
        (self.folder / "dq_rx_seeded.spice").write_text(receiver)
        (self.folder / "mismatch.spice").write_text(copies)
        levels = [ROOT / f"netlist/{name}.spice" for name in NETLISTS if name != "dq_rx"]
        self.includes = common.bench_files(ReadError) + [self.folder / "mismatch.spice", self.folder / "dq_rx_seeded.spice"] + levels

    def header(self, title):
        lines = [f"* {title}", spice.header().rstrip(), ".options klu"]
        lines += [f'.include "{path}"' for path in self.includes]
        return lines


# Lane deck

def strobe(stop):
    """DQS from the DRAM through its channel, toggling from t = 0.

    The first rising edge is at one DQS period, and DATA_START is a whole number of periods, so the
    strobe is edge-aligned with the data.
    """
    toggles = [1 - k % 2 for k in range(2 * int(np.ceil(stop / DQS_PERIOD)))]
    return [pwl("Vdqs", "dqs_strobe", [0] + toggles, DQS_PERIOD - UI, UI, DATA_EDGE, high="1"),
            "Xdram_dqs dqs_strobe dqs_dram_t dqs_dram_c vdd_dram dram_dqs",
            "Xchannel_dqs dqs_dram_t dqs_dram_c dqs_t dqs_c chan_dqs"]


def dram_data(lines, count):
    """The DRAM's PRBS7 data and two aggressors through the coupled channel to the pad. Returns the pattern."""
    # Data nodes take 0 and 1 V
    pattern = prbs.prbs7(count, VICTIM_STATE)
    lines.append(pwl("Vdq", "dq_data", [1] + list(pattern), DATA_START - UI, UI, DATA_EDGE, high="1"))
    lines.append("Xdram dq_data dq_dram vdd_dram dram_dq")
    for index, state in enumerate(AGGRESSOR_STATES, start=1):
        lines.append(pwl(f"Vagg{index}", f"agg{index}_data", [1] + list(prbs.prbs7(count, state)),
                         DATA_START - UI, UI, DATA_EDGE, high="1"))
        lines += [f"Xagg{index} agg{index}_data agg{index}_dram vdd_dram dram_dq",
                  f"Ragg{index} agg{index}_phy vdd_dram 40", f"Cagg{index} agg{index}_phy 0 200f"]
    lines.append("Xchannel agg1_dram dq_dram agg2_dram agg1_phy pad agg2_phy chan_dq3")
    return pattern


def lane_deck(setup, codes, count, record, tail=STOP_TAIL):
    """DRAM, channel, the DQ lane, the DQS path and the byte Vref, as a read."""
    lines = setup.header("bocca-dq lane read")
    stop = DATA_START + (count + 2) * UI + tail

    # Supplies split for the energy
    for supply in list(SUPPLIES) + ["vdd_load", "vdd_dram"]:
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")

    # Codes and static controls
    levels = {"drv_en": 0, "odt_en": 1, "odt_on": 1, "dout": 0}
    levels.update(code_levels("pu_code", codes["pu"], 7))
    levels.update(code_levels("pd_code", codes["pd"], 7))
    levels.update(code_levels("vref_code", codes["vref"], 6))
    levels.update(code_levels("coarse", codes["coarse"], 2))
    levels.update(code_levels("fine", codes["fine"], 7))
    levels.update(trim_levels("trim_even", codes["trim_even"]))
    levels.update(trim_levels("trim_odd", codes["trim_odd"]))
    lines += statics(levels)

    # Give each register output its 1 fF of wire. At ff on ODT code 53 a bare code net, with only the gates of
    # off devices on it, stopped the run on a time step too small 35 ns in.
    lines += [f"Cs_{net} {net} 0 1f" for net in levels]
    lines += [f"Vload_in s_load_in 0 {powered('{0.74*vdd}')}", "Rload_in s_load_in load_in 1k"]

    # Divider reset, released between clk_even edges
    lines += [f"Vrst s_rst 0 PWL(0 0 {POWER_UP:.6g} {{vdd}} {RESET_RELEASE - 10e-12:.6g} {{vdd}} "
              f"{RESET_RELEASE + 10e-12:.6g} 0)",
              "Rrst s_rst rst 200"]

    pattern = dram_data(lines, count)

    lines += strobe(stop)

    # Byte DQS path and Vref
    lines.append(f"Xdqs dqs_t dqs_c odt_on {bus('pu_code', 6)} {bus('coarse', 1)} {bus('fine', 6)} rst "
                 "clk_even clk_odd rclk vdd_dqs vddq_dqs 0 dqs_path")
    lines.append(f"Xvref {bus('vref_code', 5)} vref load_in vdd_vref vddq_vref vdd_load 0 vref")

    # The DQ's read path: pad, pre-driver holding the ODT legs, receiver
    lines.append("Cpad pad 0 {200f*cscale}")
    lines.append(f"Xdriver dout drv_en odt_en {bus('pu_code', 6)} {bus('pd_code', 6)} pad vdd_tx vddq_dq 0 dq_driver")
    lines.append(f"Xrx pad vref clk_even clk_odd rclk trim_even_sign {bus('trim_even_mag', 3)} "
                 f"trim_odd_sign {bus('trim_odd_mag', 3)} {bus('q', 7)} vdd_rx 0 dq_rx")

    # Start the Vref net at its level, because the buffer's decoupling takes several ns to charge
    lines.append(f".ic v(vref)={codes['vref_level']:.4f}")
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              "wrdata read.dat " + " ".join(record), ".endc"]
    return "\n".join(lines) + "\n.end\n", pattern, stop


# Waveform helpers

def crossings(time, wave, level, rising=True):
    """Times at which WAVE crosses LEVEL in one direction, interpolated."""
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def words_on_rclk(time, waves, vdd):
    """The words that q[7:0] holds half an rclk period after each rising rclk edge."""
    edges = crossings(time, waves["rclk"], vdd / 2)
    if len(edges) < SETTLE_WORDS + 33:
        raise ReadError(f"rclk gave only {len(edges)} rising edges")
    period = np.median(np.diff(edges))
    instants = edges[:-1] + period / 2
    columns = [bits.decide(np.interp(instants, time, waves[f"q{k}"]), vdd) for k in range(8)]
    return np.stack(columns, axis=1).reshape(-1), edges


# Bench

def load_codes(path):
    """The codes that the logic trained on the model, for the lane's DQ (DQ0 of byte 0)."""
    return common.load_codes(path, ("pu", "pd", "vref", "coarse", "fine", "trim_even", "trim_odd", "vref_level",
                                    "shift_even", "shift_odd"), ReadError)


def slicer_eyes(time, pad, thresholds, start, reference):
    """Eye of the pad at each slicer's own threshold ({name: volts}), and the worse height and worse width."""
    eyes = {name: eye.eye(time, pad, UI, level, start, reference) for name, level in thresholds.items()}
    return eyes, min(found.height for found in eyes.values()), min(found.width for found in eyes.values())


def sampling_instants(time, waves, vdd, pattern, start):
    """Each slicer's instant from the start at the pad of the bit launched with its DQS edge to its clock edge,
    within one DQS period, and the pad's delay from the DRAM source. START places bit 8 at the pad."""
    delay = sampling.pad_delay(time, waves["pad"], pattern, DATA_START, UI, start - 8 * UI)
    starts = DATA_START + delay + UI * np.arange(len(pattern))
    found = {}
    for parity, name in enumerate(SLICER_NAMES):
        found[name] = sampling.slicer_instant(time, waves[f"clk_{name}"], waves[f"d_{name}"], vdd, pattern, starts, UI,
                                              DQS_PERIOD, parity, DECIDED_AFTER)
    return found, delay


def run(folder):
    """Run the read lane on the trained codes and return its figures."""
    setup = Setup(folder)
    vdd = setup.vdd
    print(f"read: mismatch seed {SEED} on the preamp and both slicers", flush=True)
    print("read: clock loads of the other seven DQs are their stand-ins (dq_clock_load)", flush=True)
    codes = load_codes(os.environ.get("LANE_CODES"))
    print(f"read: trained codes: vref {codes['vref']} ({codes['vref_level']:.4f} V), dqs {codes['coarse']}/"
          f"{codes['fine']}, trim even {codes['trim_even']:+d}, trim odd {codes['trim_odd']:+d}, odt pu {codes['pu']}",
          flush=True)

    # Lane run
    supplies = list(SUPPLIES)
    names = ["pad", "vref", "rclk"] + [f"q{k}" for k in range(8)] + list(SLICER_NODES) + supplies
    record = ([f"v({name})" for name in names[:11]] + [f"v({node})" for node in SLICER_NODES.values()]
              + [f"i(v{supply})" for supply in supplies])
    print(f"read: lane run, {LANE_BITS} bits", flush=True)
    deck, pattern, _ = lane_deck(setup, codes, LANE_BITS, record)
    spice.run(deck, setup.folder, "read_lane")
    time, waves = spice.read_wrdata(setup.folder / "read.dat", names)

    # Pad timing
    threshold = float(np.mean(waves["vref"][time > DATA_START]))
    reference = pattern[8:LANE_BITS - 8]
    start = eye.align(time, waves["pad"], UI, threshold, reference, DATA_START + 8 * UI, DATA_START + 28 * UI)
    first_bit = start - 8 * UI

    # Bit compare
    line, edges = words_on_rclk(time, waves, vdd)
    keep = (edges[:-1] > first_bit + WORD_SETTLE) & (edges[:-1] < first_bit + LANE_BITS * UI)
    received = line.reshape(-1, 8)[keep].reshape(-1)
    comparison = bits.compare(received, pattern)
    print(f"read: {comparison.bits} bits compared at lag {comparison.lag}, {comparison.errors} errors", flush=True)

    # Eyes at the pad at each slicer's own threshold, the Vref buffer output plus its offset and trim shift
    thresholds = {name: threshold + codes[f"shift_{name}"] for name in SLICER_NAMES}
    eyes, height, width = slicer_eyes(time, waves["pad"], thresholds, start, reference)
    for name, found in eyes.items():
        print(f"read: pad eye {found.height * 1e3:.1f} mV by {found.width:.3f} UI at the {name} slicer's threshold "
              f"{thresholds[name]:.4f} V (Vref {threshold:.4f} V)", flush=True)
    np.savez(setup.folder / "read_eye.npz", time=time, pad=waves["pad"], threshold=threshold,
             threshold_even=thresholds["even"], threshold_odd=thresholds["odd"], start=start, ui=UI, bits=reference)

    # Sampling instants of the slicers
    instants, delay = sampling_instants(time, waves, vdd, pattern, start)
    for name, found in instants.items():
        print(f"read: {name} clock {found.instant * 1e12:.1f} ps after the start at the pad of the bit of its DQS "
              f"edge, within one DQS period, over {found.edges} edges (spread {found.spread * 1e12:.2f} ps, "
              f"{found.matched * 100:.1f} % of decisions on their bit); pad delay {delay * 1e12:.1f} ps", flush=True)

    # Energy over two whole PRBS7 periods
    window = (start, start + 2 * prbs.PERIOD * UI)
    pieces = {"term": 0.0, "rx": 0.0, "dqs": 0.0, "vref": 0.0}
    for supply, piece in SUPPLIES.items():
        current = -waves[supply]
        pieces[piece] += energy.supply_energy(time, np.full_like(time, vdd), current, *window)
    per_bit = {key: energy.per_bit_pj(value, 2 * prbs.PERIOD) for key, value in pieces.items()}
    term = per_bit["term"]
    rx = per_bit["rx"] + per_bit["vref"] / 8
    dqs = per_bit["dqs"] / 8

    return {
        "read_errors": comparison.errors,
        "read_bits": comparison.bits,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_height_even_mv": eyes["even"].height * 1e3,
        "eye_width_even_ui": eyes["even"].width,
        "eye_height_odd_mv": eyes["odd"].height * 1e3,
        "eye_width_odd_ui": eyes["odd"].width,
        "sample_lane_even_ps": instants["even"].instant * 1e12,
        "sample_lane_odd_ps": instants["odd"].instant * 1e12,
        "sample_spread_even_ps": instants["even"].spread * 1e12,
        "sample_spread_odd_ps": instants["odd"].spread * 1e12,
        "read_pad_delay_ps": delay * 1e12,
        "read_energy_pj": term + rx + dqs,
        "read_energy_term_pj": term,
        "read_energy_rx_pj": rx,
        "read_energy_dqs_pj": dqs,
        "read_threshold_v": threshold,
        "read_threshold_even_v": thresholds["even"],
        "read_threshold_odd_v": thresholds["odd"],
        "read_vref_code": codes["vref"],
        "read_dqs_coarse": codes["coarse"],
        "read_dqs_fine": codes["fine"],
        "read_trim_even": codes["trim_even"],
        "read_trim_odd": codes["trim_odd"],
    }


def main():
    import json

    folder = spice.run_folder()
    try:
        figures = run(folder)
    except (spice.SimulationError, ReadError, ValueError) as error:
        print(f"read: failed: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Hand the eye to the lane bench for the comparison with the model
    (Path(folder) / FIGURES_FILE).write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
