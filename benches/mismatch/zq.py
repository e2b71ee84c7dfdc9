"""ZQ comparator and leg mismatch"""

import re

import numpy as np

from benches.legs.run import code_deck, code_nets, code_sources
from benches.mismatch import copies
from measure import impedance, mismatch, offset, spice

SIDES = ("pu", "pd")
SWAPS = ("off", "on")
TARGET = 240.0

# Each step decides once from a settled operating point, as the logic strobes a settled comparator. The strobe
# comes 20 ps into each run, because the operating point has already settled the pin. The decision is still read
# 250 ps after the strobe. At tt the slowest output (the nominal comparator at its first step) was 30 % of the
# supply away from mid-rail 112 ps after it.
WINDOW = 0.040
STEPS = 10
STROBE_AT, DECIDED_AT, STOP = "20p", "270p", "280p"
# Against 2 ps steps, 5 ps steps moved trip points by up to 0.23 mV and 3 ps steps by up to 0.08 mV. A reltol
# of 1e-5 made 5 ps steps as good at tt but stalled the operating point at ff.
STEP = "3p"
# The pin or midpoint at balance, 240 ohm beside 240 ohm
PIN_OHM = 120

# A threshold shift on the inp device moves the two trip points apart by twice the shift and leaves their mean
PROBE_SHIFT = 0.005
PROBE_TOLERANCE = 0.2

# The supply, read from its source rather than from an operating point of its own
SUPPLY = ["let supply = @vdd[dc]", "let half = supply/2", 'echo "supply $&supply"']

TRIP = re.compile(r"^trip\s+(\S+)\s+(off|on)\s+(\S+)\s+(\S+)\s*$")


def comparator_names(seeds):
    return [f"{side}{seed}" for seed in seeds for side in SIDES] + ["nominal", "probe"]


def comparator_deck(netlist, seeds):
    """Every seed's PU and PD comparators, each with swap off and on, and a nominal and a probe comparator,
    each input bisected on its own through the pin's source resistance."""
    parts = [f"* mismatch bench, ZQ comparators\n{spice.header()}"]
    for seed in seeds:
        parts += [mismatch.draw(netlist, "zq_comp", f"{side}{seed}", seed)[0] for side in SIDES]
    parts.append(copies.plain(netlist, "zq_comp", "nominal"))
    parts.append(copies.shifted(netlist, "zq_comp", "probe", "inp", PROBE_SHIFT)[0])

    lines = ["Vdd vdd 0 {vdd}", "Vclk clk_src 0 pulse(0 {vdd} " + STROBE_AT + " 20p 20p 1n 2n)",
             "Vswap swap_src 0 {vdd}", "Rswap_on swap_src swap_on 1k", "Rswap_off swap_off 0 1k"]
    instances = [(name, swap) for name in comparator_names(seeds) for swap in SWAPS]
    for name, swap in instances:
        tag = f"{name}_{swap}"
        lines += [f"Vsense_{tag} level_{tag} 0 {{vdd/2}}", f"Rpin_{tag} level_{tag} sense_{tag} {PIN_OHM}",
                  f"Cpin_{tag} sense_{tag} 0 {{20f*cscale}}", f"Rclk_{tag} clk_src clk_{tag} 100",
                  f"X{tag} sense_{tag} clk_{tag} swap_{swap} out_{tag} vdd 0 zq_comp_{name}",
                  f"Cout_{tag} out_{tag} 0 {{1f*cscale}}"]

    control = [copies.SOURCE_STEPPING, ".control"] + SUPPLY

    # Bisect every input at once, keeping the bounds in the const plot as each transient opens its own
    for name, swap in instances:
        control += [f"let low_{name}_{swap} = half - {WINDOW}", f"let high_{name}_{swap} = half + {WINDOW}"]
    control += ["let step = 0", f"while step < {STEPS}"]
    for name, swap in instances:
        tag = f"{name}_{swap}"
        control += [f"  let mid_{tag} = (low_{tag} + high_{tag})/2", f"  alter Vsense_{tag} dc = mid_{tag}"]
    control.append(f"  tran {STEP} {STOP}")
    control += [f"  meas tran at_{name}_{swap} find v(out_{name}_{swap}) at={DECIDED_AT}" for name, swap in instances]
    control += ["  set outputs = ( " + " ".join(f'"$&at_{name}_{swap}"' for name, swap in instances) + " )",
                "  destroy all", "  setplot const"]
    for index, (name, swap) in enumerate(instances, 1):
        tag = f"{name}_{swap}"
        control += [f"  let at_{tag} = $outputs[{index}]", f'  echo "trip {name} {swap} $&mid_{tag} $&at_{tag}"',
                    f"  if at_{tag} > half", f"    let high_{tag} = mid_{tag}", "  else",
                    f"    let low_{tag} = mid_{tag}", "  end", f"  unlet at_{tag}"]
    control += ["  let step = step + 1", "end", ".endc"]
    return "\n".join(parts) + "\n" + "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def read_trips(log, vdd):
    """Trip point of every comparator with swap off and on, from the bisection's decisions.

    A line reads 'trip NAME SWAP LEVEL OUT'. An output within 30 % of the supply from mid-rail has not
    decided, and raises, as does a line that does not parse or a comparator whose decisions do not turn once.
    """
    groups = {}
    for line in log.splitlines():
        if not line.startswith("trip"):
            continue
        match = TRIP.match(line)
        if not match:
            raise copies.MismatchError(f"garbled trip line: {line!r}")
        name, swap, level, output = match.groups()
        try:
            level, output = float(level), float(output)
        except ValueError:
            raise copies.MismatchError(f"garbled trip line: {line!r}") from None
        if not (np.isfinite(level) and np.isfinite(output)):
            raise copies.MismatchError(f"garbled trip line: {line!r}")
        if abs(output - vdd / 2) < 0.3 * vdd:
            raise copies.MismatchError(f"the comparator did not decide: {line!r}")
        levels, decisions = groups.setdefault((name, swap), ([], []))
        levels.append(level)
        decisions.append(int(output > vdd / 2))
    if not groups:
        raise copies.MismatchError("the log holds no trip decision")
    trips = {}
    for key, (levels, decisions) in groups.items():
        try:
            trips[key] = offset.threshold(levels, decisions)
        except offset.DecisionError as error:
            raise copies.MismatchError(f"comparator {key[0]} with swap {key[1]}: {error}") from None
    return trips


