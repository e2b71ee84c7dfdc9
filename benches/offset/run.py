"""Offset and trim bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.offset import headroom, pads
from benches.offset.reach import reach
from measure import mismatch, offset, spice

SEEDS = range(1, 21)

SLICERS = ("even", "odd")
PREAMP_COPY = "main"

# Search windows at the pad in volts and bisection steps
RAW_WINDOW, RAW_STEPS = 0.048, 7
# Each reach search first decides at the pad's level on its side, then bisects between the untrimmed threshold
# and that level. A code that does not flip there has its threshold outside the pad's levels.
REACH_STEPS = 7
NULL_WINDOW, NULL_MARGIN, NULL_STEPS = 0.018, 0.006, 5
CODE_STEPS = 4

# Both slicers evaluate at the operating point, so each decision follows a full precharge from an evaluated
# state as in the lane. A nodeset starts each latch resolved, because Newton fails on its balanced point at ss.
# Odd decides at 135 ps, the pad steps to the even level from 150 ps, and even decides at 260 ps. Each output
# is read about 150 ps after its decision, while the output latch holds it through precharge, because a decision
# within microvolts of the threshold settles late at ss.
ODD_SAMPLE, EVEN_SAMPLE, STOP = "290p", "410p", "412p"

CIRCUIT = """
* 1 Tohm from every node to ground, without which the operating point of one seed failed at ss
.option rshunt=1e12

* supply, Vref buffer output and pad
Vdd vdd 0 {vdd}
Vref vref_src 0 {0.74*vdd}
Rref vref_src vref 100
Cref vref 0 60f
Vpad_odd pad_odd 0 {0.74*vdd}
Vpad_even pad_src pad_odd pulse(0 0 150p 20p 20p 1n 2n)
Rpad pad_src pad 40
Cpad pad 0 200f

* clocks on opposite phases from 125 ps
Vclk_even clk_even_src 0 pulse({vdd} 0 125p 20p 20p 105p 250p)
Rclk_even clk_even_src clk_even 100
Vclk_odd clk_odd_src 0 pulse({vdd} 0 0 20p 20p 105p 250p)
Rclk_odd clk_odd_src clk_odd 100

Xpre pad vref outp outm vdd 0 rx_preamp_COPY
"""

SLICER = """
* SLICER slicer, trim bits from register outputs
Vsign_SLICER sign_SLICER_src 0 0
Rsign_SLICER sign_SLICER_src sign_SLICER 1k
Vmag3_SLICER mag3_SLICER_src 0 0
Rmag3_SLICER mag3_SLICER_src mag3_SLICER 1k
Vmag2_SLICER mag2_SLICER_src 0 0
Rmag2_SLICER mag2_SLICER_src mag2_SLICER 1k
Vmag1_SLICER mag1_SLICER_src 0 0
Rmag1_SLICER mag1_SLICER_src mag1_SLICER 1k
Vmag0_SLICER mag0_SLICER_src 0 0
Rmag0_SLICER mag0_SLICER_src mag0_SLICER 1k
Xslicer_SLICER outp outm clk_SLICER sign_SLICER mag3_SLICER mag2_SLICER mag1_SLICER mag0_SLICER q_SLICER qb_SLICER vdd 0 sa_slicer_SLICER
Cq_SLICER q_SLICER 0 1f
Cqb_SLICER qb_SLICER 0 1f
.nodeset v(Xslicer_SLICER.xp)=0.6 v(Xslicer_SLICER.xm)=0.05
"""


# One transient, with both slicers' outputs carried into the const plot
SAMPLE = f"""  tran 2p {STOP}
  meas tran q_even_at find v(q_even) at={EVEN_SAMPLE}
  meas tran qb_even_at find v(qb_even) at={EVEN_SAMPLE}
  meas tran q_odd_at find v(q_odd) at={ODD_SAMPLE}
  meas tran qb_odd_at find v(qb_odd) at={ODD_SAMPLE}
  set outputs = ( "$&q_even_at" "$&qb_even_at" "$&q_odd_at" "$&qb_odd_at" )
  destroy all
  setplot const
  let q_even_at = $outputs[1]
  let qb_even_at = $outputs[2]
  let q_odd_at = $outputs[3]
  let qb_odd_at = $outputs[4]
