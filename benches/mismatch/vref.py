"""Vref buffer offset under mismatch"""

from pathlib import Path

from benches.mismatch import copies
from measure import mismatch, spice

ROOT = Path(__file__).resolve().parents[2]
LEVEL = ROOT / "netlist/vref.spice"
CODE = 32
BITS = 6

# A known threshold shift on the buffer's input device checks the sign and size of the measurement
PROBE_SHIFT = 0.005
PROBE_TOLERANCE = 0.2


def copy_names(seeds):
    return [f"s{seed}" for seed in seeds] + ["nominal", "probe"]


def deck(netlist, seeds):
    """Every seed's byte Vref side by side, each with its own seeded buffer, and a nominal and a probe copy,
    at one DAC code, solved in one operating point."""
    level_text = LEVEL.read_text()
    parts = [f"* mismatch bench, Vref buffer at code {CODE}\n{spice.header()}"]
    for seed in seeds:
        parts.append(mismatch.draw(netlist, "vref_buf", f"s{seed}", seed)[0])
    parts.append(copies.plain(netlist, "vref_buf", "nominal"))
    text, shifted = copies.shifted(netlist, "vref_buf", "probe", "in", PROBE_SHIFT)
    if [kind for _, kind in shifted] != ["nmos"]:
        raise copies.MismatchError(f"the buffer input is not one NMOS device: {shifted}")
    parts.append(text)
    names = copy_names(seeds)
    parts += [copies.level(level_text, "vref", name, ["vref_buf"]) for name in names]

    # Supplies, code and the other DQs' pads at the POD mid level
    lines = ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "Vdd_load vdd_load 0 {vdd}",
             "Vpads pads_src 0 {0.74*vdd}", "Rpads pads_src pads 40"]
    for bit in range(BITS):
        level = "{vdd}" if CODE >> bit & 1 else "0"
        lines += [f"Vcode{bit} code{bit}_src 0 {level}", f"Rcode{bit} code{bit}_src code{bit} 1k"]
    code = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    lines += [f"Xvref_{name} {code} vref_{name} pads vdd vddq vdd_load 0 vref_{name}" for name in names]

    # Offsets at the operating point
    lines += [copies.SOURCE_STEPPING, ".control", "op"]
    lines += [f"let offset_{name} = v(vref_{name}) - v(xvref_{name}.vdac)" for name in names]
    lines += [f"print offset_{name}" for name in names]
    lines.append(".endc")
    return "\n".join(parts) + "\n" + "\n".join(lines) + "\n"


def offsets(log, seeds):
    """Buffer output against input for each seed, in volts, after checking the probe against the nominal copy."""
    found = spice.measures(log, [f"offset_{name}" for name in copy_names(seeds)])
    nominal, probe = found["offset_nominal"], found["offset_probe"]
    check_probe(probe - nominal, PROBE_SHIFT)
    return {seed: found[f"offset_s{seed}"] for seed in seeds}, nominal


def check_probe(moved, shift):
    """A lower threshold on the input NMOS must raise the output by the shift, within PROBE_TOLERANCE."""
    if abs(moved / shift - 1) > PROBE_TOLERANCE:
        raise copies.MismatchError(f"a {shift * 1e3:+.1f} mV threshold shift on the buffer input moved its offset by "
                                   f"{moved * 1e3:+.3f} mV")
