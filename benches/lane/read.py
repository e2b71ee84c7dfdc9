"""Lane read direction"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.lane import common
from benches.lane.common import POWER_UP, powered, statics
from measure import bits, energy, eye, mismatch, prbs, spice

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
SEED = int(os.environ.get("LANE_SEED", "1"))

# Aggressor start states, distinct from the victim's 0x7f and from the write side's
VICTIM_STATE = 0x7F
AGGRESSOR_STATES = (0x1B, 0x66)

# Line bits sent on the search run and on the lane run
SEARCH_BITS = 40
LANE_BITS = 296
SETTLE_WORDS = 3
STOP_TAIL = 1.5e-9

# Words are compared from this long after the first bit reaches the pad, which covers up to four words
# of receiver latency and keeps the compare lag positive
WORD_SETTLE = 4e-9

# Probe delay lines of the step search, each with the byte's clock load: the distribution wire and
# eight DQs' clock pins
PROBE_CODES = (32, 96)
BYTE_DQS = 8

# At ss the line at code 96 passes no clock until about 3 ns after the start, so the probes run for
# 5.5 ns and edges count from 4 ns
PROBE_TIME = 5.5e-9
PROBE_SETTLED = 4e-9

# Offset ramp of the trim search
TRIM_POINTS = (-4, 0, 4)
RAMP_SPAN = 0.09
RAMP_CYCLES = 160
TRIM_START = 1e-9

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


# Search

def table_search(setup, corner_vdd):
    """Vref DAC table at the buffer output, and the pull-up leg code nearest 240 ohm.

    The DAC table is the vref_dac bench's own sweep, one operating point a code. The legs take one
    operating point of 128 instances.
    """
    from benches.vref_dac import run as vref_bench
    from measure import impedance

    # DAC sweep, every code
    sweep = setup.folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    spice.run(vref_bench.sweep_deck(setup.folder.resolve()), setup.folder, "read_vref_table")
    vref_table, _, _ = vref_bench.static_levels(sweep)
    vref_table = np.asarray(vref_table)

    # Legs at half VDDQ
    lines = setup.header("bocca-dq lane read: pull-up leg table")
    lines += ["Vvddq vddq 0 {vdd}", "Vlow low 0 0", "Vhigh high 0 {vdd}"]
    for code in range(128):
        pins = " ".join("high" if code >> k & 1 else "low" for k in range(6, -1, -1))
        lines += [f"Xleg{code} high {pins} leg{code} vddq 0 pu_leg", f"Vleg{code} leg{code} 0 {{0.5*vdd}}"]
    vectors = [f"i(vleg{code})" for code in range(128)]
    lines += [".control", "op"] + ["print " + " ".join(vectors[k:k + 16]) for k in range(0, 128, 16)] + [".endc"]
    text = spice.run("\n".join(lines) + "\n.end\n", setup.folder, "read_leg_table")
    found = {match.group(1).lower(): float(match.group(2))
             for match in re.finditer(r"(?im)^\s*(i\(vleg\d+\))\s*=\s*([-+0-9.eE]+)", text)}
    if len(found) != 128 or any(vector not in found for vector in vectors):
        raise ReadError(f"the leg table printed {len(found)} of 128 currents")

    # The leg's current leaves the pad through the source, which ngspice counts as positive
    ohms = impedance.leg_ohms(np.full(128, 0.5 * corner_vdd), [found[vector] for vector in vectors])
    return vref_table, int(impedance.nearest_code(ohms, 240.0)), ohms


def seeded(setup):
    """Names of the seeded preamp and the even and odd slicers that the run's receiver uses."""
    receiver = (setup.folder / "dq_rx_seeded.spice").read_text()
    return tuple(re.search(rf"(?ims)^{instance}\s.*?\s({cell}\S*)\s*$", receiver).group(1)
                 for instance, cell in (("xpreamp", "rx_preamp"), ("xeven", "sa_slicer"), ("xodd", "sa_slicer")))