"""


def set_code(slicer, code):
    """Nutmeg lines that put the code held in the vector CODE on the slicer's trim sources."""
    return f"""let mag = abs({code})
let sign = 0
if {code} < 0
  let sign = 1
end
alter Vsign_{slicer} dc = supply*sign
alter Vmag3_{slicer} dc = supply*floor(mag/8)
alter Vmag2_{slicer} dc = supply*(floor(mag/4) - 2*floor(mag/8))
alter Vmag1_{slicer} dc = supply*(floor(mag/2) - 2*floor(mag/4))
alter Vmag0_{slicer} dc = supply*(mag - 2*floor(mag/2))
"""


def bisect(search, steps):
    """Nutmeg lines that bisect both slicers' windows at once, with codes code_even and code_odd.

    Each step is one short transient from the operating point: the pad sits at the odd level for the odd
    decision, then steps to the even level for the even decision. The sampled outputs are dropped after use,
    so a failed measure stops the run instead of reusing the previous step's value.
    """
    lines = [set_code(slicer, f"code_{slicer}") for slicer in SLICERS]
    lines.append(f"""let step = 0
while step < {steps}
  let mid_even = (low_even + high_even)/2
  let mid_odd = (low_odd + high_odd)/2
  let jump = mid_even - mid_odd
  alter Vpad_odd dc = mid_odd
  alter @Vpad_even[pulse] = [ 0 $&jump 150p 20p 20p 1n 2n ]
{SAMPLE}  echo "decision {search} even $&code_even $&mid_even $&q_even_at $&qb_even_at"
  echo "decision {search} odd $&code_odd $&mid_odd $&q_odd_at $&qb_odd_at"
  if q_even_at > qb_even_at
    let high_even = mid_even
  else
    let low_even = mid_even
  end
  if q_odd_at > qb_odd_at
    let high_odd = mid_odd
  else
    let low_odd = mid_odd
  end
  unlet q_even_at qb_even_at q_odd_at qb_odd_at
  let step = step + 1
end
""")
    return "".join(lines)


def bisect_code():
    """Nutmeg lines that bisect both slicers' code magnitudes, deciding with the pad at Vref.

    A magnitude whose decision says that the threshold has not yet crossed Vref becomes the lower bound.
    """
    lines = [f"""let step = 0
while step < {CODE_STEPS}
"""]
    for slicer in SLICERS:
        lines.append(f"""  let middle_{slicer} = floor((below_{slicer} + above_{slicer})/2)
  let code_{slicer} = toward_{slicer}*middle_{slicer}
""" + "".join("  " + line + "\n" for line in set_code(slicer, f"code_{slicer}").splitlines()))
    lines.append(f"""  alter Vpad_odd dc = reference
  alter @Vpad_even[pulse] = [ 0 0 150p 20p 20p 1n 2n ]
{SAMPLE}""")
    for slicer in SLICERS:
        lines.append(f"""  echo "decision code {slicer} $&code_{slicer} $&reference $&q_{slicer}_at $&qb_{slicer}_at"
  let short_{slicer} = 0
  if q_{slicer}_at > qb_{slicer}_at
    if toward_{slicer} > 0
      let short_{slicer} = 1
    end
  else
    if toward_{slicer} < 0
      let short_{slicer} = 1
    end
  end
  if short_{slicer} > 0
    let below_{slicer} = middle_{slicer}
  else
    let above_{slicer} = middle_{slicer}
  end
""")
    lines.append("  unlet q_even_at qb_even_at q_odd_at qb_odd_at\n  let step = step + 1\nend\n")
    return "".join(lines)


def window(slicer, low, high):
    return f"let low_{slicer} = {low}\nlet high_{slicer} = {high}\n"