def comparator_errors(trips, names, vdd):
    """Per comparator: the offset that swap averaging cancels and the one it leaves, in volts, and the
    resistance error that the latter causes, in percent.

    The logic sums the codes of the two searches, so the calibrated pin sits at the mean of the two trip points.
    A pin or midpoint that is off VDDQ/2 by e sets the leg against 240 ohm wrong by 4 e/VDDQ.
    """
    found = {}
    for name in names:
        missing = [swap for swap in SWAPS if (name, swap) not in trips]
        if missing:
            raise copies.MismatchError(f"comparator {name} has no trip point with swap {' or '.join(missing)}")
        off, on = trips[(name, "off")], trips[(name, "on")]
        left = (off + on) / 2 - vdd / 2
        found[name] = {"raw": (off - on) / 2, "left": left, "error_pct": 400 * left / vdd}
    return found


def check_probe(probe, nominal, shift):
    """The probe's raw offset must move by minus the shift, and its averaged offset stay put, within PROBE_TOLERANCE
    of the shift."""
    moved = probe["raw"] - nominal["raw"]
    kept = probe["left"] - nominal["left"]
    if abs(moved / -shift - 1) > PROBE_TOLERANCE or abs(kept) > PROBE_TOLERANCE * abs(shift):
        raise copies.MismatchError(f"a {shift * 1e3:+.1f} mV threshold shift on the comparator's inp device moved its "
                                   f"raw offset by {moved * 1e3:+.3f} mV and its averaged offset by {kept * 1e3:+.3f} mV")


# Legs

# The PU replicas at the pin and over the PD replica, the PD replica, then the driver's PU legs 1 to 6 (the ODT),
# its PU leg 7 and its seven PD legs, each as (leaf, legs merged in it)
LEG_COPIES = {"pu_zq": ("pu_leg", 1), "pu_ref": ("pu_leg", 1), "pd_ref": ("pd_leg", 1),
              "pu_odt": ("pu_leg", 6), "pu_top": ("pu_leg", 1), "pd_drv": ("pd_leg", 7)}
DRIVER_LEGS = 7
# A nominal copy must match its own replica to within this ratio, whatever its legs
NOMINAL_MATCH = 1e-4