def trim_search(setup, vref_level):
    """Threshold of each seeded slicer at a few trims, on a slow ramp, and the trim that nulls its offset."""
    lines = setup.header("bocca-dq lane read: slicer trim search")
    period = DQS_PERIOD
    stop = TRIM_START + (RAMP_CYCLES + 2) * period
    low, high = vref_level - RAMP_SPAN, vref_level + RAMP_SPAN
    lines += [f"Vvdd vdd 0 {powered('{vdd}')}",
              f"Vclk s_clk 0 PULSE(0 {{vdd}} {TRIM_START:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
              "Rclk s_clk clk 100",
              f"Vref s_vref 0 {powered(f'{vref_level:.6f}')}", "Rvref s_vref inm 40",
              f"Vramp s_inp 0 PWL(0 0 {POWER_UP:.6g} {low:.6f} {TRIM_START:.6g} {low:.6f} {stop:.6g} {high:.6f})",
              "Rramp s_inp inp 40"]
    preamp, even, odd = seeded(setup)
    levels = {}
    record = ["v(clk)"]
    for index, trim in enumerate(TRIM_POINTS):
        levels.update(trim_levels(f"t{index}", trim))
        mag = bus(f"t{index}_mag", 3)
        lines += [f"Xpre{index} inp inm outp{index} outm{index} vdd 0 {preamp}",
                  f"Xeven{index} outp{index} outm{index} clk t{index}_sign {mag} qe{index} qbe{index} vdd 0 {even}",
                  f"Xodd{index} outp{index} outm{index} clk t{index}_sign {mag} qo{index} qbo{index} vdd 0 {odd}"]
        record += [f"v(qe{index})", f"v(qo{index})"]
    lines += statics(levels)
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              "wrdata trim.dat " + " ".join(record), ".endc"]
    spice.run("\n".join(lines) + "\n.end\n", setup.folder, "read_trim")
    time, waves = spice.read_wrdata(setup.folder / "trim.dat", [name[2:-1] for name in record])

    # Decide just before each next clock edge
    edges = crossings(time, waves["clk"], setup.vdd / 2)[1:-1]
    instants = edges + 0.8 * period
    ramp = low + (high - low) * (edges - TRIM_START) / (stop - TRIM_START)
    result = {}
    for side, key in (("even", "qe"), ("odd", "qo")):
        thresholds = []
        for index in range(len(TRIM_POINTS)):
            decided = bits.decide(np.interp(instants, time, waves[f"{key}{index}"]), setup.vdd)
            if decided[0] != 0 or decided[-1] != 1:
                raise ReadError(f"the {side} slicer at trim {TRIM_POINTS[index]} does not flip inside the ramp")
            thresholds.append(ramp[0] + (ramp[-1] - ramp[0]) * np.count_nonzero(decided == 0) / len(decided))
        slope, offset = np.polyfit(TRIM_POINTS, np.array(thresholds) - vref_level, 1)
        if abs(slope) < 1e-4:
            raise ReadError(f"the {side} slicer's trim moves its threshold by only {slope * 1e3:.3f} mV per step")
        trim = int(np.clip(np.round(-offset / slope), -15, 15))
        result[side] = {"trim": trim, "offset_mv": offset * 1e3, "step_mv": slope * 1e3}
    return result


def pad_search(setup, codes):
    """Middle level of the pad eye, and the centre of the preamp's output eye in time.

    The deck holds the DRAM, the channel and the DQ's pad with its ODT, the seeded preamp against the
    Vref level, and both seeded slicers as its load with their clock held in precharge.
    """
    lines = setup.header("bocca-dq lane read: pad search")
    stop = DATA_START + (SEARCH_BITS + 2) * UI + STOP_TAIL
    for supply in ("vdd_rx", "vdd_tx", "vddq_dq", "vdd_dram"):
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")
    levels = {"drv_en": 0, "odt_en": 1, "dout": 0, "clk_even": 0, "clk_odd": 0}
    levels.update(code_levels("pu_code", codes["pu"], 7))
    levels.update(code_levels("pd_code", codes["pd"], 7))
    lines += statics(levels)
    level = f"{codes['vref_level']:.6f}"
    lines += [f"Vvref s_vref 0 {powered(level)}", "Rvref s_vref vref 100"]
    pattern = dram_data(lines, SEARCH_BITS)

    # Pad, ODT and the receiver's front
    preamp, even, odd = seeded(setup)
    lines += ["Cpad pad 0 {200f*cscale}",
              f"Xdriver dout drv_en odt_en {bus('pu_code', 6)} {bus('pd_code', 6)} pad vdd_tx vddq_dq 0 dq_driver",
              f"Xpreamp pad vref outp outm vdd_rx 0 {preamp}",
              f"Xeven outp outm clk_even vss_trim vss_trim vss_trim vss_trim vss_trim qe qbe vdd_rx 0 {even}",
              f"Xodd outp outm clk_odd vss_trim vss_trim vss_trim vss_trim vss_trim qo qbo vdd_rx 0 {odd}",
              "Vtrim vss_trim 0 0", "Cw_outp outp 0 {2f*cscale}", "Cw_outm outm 0 {2f*cscale}"]
    record = ["v(pad)", "v(outp)", "v(outm)"]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              "wrdata pad.dat " + " ".join(record), ".endc"]
    spice.run("\n".join(lines) + "\n.end\n", setup.folder, "read_pad")
    time, waves = spice.read_wrdata(setup.folder / "pad.dat", ["pad", "outp", "outm"])
    compared = pattern[8:SEARCH_BITS - 8]
    earliest, latest = DATA_START + 8 * UI, DATA_START + 24 * UI

    # Middle level of the pad eye where it opens most
    threshold = codes["vref_level"]
    start = eye.align(time, waves["pad"], UI, threshold, compared, earliest, latest)
    _, samples = eye.fold(time, waves["pad"], UI, start, len(compared))
    lowest_one = samples[compared == 1].min(axis=0)
    highest_zero = samples[compared == 0].max(axis=0)
    best = int(np.argmax(lowest_one - highest_zero))
    level = float(0.5 * (lowest_one[best] + highest_zero[best]))

    # Preamp eye centre in time
    difference = waves["outp"] - waves["outm"]
    start = eye.align(time, difference, UI, 0.0, compared, earliest, latest)
    preamp = eye.eye(time, difference, UI, 0.0, start, compared)
    if preamp.width <= 0:
        raise ReadError("the preamp eye is closed at the search codes")
    return level, start + preamp.centre * UI