def probe(search, end):
    """Nutmeg lines of one transient that decide both slicers at the END ("low" or "high") of their windows."""
    lines = [set_code(slicer, f"code_{slicer}") for slicer in SLICERS]
    lines.append(f"""let mid_even = {end}_even
let mid_odd = {end}_odd
let jump = mid_even - mid_odd
alter Vpad_odd dc = mid_odd
alter @Vpad_even[pulse] = [ 0 $&jump 150p 20p 20p 1n 2n ]
{SAMPLE}echo "decision {search} even $&code_even $&mid_even $&q_even_at $&qb_even_at"
echo "decision {search} odd $&code_odd $&mid_odd $&q_odd_at $&qb_odd_at"
unlet q_even_at qb_even_at q_odd_at qb_odd_at
""")
    return "".join(lines)


def control(levels):
    """The searches: untrimmed, codes +15 and -15 up to the pad's LEVELS (low, high), the code bisected against
    Vref, and the residual at the codes on either side of Vref."""
    # Keep every vector in the const plot, as each transient opens a plot of its own
    text = ["op\nlet supply_op = v(vdd)\nlet reference_op = v(vref_src)\n"
            "set levels = ( \"$&supply_op\" \"$&reference_op\" )\ndestroy all\nsetplot const\n"
            "let supply = $levels[1]\nlet reference = $levels[2]\necho \"vref $&reference\"\n"
            f"let pad_low = {levels[0]:.6f}\nlet pad_high = {levels[1]:.6f}\n"]

    # Untrimmed threshold
    for slicer in SLICERS:
        text.append(f"let code_{slicer} = 0\n" + window(slicer, f"reference - {RAW_WINDOW}", f"reference + {RAW_WINDOW}"))
    text.append(bisect("raw", RAW_STEPS))
    for slicer in SLICERS:
        text.append(f"let raw_{slicer} = (low_{slicer} + high_{slicer})/2\n")

    # Reach at both ends of the code, bounded by the pad's levels
    for search, code, low, high in (("up", 15, "raw", "pad_high"), ("down", -15, "pad_low", "raw")):
        for slicer in SLICERS:
            text.append(f"let code_{slicer} = {code}\n" + window(slicer, low.replace("raw", f"raw_{slicer}"),
                                                                 high.replace("raw", f"raw_{slicer}")))
        text.append(probe(search, "high" if code > 0 else "low"))
        text.append(bisect(search, REACH_STEPS))
        for slicer in SLICERS:
            text.append(f"let {search}_{slicer} = (low_{slicer} + high_{slicer})/2\n")

    # Bisect the code magnitude with the pad at Vref, on the side that the untrimmed offset needs
    for slicer in SLICERS:
        text.append(f"""let toward_{slicer} = 1
if raw_{slicer} > reference
  let toward_{slicer} = -1
end
let below_{slicer} = 0
let above_{slicer} = 16
""")
    text.append(bisect_code())

    # Residual at the codes on either side of Vref
    for search, magnitude, low, high in (("null", "below", -NULL_WINDOW, NULL_MARGIN), ("next", "above", -NULL_MARGIN, NULL_WINDOW)):
        for slicer in SLICERS:
            text.append(f"""let code_{slicer} = toward_{slicer}*{magnitude}_{slicer}
if code_{slicer} > 15
  let code_{slicer} = 15
end
if code_{slicer} < -15
  let code_{slicer} = -15
end
""")
            text.append(f"""if toward_{slicer} > 0
{window(slicer, f"reference + {low}", f"reference + {high}")}else
{window(slicer, f"reference - {high}", f"reference - {low}")}end
""")
        text.append(bisect(search, NULL_STEPS))
    return ".control\n" + "".join(text) + ".endc\n"


