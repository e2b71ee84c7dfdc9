"""Trim headroom in the preamp's output"""

import math
import re

from measure import mismatch, offset, spice

# The preamp's incremental gain has fallen to about half where its output reaches this fraction of its output
# at the pad's edge, so a top code balanced beyond it sits where a trim step runs away
LIMIT = 0.7

OUTPUT = re.compile(r"^output\s+(\S+)\s+(\S+)\s*$", re.M)

# The slicers load the preamp with their bias taps, as in the lane. They are held evaluating, each latch
# started resolved by a nodeset, because with the clock low the operating point failed at tt.
CIRCUIT = """
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vref vref_src 0 {0.74*vdd}
Rref vref_src vref 100
Vpad pad 0 {0.74*vdd}
Vclk clk 0 {vdd}
Vtrim trim 0 0
Xpre pad vref outp outm vdd 0 rx_preamp_COPY
"""

SLICER = """Xslicer_SLICER outp outm clk trim trim trim trim trim q_SLICER qb_SLICER vdd 0 sa_slicer_SLICER
.nodeset v(Xslicer_SLICER.xp)=0.6 v(Xslicer_SLICER.xm)=0.05
"""


def deck(netlist, seed, pads, copy, slicers):
    """Operating points of the seed's preamp and slicers with the pad at each of PADS (V)."""
    copies = [mismatch.draw(netlist, "rx_preamp", copy, seed)[0]]
    copies += [mismatch.draw(netlist, "sa_slicer", slicer, seed)[0] for slicer in slicers]
    body = CIRCUIT.replace("COPY", copy) + "".join(SLICER.replace("SLICER", slicer) for slicer in slicers)
    levels = " ".join(f"{pad:.6f}" for pad in pads)
    control = f"""
.control
foreach level {levels}
  alter Vpad dc = $level
  op
  let output = v(outp) - v(outm)
  echo "output $level $&output"
  destroy all
end
.endc
"""
    return f"* offset bench, trim headroom, seed {seed}\n{spice.header()}" + "".join(copies) + body + control + ".end\n"


def read_outputs(text, pads):
    """{pad: differential output} from the log, one line for each of PADS and no other."""
    found = {}
    for level, value in OUTPUT.findall(text):
        try:
            level, value = float(level), float(value)
        except ValueError:
            raise offset.DecisionError(f"garbled output line for pad {level}") from None
        if not (math.isfinite(level) and math.isfinite(value)):
            raise offset.DecisionError(f"garbled output line for pad {level}")
        found[round(level, 6)] = value
    wanted = {round(pad, 6) for pad in pads}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        raise offset.DecisionError(f"the headroom run printed outputs at {sorted(found)} for pads {sorted(wanted)}"
                                   + (f", none at {missing[0]:.6f} V" if missing else ""))
    return found


def top_thresholds(results, reference, levels):
    """The pad levels at which each slicer's top codes (+15 and -15) flipped, as {(slicer, code): pad}, from the
    offset bench's RESULTS of one seed. A code outside the pad's LEVELS (low, high) is taken at the pad's edge."""
    pads = {}
    for slicer, r in results.items():
        start = reference + r["raw"]
        pads[(slicer, 15)] = levels[1] if r["up_outside"] else min(start + r["up"], levels[1])
        pads[(slicer, -15)] = levels[0] if r["down_outside"] else max(start - r["down"], levels[0])
    return pads


def fractions(thresholds, outputs, supply, levels):
    """Each top code's differential output as a fraction of the output with the pad at the edge on its side: VDDQ
    (SUPPLY) for +15 and the pad's low level for -15. OUTPUTS maps pad levels to differential outputs."""
    def at(pad):
        return outputs[round(pad, 6)]

    ends = {15: at(supply), -15: at(levels[0])}
    if ends[15] <= 0 or ends[-15] >= 0:
        raise offset.DecisionError(f"the preamp's output is {ends[15] * 1e3:+.1f} mV with the pad at VDDQ and "
                                   f"{ends[-15] * 1e3:+.1f} mV at its low level, so it does not follow the pad")
    return {key: at(pad) / ends[key[1]] for key, pad in thresholds.items()}


def pads_to_run(thresholds, supply, levels):
    return sorted({round(pad, 6) for pad in thresholds.values()} | {round(supply, 6), round(levels[0], 6)})


def seed_fractions(netlist, folder, seed, results, reference, supply, levels, copy, slicers):
    """The seed's top-code fractions, {(slicer, code): fraction}, from one ngspice run of operating points."""
    thresholds = top_thresholds(results, reference, levels)
    pads = pads_to_run(thresholds, supply, levels)
    log = spice.run(deck(netlist, seed, pads, copy, slicers), folder, f"headroom{seed}")
    return fractions(thresholds, read_outputs(log, pads), supply, levels)


def worst(per_seed):
    """The largest fraction over seeds, slicers and signs, as ((seed, slicer, code), fraction)."""
    every = {(seed, slicer, code): value for seed, values in per_seed.items()
             for (slicer, code), value in values.items()}
    if not every:
        raise offset.DecisionError("no top code to take the headroom of")
    key = max(every, key=lambda name: every[name])
    return key, every[key]