def step_search(setup, codes):
    """Delay step of the fine code, and the settled rising edges of the line at the first probe code.

    Two delay lines at PROBE_CODES sit behind one DQS receiver. The pads carry their ODT and the DRAM's
    strobe through the channel, as in the lane, and each line drives the byte's clock load.
    """
    lines = setup.header("bocca-dq lane read: fine step")
    stop = PROBE_TIME
    for supply in ("vdd_probe", "vddq_probe", "vdd_dram"):
        lines.append(f"V{supply} {supply} 0 {powered('{vdd}')}")
    levels = {"odt_on": 1}
    levels.update(code_levels("pu_code", codes["pu"], 7))
    levels.update(code_levels("coarse", codes["coarse"], 2))
    for index, fine in enumerate(PROBE_CODES):
        levels.update(code_levels(f"probe{index}_fine", fine, 7))
    lines += statics(levels)
    lines += strobe(stop)

    # Pads with six ODT legs each
    for pad in ("dqs_t", "dqs_c"):
        lines.append(f"Cpad_{pad} {pad} 0 {{200f*cscale}}")
        lines.append(f"Xodt_{pad} odt_on {bus('pu_code', 6)} {pad} vddq_probe 0 pu_leg legs=6")

    # Two probe lines, each with its own receiver and decoder, as one line sits behind dqs_rx in dqs_path
    for index in range(len(PROBE_CODES)):
        lines.append(f"Xprobe_rx{index} dqs_t dqs_c probe{index}_t probe{index}_c vdd_probe 0 dqs_rx")
        lines.append(f"Cprobe{index}_t probe{index}_t 0 {{2f*cscale}}")
        lines.append(f"Cprobe{index}_c probe{index}_c 0 {{2f*cscale}}")
        code = " ".join([f"probe{index}_seg{k}" for k in range(7, 0, -1)]
                        + [f"probe{index}_therm{k}" for k in range(15, 0, -1)])
        lines.append(f"Xprobe_decode{index} {bus(f'probe{index}_fine', 6)} {code} vdd_probe 0 dqs_decode")
        lines.append(f"Xprobe{index} probe{index}_t {bus('coarse', 1)} {code} probe{index} vdd_probe 0 dqs_delay")
        lines.append(f"Cprobe{index} probe{index} 0 {{60f*cscale}}")
        lines += [f"Xprobe{index}_load{k} probe{index} 0 0 vdd_probe 0 dq_clock_load" for k in range(BYTE_DQS)]
    record = ["v(probe0)", "v(probe1)"]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              "wrdata step.dat " + " ".join(record), ".endc"]
    spice.run("\n".join(lines) + "\n.end\n", setup.folder, "read_step")
    time, waves = spice.read_wrdata(setup.folder / "step.dat", ["probe0", "probe1"])

    # Pair each settled edge of the early line with the next edge of the late one
    # This holds while the spread of the two codes stays under one DQS period.
    early, late = (crossings(time, waves[f"probe{k}"], setup.vdd / 2) for k in range(2))
    early = early[(early > PROBE_SETTLED) & (early < late[-1] if len(late) else False)]
    if len(early) < 4:
        raise ReadError(f"the delay probes gave only {len(early)} settled edges")
    spread = late[np.searchsorted(late, early)] - early
    step = float(np.median(spread)) / (PROBE_CODES[1] - PROBE_CODES[0])
    if not 0 < step < UI / 8:
        raise ReadError(f"the fine code moves the delay by {step * 1e12:.2f} ps per step")
    return step, early