def deck(netlist, seed, levels):
    copies = [mismatch.draw(netlist, "rx_preamp", PREAMP_COPY, seed)[0]]
    copies += [mismatch.draw(netlist, "sa_slicer", slicer, seed)[0] for slicer in SLICERS]
    body = CIRCUIT.replace("COPY", PREAMP_COPY)
    body += "".join(SLICER.replace("SLICER", slicer) for slicer in SLICERS)
    return f"* offset bench, seed {seed}\n{spice.header()}" + "".join(copies) + body + control(levels) + ".end\n"


NOMINAL = """
* 1 Tohm from every node to ground, without which the first operating point failed at tt
.option rshunt=1e12

* supplies kept apart to split the current
Vdd vdd 0 {vdd}
Vdd_slicers vdd_slicers 0 {vdd}
Vref vref_src 0 {0.74*vdd}
Rref vref_src vref 100
Cref vref 0 60f
Vpad pad_src 0 {0.74*vdd}
Rpad pad_src pad 40
Cpad pad 0 200f
Vprobe_pad pad pad_in 0
Xpre pad_in vref outp outm vdd 0 rx_preamp_nominal

* even clock through a probe, odd on the opposite phase
Vclk_even clk_even_src 0 {vdd} pulse({vdd} 0 125p 20p 20p 105p 250p)
Rclk_even clk_even_src clk_probe 100
Vprobe_clk clk_probe clk_even 0
Vclk_odd clk_odd_src 0 pulse({vdd} 0 0 20p 20p 105p 250p)
Rclk_odd clk_odd_src clk_odd 100
"""


# The clock capacitance is measured with the pad this far above Vref (V), so that both evaluating latches have one
# clear operating point: with the pad at Vref the operating point of the second AC run failed to converge at ss,
# 0.665 V and 0 C (make crossed, slow_cold)
CLOCK_PAD = 0.05


def nominal_deck(netlist):
    """Nominal blocks: preamp gain, bandwidth and input capacitance, slicer clock capacitance and supply currents."""
    copies = netlist_copy(netlist, "rx_preamp", "nominal")
    copies += "".join(netlist_copy(netlist, "sa_slicer", slicer) for slicer in SLICERS)
    slicers = "".join(SLICER.replace("SLICER", slicer).replace(" vdd 0 sa_slicer_", " vdd_slicers 0 sa_slicer_")
                      for slicer in SLICERS)
    return f"""* offset bench, nominal blocks
{spice.header()}{copies}{NOMINAL}{slicers}
.control
op
let preamp_ua = -i(Vdd)*1e6
let supply_op = v(vdd)
print preamp_ua
set levels = ( "$&supply_op" )

* small-signal gain and bandwidth into both slicers, pad capacitance at 1 GHz
alter Vpad ac = 1
ac dec 40 1e7 1e11
let gain = mag(v(outp) - v(outm))
meas ac preamp_gain find gain at=1e7
let corner_gain = preamp_gain/sqrt(2)
meas ac preamp_bw when gain=corner_gain
let pad_current = imag(i(Vprobe_pad))
meas ac pad_at find pad_current at=1e9
let preamp_cin_ff = abs(pad_at)/(2*pi*1e9)*1e15
print preamp_cin_ff

* clock input capacitance of one slicer, evaluating and precharging, with the pad {CLOCK_PAD * 1e3:.0f} mV above Vref
alter Vpad ac = 0
let pad_clock = 0.74*$levels[1] + {CLOCK_PAD}
alter Vpad dc = pad_clock
alter Vclk_even ac = 1
ac lin 1 1e9 1e9
let clk_cin_high_ff = abs(imag(i(Vprobe_clk)))/(2*pi*1e9)*1e15
print clk_cin_high_ff
alter Vclk_even dc = 0
ac lin 1 1e9 1e9
let clk_cin_low_ff = abs(imag(i(Vprobe_clk)))/(2*pi*1e9)*1e15
print clk_cin_low_ff

* slicer supply current, both slicers clocked with the pad at Vref
alter Vclk_even ac = 0
let pad_vref = 0.74*$levels[1]
alter Vpad dc = pad_vref
tran 3p 1.25n
meas tran slicers_current avg i(Vdd_slicers) from=250p to=1.25n
.endc
"""


