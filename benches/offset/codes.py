"""Every trim code of both slicers on the fixed seeds"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.model import tables
from benches.offset import pads
from benches.offset import run as offset_bench
from measure import offset, spice

SEEDS = offset_bench.SEEDS
SLICERS = offset_bench.SLICERS
CODES = range(-15, 16)

# Joint search of both untrimmed thresholds, which place the held levels and start each walk
RAW_WINDOW, RAW_STEPS = 0.048, 9

# The other slicer decides 1 at every step, this far above its untrimmed threshold
HOLD = 0.03

# Each code is first decided at the level that the last step predicts, then at strides that double from
# STRIDE until the decision turns or the pad's level is reached, then bisected to RESOLUTION. A first stride of
# 0.8 mV reaches 0.1 mV in three halvings.
STRIDE, RESOLUTION = 0.0008, 0.0001
FIRST_STEP = 0.01
MOST_DECISIONS = 40

# Every transient starts from one state: the pad at the held slicer's level and both latches held resolved,
# because Newton left an evaluating latch in either state or balanced, depending on the code. The odd level is
# stepped in from t = 0 through the pad's 40 ohm and 200 fF. At ss the preamp's output was still 0.5 mV from
# settled 125 ps after a 67 mV step, so the walks clock and read one period (DELAY) later than the offset bench.
START = "".join(f".ic v(Xslicer_{slicer}.xp)=0.6 v(Xslicer_{slicer}.xm)=0.05\n" for slicer in SLICERS)
DELAY = 250e-12

HELD = re.compile(r"^held\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
GAVE_UP = re.compile(r"^gave up\s+(\w+)\s+(-?\d+)\s*$", re.M)


class CodesError(offset.DecisionError):
    pass


def decide(slicer):
    """Nutmeg lines of one transient that decide SLICER at the vector level, with the other held at its level.

    The pad starts at the held slicer's level. For an odd decision it steps to the level at t = 0 and back to
    the even slicer's level once the odd slicer has decided. The decision goes to d, and both slicers' readings
    to the log.
    """
    other = SLICERS[1 - SLICERS.index(slicer)]
    if slicer == "odd":
        start, odd, jump = "hold_even", "level", "hold_even - level"
    else:
        start, odd, jump = "hold_odd", "hold_odd", "level - hold_odd"
    pad = (f"  alter @Vpad_odd[pulse] = [ $&{start} $&{odd} 0 20p 20p 1n 2n ]\n  let jump = {jump}\n"
           f"  alter @Vpad_even[pulse] = [ 0 $&jump {tables.later('150p', DELAY)} 20p 20p 1n 2n ]\n")
    return (pad + tables.sample(delay=DELAY)
            + f'  echo "decision codes {slicer} $&code_{slicer} $&level $&q_{slicer}_at $&qb_{slicer}_at"\n'
            + f'  echo "held {other} $&hold_{other} $&q_{other}_at $&qb_{other}_at"\n'
            + f"  let d = 0\n  if q_{slicer}_at > qb_{slicer}_at\n    let d = 1\n  end\n"
            + "  unlet q_even_at qb_even_at q_odd_at qb_odd_at\n")


def code_search(slicer, code):
    """Nutmeg lines that find one code's threshold, starting from the vector guess.

    phase 0 decides at the guess, phase 1 strides away from it until the decision turns, phase 2 bisects the
    bracket, and phase 3 ends. A stride that reaches the pad's level without a turn ends the search there.
    """
    advance = f"""let previous = level
let level = level + toward*stride
if level > pad_high
  let level = pad_high
end
if level < pad_low
  let level = pad_low
end
if abs(level - previous) < 1e-9
  let phase = 3
end
"""
    return (offset_bench.set_code(slicer, code) + f"""let code_{slicer} = {code}
let level = guess
if level > pad_high
  let level = pad_high
end
if level < pad_low
  let level = pad_low
end
let phase = 0
let count = 0
let stride = {STRIDE}
while phase < 3
{decide(slicer)}  let count = count + 1
  if phase > 1.5
    if d > 0.5
      let upper = level
    else
      let lower = level
    end
    if upper - lower < {RESOLUTION * 1.000001}
      let phase = 3
    else
      let level = (lower + upper)/2
    end
  end
  if phase > 0.5
    if phase < 1.5
      if abs(d - first) > 0.5
        let lower = level
        let upper = previous
        if level > previous
          let lower = previous
          let upper = level
        end
        let phase = 2
        let level = (lower + upper)/2
      else
        let stride = 2*stride
{indent(advance, 8)}      end
    end
  end
  if phase < 0.5
    let first = d
    let toward = 1 - 2*d
    let phase = 1
{indent(advance, 4)}  end
  if count > {MOST_DECISIONS - 0.5}
    if phase < 3
      echo "gave up {slicer} {code}"
      let phase = 3
    end
  end