# Bench

def run(folder):
    """Search the codes at the corner, run the read lane and return its figures."""
    setup = Setup(folder)
    vdd = setup.vdd
    print(f"read: mismatch seed {SEED} on the preamp and both slicers", flush=True)
    print("read: clock loads of the other seven DQs are their stand-in capacitors (dq_clock_load)", flush=True)

    # Leg code and Vref table
    print("read: Vref DAC table and pull-up leg code", flush=True)
    vref_table, pu, ohms = table_search(setup, vdd)
    print(f"read: pull-up leg {ohms[pu]:.1f} ohm at code {pu}, Vref {vref_table[0]:.4f} to {vref_table[-1]:.4f} V",
          flush=True)
    codes = {"pu": pu, "pd": 0, "vref": int(np.argmin(abs(vref_table - 0.74 * vdd))),
             "coarse": 1, "fine": 64, "trim_even": 0, "trim_odd": 0}
    codes["vref_level"] = vref_table[codes["vref"]]

    # Threshold and DQS delay
    print(f"read: fine step run, delay lines at fine codes {PROBE_CODES[0]} and {PROBE_CODES[1]}", flush=True)
    step, edges = step_search(setup, codes)
    print(f"read: fine step {step * 1e12:.2f} ps", flush=True)
    print(f"read: pad search, {SEARCH_BITS} bits at Vref code {codes['vref']}", flush=True)
    level, centre = pad_search(setup, codes)
    codes["vref"] = int(np.argmin(abs(vref_table - level)))
    codes["vref_level"] = vref_table[codes["vref"]]

    # Move the first probe line's edges onto the preamp eye centres, modulo one UI
    error = float(np.mean((edges - centre + UI / 2) % UI - UI / 2))
    fine = PROBE_CODES[0] - error / step
    while fine > 127:
        fine -= UI / step
    while fine < 0:
        fine += UI / step
    codes["fine"] = int(round(fine))
    print(f"read: pad eye middle {level:.4f} V, clk_even at fine {PROBE_CODES[0]} {error * 1e12:+.1f} ps from the "
          f"preamp eye centre, fine step {step * 1e12:.2f} ps", flush=True)

    # Slicer trims at that Vref
    print(f"read: trim search at Vref {vref_table[codes['vref']]:.4f} V", flush=True)
    trims = trim_search(setup, float(vref_table[codes["vref"]]))
    codes["trim_even"], codes["trim_odd"] = trims["even"]["trim"], trims["odd"]["trim"]
    for side in ("even", "odd"):
        print(f"read: {side} slicer offset {trims[side]['offset_mv']:+.1f} mV, "
              f"{trims[side]['step_mv']:+.2f} mV per trim step", flush=True)
    print(f"read: codes from the bench's own search: vref {codes['vref']}, dqs {codes['coarse']}/{codes['fine']}, "
          f"trim even {codes['trim_even']:+d}, trim odd {codes['trim_odd']:+d}, odt pu {codes['pu']}", flush=True)

    # Lane run
    supplies = list(SUPPLIES)
    names = ["pad", "vref", "rclk"] + [f"q{k}" for k in range(8)] + supplies
    record = [f"v({name})" for name in names[:11]] + [f"i(v{supply})" for supply in supplies]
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

    # Eye at the pad around the Vref buffer output
    pad_eye = eye.eye(time, waves["pad"], UI, threshold, start, reference)
    print(f"read: pad eye {pad_eye.height * 1e3:.1f} mV by {pad_eye.width:.3f} UI around {threshold:.4f} V", flush=True)
    np.savez(setup.folder / "read_eye.npz", time=time, pad=waves["pad"], threshold=threshold, start=start, ui=UI,
             bits=reference)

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
        "eye_height_mv": pad_eye.height * 1e3,
        "eye_width_ui": pad_eye.width,
        "read_energy_pj": term + rx + dqs,
        "read_energy_term_pj": term,
        "read_energy_rx_pj": rx,
        "read_energy_dqs_pj": dqs,
        "read_threshold_v": threshold,
        "read_vref_code": codes["vref"],
        "read_dqs_fine": codes["fine"],
        "read_trim_even": codes["trim_even"],
        "read_trim_odd": codes["trim_odd"],
    }


def main():
    try:
        figures = run(spice.run_folder())
    except (spice.SimulationError, ReadError, ValueError) as error:
        print(f"read: failed: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