def netlist_copy(netlist, cell, copy):
    """A copy of CELL named CELL_COPY with no mismatch."""
    lines = mismatch.subcircuit(netlist, cell)
    lines[0] = lines[0].replace(f" {cell} ", f" {cell}_{copy} ", 1)
    lines[-1] = f".ends {cell}_{copy}"
    return "\n".join(lines) + "\n"


def reference_level(log):
    for line in log.splitlines():
        if line.startswith("vref "):
            try:
                return float(line.split()[1])
            except (IndexError, ValueError):
                raise spice.SimulationError(f"the log gives no Vref level in {line.strip()!r}") from None
    raise spice.SimulationError("the log does not give the Vref level")


def seed_results(log, vdd, levels):
    """Per slicer: untrimmed offset, reach up and down, null code and residual, all in volts at the pad.

    A reach search must have decided at the pad's level on its side (LEVELS, low and high). A code that did not
    flip there is flagged as outside the pad's levels, with its reach taken to that level.
    """
    reference = reference_level(log)
    groups = offset.read_decisions(log, vdd)
    results = {}
    for slicer in SLICERS:
        def found(search):
            entries = [(code, entry) for (name, which, code), entry in groups.items() if name == search and which == slicer]
            if len(entries) != 1:
                raise offset.DecisionError(f"{len(entries)} code groups in search {search} of the {slicer} slicer")
            return entries[0]

        def distance(search, direction):
            _, (probed, decisions) = found(search)
            end = levels[1] if direction > 0 else levels[0]
            if not any(abs(level - end) < 1e-6 for level in probed):
                raise offset.DecisionError(f"search {search} of the {slicer} slicer never decided at the pad's "
                                           f"level of {end:.4f} V")
            return reach(probed, decisions, raw, direction)

        raw = offset.threshold(*found("raw")[1])
        up, up_outside = distance("up", 1)
        down, down_outside = distance("down", -1)
        residuals = {}
        for search in ("null", "next"):
            code, (probed, decisions) = found(search)
            residuals[code] = offset.threshold(probed, decisions)
        code = min(residuals, key=lambda key: abs(residuals[key] - reference))
        results[slicer] = {"raw": raw - reference, "up": up, "down": down, "up_outside": up_outside,
                           "down_outside": down_outside, "code": code, "residual": residuals[code] - reference}
    return results