end
""")


def indent(text, spaces):
    return "".join(" " * spaces + line + "\n" for line in text.splitlines())


def walk(slicer):
    """Nutmeg lines that search every code of SLICER, out from code 0 on each side, each guess one step on."""
    text = [f"let guess = raw_{slicer}\n", code_search(slicer, 0), "let zero = level\n"]
    for direction in (1, -1):
        text.append(f"let before = zero - {direction * FIRST_STEP}\nlet latest = zero\n")
        for magnitude in range(1, 16):
            text.append("let guess = 2*latest - before\n" + code_search(slicer, direction * magnitude)
                        + "let before = latest\nlet latest = level\n")
    return "".join(text)


def control(levels, vdd):
    text = [tables.PRELUDE.format(suffix=""), f"let pad_low = {levels[0]:.6f}\nlet pad_high = {levels[1]:.6f}\n",
            tables.early_end(vdd)]
    for slicer in SLICERS:
        text.append(f"let code_{slicer} = 0\n" + offset_bench.window(slicer, f"reference - {RAW_WINDOW}",
                                                                     f"reference + {RAW_WINDOW}"))
    text.append(tables.bisect("raw", RAW_STEPS))
    for slicer in SLICERS:
        text.append(f"let raw_{slicer} = (low_{slicer} + high_{slicer})/2\nlet hold_{slicer} = raw_{slicer} + {HOLD}\n")

    # Move the clocks and the even slicer's pause one period later
    text.append("delete all\n" + tables.early_end(vdd, delay=DELAY))
    for slicer, edge in (("even", "125p"), ("odd", "0p")):
        text.append(f"alter @Vclk_{slicer}[pulse] = [ $&supply 0 {tables.later(edge, DELAY)} 20p 20p 105p 250p ]\n")

    # One slicer at a time, the other at code 0
    for slicer in SLICERS:
        text.append(offset_bench.set_code("even", 0) + offset_bench.set_code("odd", 0) + walk(slicer))
    return ".control\n" + "".join(text) + ".endc\n"


def deck(netlist, seed, levels, vdd):
    return (f"* trim codes, seed {seed}\n{spice.header()}" + tables.seed_circuit(netlist, seed) + START
            + control(levels, vdd) + ".end\n")


def seed_codes(log, vdd, levels):
    """{slicer: {code: threshold - Vref, or None outside the pad's LEVELS}} from one seed's log.

    Every code must be resolved to RESOLUTION or have decided the same way up to the pad's level on its side,
    and the held slicer must have decided 1 at every step.
    """
    reference = offset_bench.reference_level(log)
    for slicer, code in GAVE_UP.findall(log):
        raise CodesError(f"the search of code {code} of the {slicer} slicer took more than {MOST_DECISIONS} decisions")
    held = HELD.findall(log)
    if not held:
        raise CodesError("the log holds no decision of a held slicer")
    for slicer, _, q, qb in held:
        try:
            q, qb = float(q), float(qb)
        except ValueError:
            raise CodesError(f"garbled reading of the held {slicer} slicer") from None
        if not q - qb > vdd / 2:
            raise CodesError(f"the held {slicer} slicer did not decide 1 at every step")

    found = {slicer: {} for slicer in SLICERS}
    for (search, slicer, code), (probed, decisions) in offset.read_decisions(log, vdd).items():
        if search != "codes":
            continue
        if slicer not in found:
            raise CodesError(f"a decision of an unknown slicer {slicer!r}")
        found[slicer][code] = code_threshold(probed, decisions, levels, f"code {code:+d} of the {slicer} slicer")
        if found[slicer][code] is not None:
            found[slicer][code] -= reference
    for slicer, codes in found.items():
        missing = sorted(set(CODES) - set(codes))
        if missing:
            raise CodesError(f"the {slicer} slicer has no search at code {missing[0]:+d}")
    return found


def code_threshold(probed, decisions, levels, name):
    """The threshold from one code's decisions, None when they never turned up to the pad's level on their side.

    The highest 0 and the lowest 1 must lie within RESOLUTION of each other.
    """
    probed = np.asarray(probed, dtype=float)
    decisions = np.asarray(decisions)
    if len(set(decisions.tolist())) == 1:
        bound = levels[0] if decisions[0] else levels[1]
        if not np.any(np.abs(probed - bound) < 1e-6):
            raise CodesError(f"{name} decided {decisions[0]} throughout without reaching the pad's level of {bound:.4f} V")
        return None
    threshold = offset.threshold(probed, decisions)
    spread = probed[decisions == 1].min() - probed[decisions == 0].max()
    if spread > RESOLUTION * 1.001:
        raise CodesError(f"{name} was resolved only to {spread * 1e3:.3f} mV")
    return threshold


def steps(thresholds):
    """Steps between neighbouring codes, {code: threshold(code + 1) - threshold(code)} for code -15 to +14.

    A step next to a code outside the pad's levels is left out.
    """
    result = {}
    for code in CODES[:-1]:
        low, high = thresholds.get(code), thresholds.get(code + 1)
        if code not in thresholds or code + 1 not in thresholds:
            raise CodesError(f"no threshold at code {code if code not in thresholds else code + 1:+d}")
        if low is not None and high is not None:
            result[code] = high - low
    return result


def summary(found):
    """Figures over {seed: {slicer: {code: threshold or None}}}: the smallest and largest steps with where they
    lie, the smallest steps next to code 0 and at the ends, steps that do not rise, and codes outside the pad."""
    if not found:
        raise CodesError("no seed to sum up")
    every = {}
    outside = []
    for seed, pair in found.items():
        for slicer, thresholds in pair.items():
            outside += [(seed, slicer, code) for code, value in thresholds.items() if value is None]
            for code, step in steps(thresholds).items():
                every[seed, slicer, code] = step
    if not every:
        raise CodesError("no step between two codes inside the pad's levels")
    smallest = min(every, key=lambda key: every[key])
    largest = max(every, key=lambda key: every[key])
    centre = [step for (_, _, code), step in every.items() if code in (-1, 0)]
    ends = [step for (_, _, code), step in every.items() if code in (-15, 14)]
    return {"smallest": (every[smallest], smallest), "largest": (every[largest], largest),
            "centre": (min(centre), float(np.median(centre))) if centre else None,
            "ends": (min(ends), float(np.median(ends))) if ends else None,
            "falling": sorted(key for key, step in every.items() if step <= 0), "outside": sorted(outside)}


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = pads.levels(folder, vdd)
    print(f"trim codes at {corner}: {len(SEEDS)} seeds, codes {CODES[0]} to {CODES[-1]}, one slicer at a time, "
          f"pad {levels[0]:.4f} to {levels[1]:.4f} V, at most {spice.POOL} ngspice runs at once", flush=True)

    def search(seed):
        try:
            return seed_codes(spice.run(deck(netlist, seed, levels, vdd), folder, f"seed{seed}"), vdd, levels), None
        except (spice.SimulationError, offset.DecisionError, ValueError) as error:
            return None, str(error)

    found, failures = {}, {}
    with ThreadPoolExecutor(max_workers=spice.POOL) as pool:
        for seed, (result, failure) in zip(SEEDS, pool.map(search, SEEDS)):
            if failure:
                failures[seed] = failure
                print(f"seed {seed}: failed: {failure}", flush=True)
                continue
            found[seed] = result
            with open(folder / "thresholds.txt", "a") as out:
                for slicer, thresholds in result.items():
                    values = " ".join("outside" if thresholds[code] is None else f"{thresholds[code] * 1e3:.2f}"
                                      for code in CODES)
                    out.write(f"{seed} {slicer} {values}\n")
            line = ", ".join(f"{slicer} {min(steps(t).values()) * 1e3:.2f} to {max(steps(t).values()) * 1e3:.2f} mV"
                             for slicer, t in result.items() if steps(t))
            print(f"seed {seed}: steps {line}", flush=True)

    used = os.times()
    print(f"CPU time {used.user + used.children_user:.0f} s")
    print(f"failed_seeds = {len(failures)}")
    if found:
        figures = summary(found)
        (step, (seed, slicer, code)) = figures["smallest"]
        print(f"smallest step {step * 1e3:.2f} mV, seed {seed} {slicer} between codes {code:+d} and {code + 1:+d}")
        (step, (seed, slicer, code)) = figures["largest"]
        print(f"largest step {step * 1e3:.2f} mV, seed {seed} {slicer} between codes {code:+d} and {code + 1:+d}")
        for name in ("centre", "ends"):
            if figures[name]:
                print(f"steps at the {name}: smallest {figures[name][0] * 1e3:.2f} mV, median {figures[name][1] * 1e3:.2f} mV")
        for seed, slicer, code in figures["falling"]:
            step = steps(found[seed][slicer])[code]
            print(f"falling step {step * 1e3:.2f} mV, seed {seed} {slicer} between codes {code:+d} and {code + 1:+d}")
        for seed, slicer, code in figures["outside"]:
            print(f"outside the pad: seed {seed} {slicer} code {code:+d}")
        print(f"smallest_step_mv = {figures['smallest'][0] * 1e3:.3f}")
        print(f"largest_step_mv = {figures['largest'][0] * 1e3:.3f}")
        print(f"falling_steps = {len(figures['falling'])}")
        print(f"codes_outside_pad = {len(figures['outside'])}")
    if failures:
        raise CodesError(f"{len(failures)} of {len(SEEDS)} seeds failed: " + "; ".join(
            f"seed {seed}: {failure}" for seed, failure in failures.items()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, offset.DecisionError, ValueError, KeyError, OSError) as error:
        print(f"trim codes failed: {error}", file=sys.stderr)
        sys.exit(1)
