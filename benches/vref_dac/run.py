"""Vref DAC and buffer bench"""

import os
import sys

import numpy as np

from measure import spice, steps

CODES = 64
BITS = 6
SOURCE_OHM = 1000
LOAD = "100f"
TOLERANCE = 1e-3
STEP_AT = 2e-9
RETURN_AT = 42e-9
STOP = 82e-9
EDGE = "20p"

# Eight rx_preamp inm gates at 5 fF each and 60 fF of wire stand in for the real receivers.
CIRCUIT = f"""
Vddq vddq 0 {{vdd}}
Vdd vdd 0 {{vdd}}
{{drivers}}
Xdac {" ".join(f"code{bit}" for bit in reversed(range(BITS)))} dac_out vddq 0 vref_dac
Xbuf dac_out vref vdd 0 vref_buf
Cload vref 0 {LOAD}
"""


def source_resistors():
    return "\n".join(f"Rcode{bit} drive{bit} code{bit} {SOURCE_OHM}" for bit in range(BITS))


def sweep_deck(folder):
    # Each bit is a 0 or 1 source scaled to {vdd}, so alter can set a code and leave the supply alone.
    drivers = [source_resistors()]
    for bit in range(BITS):
        drivers.append(f"Vbit{bit} bit{bit} 0 0")
        drivers.append(f"Edrive{bit} drive{bit} 0 bit{bit} 0 {{vdd}}")
    control = ["set appendwrite"]
    for code in range(CODES):
        control += [f"alter Vbit{bit} dc = {code >> bit & 1}" for bit in range(BITS)]
        control += ["op", f"let code = {code}", "let level = v(vref)", "let input = v(dac_out)", "let supply = -i(Vddq)",
                    f"wrdata {folder}/sweep.txt code level input supply", "destroy"]
    return (
        "* vref_dac static levels\n" + spice.header()
        + CIRCUIT.replace("{drivers}", "\n".join(drivers))
        + ".control\n" + "\n".join(control) + "\n.endc\n"
    )


def static_levels(path):
    # Put the rows in code order, so a missing or repeated code raises.
    _, columns = spice.read_wrdata(path, ["code", "level", "input", "supply"])
    if len(columns["code"]) != CODES:
        raise spice.SimulationError(f"the sweep wrote {len(columns['code'])} levels, not {CODES}")
    return [steps.in_code_order(zip(columns["code"], columns[name]), CODES) for name in ("level", "input", "supply")]


def step_deck(folder):
    # Drive every bit from 0 to 1 and back with real edges, a full-scale step each way.
    ramp = f"PWL(0 0 {STEP_AT} 0 {{{STEP_AT}+{EDGE}}} {{vdd}} {RETURN_AT} {{vdd}} {{{RETURN_AT}+{EDGE}}} 0)"
    drivers = [f"Vdrive{bit} drive{bit} 0 {ramp}" for bit in range(BITS)] + [source_resistors()]
    return (
        "* vref_dac full-scale step\n" + spice.header()
        + CIRCUIT.replace("{drivers}", "\n".join(drivers))
        + f"""
.tran 5p {STOP}
.control
run
wrdata {folder}/step.txt v(vref)
.endc
"""
    )


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.run_folder().resolve()

    # Sweep every code
    print(f"vref_dac {corner}: static sweep of {CODES} codes at VDDQ {vdd} V", flush=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    spice.run(sweep_deck(folder), folder, "sweep")
    vref, dac, supply = static_levels(folder / "sweep.txt")
    ladder = float(np.max(supply))

    # Find range, steps and offset
    low, high = steps.span(vref)
    step_max, step_min = steps.worst_steps(vref)
    offset = vref - dac
    worst_offset = offset[np.argmax(np.abs(offset))]
    nearest = int(np.argmin(np.abs(vref / vdd - 0.74)))
    print(f"vref_dac {corner}: code {nearest} is nearest 0.74 VDDQ at {vref[nearest] / vdd:.4f} VDDQ", flush=True)

    # Step full scale and back
    print(f"vref_dac {corner}: code step 0 to 63 and back", flush=True)
    spice.run(step_deck(folder), folder, "step")
    time, waves = spice.read_wrdata(folder / "step.txt", ["vref"])
    rise = time < RETURN_AT
    settle_up = steps.settling_time(time[rise], waves["vref"][rise], STEP_AT, vref[-1], TOLERANCE)
    settle_down = steps.settling_time(time, waves["vref"], RETURN_AT, vref[0], TOLERANCE)
    print(f"vref_dac {corner}: settled in {settle_up * 1e9:.2f} ns up and {settle_down * 1e9:.2f} ns down", flush=True)

    # Report the figures
    print(f"low_frac = {low / vdd:.5f}")
    print(f"high_frac = {high / vdd:.5f}")
    print(f"step_max_mv = {step_max * 1e3:.4f}")
    print(f"step_min_mv = {step_min * 1e3:.4f}")
    print(f"settle_ns = {max(settle_up, settle_down) * 1e9:.3f}")
    print(f"ladder_ua = {ladder * 1e6:.3f}")
    print(f"offset_mv = {worst_offset * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"vref_dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