def outside_count(results):
    """Searched codes whose threshold lies outside the pad's levels: the worst seed's count, that seed, and
    every such code as (seed, slicer, code)."""
    if not results:
        raise offset.DecisionError("no seed to count")
    codes = [(seed, slicer, code) for seed, pair in results.items() for slicer, r in pair.items()
             for code, flag in ((15, "up_outside"), (-15, "down_outside")) if r[flag]]
    counts = {seed: sum(1 for entry in codes if entry[0] == seed) for seed in results}
    worst_seed = max(counts, key=lambda seed: counts[seed])
    return counts[worst_seed], worst_seed, codes


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"offset bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {len(SEEDS)} seeds, slicers {' and '.join(SLICERS)}", flush=True)

    # Nominal blocks
    log = spice.run(nominal_deck(netlist), folder, "nominal")
    nominal = spice.measures(log, ["preamp_ua", "preamp_gain", "preamp_bw", "preamp_cin_ff", "clk_cin_high_ff",
                                   "clk_cin_low_ff", "slicers_current"])
    print(f"nominal: preamp gain {nominal['preamp_gain']:.3f}, bandwidth {nominal['preamp_bw'] / 1e9:.2f} GHz", flush=True)

    # Pad levels that bound every search
    levels = pads.levels(folder, vdd)
    print(f"pad levels {levels[0]:.4f} to {levels[1]:.4f} V", flush=True)

    # Search each seed in its own ngspice run
    # Then take each top code's preamp output from a few operating points of the same draw
    def search(seed):
        log = spice.run(deck(netlist, seed, levels), folder, f"seed{seed}")
        found = seed_results(log, vdd, levels)
        return found, headroom.seed_fractions(netlist, folder, seed, found, reference_level(log), vdd, levels,
                                              PREAMP_COPY, SLICERS)

    results, fractions = {}, {}
    with ThreadPoolExecutor(max_workers=spice.POOL) as pool:
        found = pool.map(search, SEEDS)
        for seed in SEEDS:
            results[seed], fractions[seed] = next(found)
            line = ", ".join(f"{slicer} raw {r['raw'] * 1e3:+.2f} mV, code {r['code']:+d} leaves "
                             f"{r['residual'] * 1e3:+.2f} mV, reach +{'>' * r['up_outside']}{r['up'] * 1e3:.1f}/"
                             f"-{'>' * r['down_outside']}{r['down'] * 1e3:.1f} mV" for slicer, r in results[seed].items())
            print(f"seed {seed}: {line}", flush=True)
            tops = ", ".join(f"{slicer} {code:+d} {value:.3f}" for (slicer, code), value in sorted(fractions[seed].items()))
            print(f"seed {seed} top codes: {tops} of the output at the pad's edge", flush=True)

    # Headroom and codes outside the pad's levels, both printed before such a code fails the bench
    headroom_at, trim_headroom = headroom.worst(fractions)
    print(f"largest top-code output at seed {headroom_at[0]} {headroom_at[1]} {headroom_at[2]:+d}")
    print(f"trim_headroom = {trim_headroom:.4f}")
    count, count_at, outside = outside_count(results)
    print(f"codes_outside_pad = {count}")
    if outside:
        names = ", ".join(f"seed {seed} {slicer} {code:+d}" for seed, slicer, code in outside)
        raise offset.DecisionError(f"{len(outside)} searched codes put a threshold outside the pad's levels "
                                   f"{levels[0]:.4f} to {levels[1]:.4f} V, at most {count} on seed {count_at}: {names}")

    # Worst over seeds and slicers
    every = {(seed, slicer): r for seed, pair in results.items() for slicer, r in pair.items()}
    raw_at, raw = offset.worst({key: r["raw"] for key, r in every.items()})
    trimmed_at, trimmed = offset.worst({key: r["residual"] for key, r in every.items()})
    up_at, up = offset.lowest({key: r["up"] for key, r in every.items()})
    down_at, down = offset.lowest({key: r["down"] for key, r in every.items()})
    slope = sum(r["up"] + r["down"] for r in every.values()) / (30 * len(every))
    print(f"worst untrimmed at seed {raw_at[0]} {raw_at[1]}, worst residual at seed {trimmed_at[0]} {trimmed_at[1]}, "
          f"smallest reach up at seed {up_at[0]} {up_at[1]}, down at seed {down_at[0]} {down_at[1]}")
    print(f"seed 1 null codes: even {results[1]['even']['code']:+d}, odd {results[1]['odd']['code']:+d}")
    used = os.times()
    print(f"CPU time {used.user + used.children_user:.0f} s")

    print(f"raw_mv = {abs(raw) * 1e3:.3f}")
    print(f"trimmed_mv = {abs(trimmed) * 1e3:.3f}")
    print(f"reach_up_mv = {up * 1e3:.3f}")
    print(f"reach_down_mv = {down * 1e3:.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"preamp_gain = {nominal['preamp_gain']:.4f}")
    print(f"preamp_bw_ghz = {nominal['preamp_bw'] / 1e9:.3f}")
    print(f"trim_slope_mv = {slope * 1e3:.3f}")
    print(f"preamp_cin_ff = {nominal['preamp_cin_ff']:.3f}")
    print(f"clk_cin_ff = {max(nominal['clk_cin_high_ff'], nominal['clk_cin_low_ff']):.3f}")
    print(f"preamp_ua = {nominal['preamp_ua']:.2f}")
    print(f"slicer_ua = {-nominal['slicers_current'] * 1e6 / len(SLICERS):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, offset.DecisionError, ValueError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