def nominal_codes(rows):
    """The PU and PD codes whose nominal legs lie nearest 240 ohm, from the rows of the legs bench's code table."""
    if rows["pu"].size != impedance.CODES:
        raise copies.MismatchError(f"the leg table has {rows['pu'].size} rows, not {impedance.CODES}")
    pu_table = impedance.leg_ohms(rows["vddq"] - rows["pad"], rows["pu"])
    pd_table = impedance.leg_ohms(rows["pad"], -rows["pd"])
    return impedance.nearest_code(pu_table, TARGET), impedance.nearest_code(pd_table, TARGET)


def code_table_deck():
    """The legs bench's code table, each operating point found by source stepping."""
    deck = code_deck()
    if deck.count(".control\n") != 1:
        raise copies.MismatchError("the code table deck has no single control block")
    return deck.replace(".control\n", f"{copies.SOURCE_STEPPING}\n.control\n")


def leg_tags(seeds):
    return [f"s{seed}" for seed in seeds] + ["nominal"]


def legs_deck(netlist, seeds, pu_code, pd_code):
    """Replica and driver legs of every seed, each drawn on its own, and a nominal set, with every pad held at
    VDDQ/2, in one operating point."""
    fixed = {(cell, legs): copies.fixed_legs(netlist, cell, legs) for cell, legs in LEG_COPIES.values()}
    parts = [f"* mismatch bench, replica and driver legs at codes {pu_code} and {pd_code}\n{spice.header()}"]
    for seed in seeds:
        parts += [mismatch.draw(fixed[(cell, legs)], cell, f"{copy}_s{seed}", seed)[0]
                  for copy, (cell, legs) in LEG_COPIES.items()]
    parts += [copies.plain(fixed[(cell, legs)], cell, f"{copy}_nominal") for copy, (cell, legs) in LEG_COPIES.items()]

    lines = ["Vq vddq 0 {vdd}", "Von on_src 0 {vdd}", "Ron on_src on 1k", code_sources("cu", pu_code),
             code_sources("cd", pd_code)]
    names = [f"{copy}_{tag}" for tag in leg_tags(seeds) for copy in LEG_COPIES]
    for tag in leg_tags(seeds):
        for copy, (cell, _) in LEG_COPIES.items():
            codes = code_nets("cu" if cell == "pu_leg" else "cd")
            lines += [f"X{copy}_{tag} on {codes} pad_{copy}_{tag} vddq 0 {cell}_{copy}_{tag}",
                      f"Vpad_{copy}_{tag} pad_{copy}_{tag} 0 {{vdd/2}}"]
    lines += [copies.GMIN_STEPPING, ".control", "op"] + [f"let i_{name} = i(Vpad_{name})" for name in names]
    lines += [f"print i_{name}" for name in names] + [".endc"]
    return "\n".join(parts) + "\n" + "\n".join(lines) + "\n"


def leg_errors(log, seeds, vdd):
    """Per seed, the resistance error in percent of the driver PU, the ODT and the driver PD against the
    replicas that set their codes.

    The PU replica at the pin is held to the bench resistor, the PD replica to the PU replica over it, and
    each driver leg takes the replica's code, so the driver PD carries both ratios.
    """
    half = vdd / 2
    names = [f"{copy}_{tag}" for tag in leg_tags(seeds) for copy in LEG_COPIES]
    currents = spice.measures(log, [f"i_{name}" for name in names])
    found = {}
    for tag in leg_tags(seeds):
        ohms = {}
        for copy, (cell, legs) in LEG_COPIES.items():
            current = currents[f"i_{copy}_{tag}"]
            across, through = (vdd - half, current) if cell == "pu_leg" else (half, -current)
            ohms[copy] = float(impedance.leg_ohms([across], [through])[0]) * legs
        driver_pu = DRIVER_LEGS / (LEG_COPIES["pu_odt"][1] / ohms["pu_odt"] + LEG_COPIES["pu_top"][1] / ohms["pu_top"])
        found[tag] = {
            "pu": 100 * (driver_pu / ohms["pu_zq"] - 1),
            "odt": 100 * (ohms["pu_odt"] / ohms["pu_zq"] - 1),
            "pd": 100 * (ohms["pu_ref"] / ohms["pu_zq"] * ohms["pd_drv"] / ohms["pd_ref"] - 1),
        }
    nominal = found.pop("nominal")
    if any(abs(value) > 100 * NOMINAL_MATCH for value in nominal.values()):
        raise copies.MismatchError(f"nominal legs differ from their replicas: {nominal}")
    return found
