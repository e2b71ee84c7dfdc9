"""Leg impedance and pre-driver edges"""

import os
import re
import sys

import numpy as np

from measure import impedance, spice

TARGET = 240.0
CODES = impedance.CODES
BITS = 7
UI = 125e-12
PATTERN = "0100110111000101101100101"
SWEEP = (0.3, 0.7, 0.01)
CODE_FILE = "legs_codes.txt"
CODE_COLUMNS = {"pu": "i(vpu)", "pd": "i(vpd)", "pad": "v(padu)", "vddq": "v(vddq)"}
MODE_FILE = "legs_modes.txt"
MODES = {
    "drive_pu": {"drv_en": 1, "odt_en": 0, "dout": 1},
    "drive_pd": {"drv_en": 1, "odt_en": 0, "dout": 0},
    "odt_high": {"drv_en": 0, "odt_en": 1, "dout": 1},
    "odt_low": {"drv_en": 0, "odt_en": 1, "dout": 0},
}


def code_nets(prefix):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(BITS)))


def code_sources(prefix, code=0):
    """Static code levels through 1 kohm, as the register outputs drive them."""
    lines = []
    for bit in range(BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def dc_circuit(pu_code=0, pd_code=0):
    return f"""{spice.header()}
vq vddq 0 {{vdd}}
von on_src 0 {{vdd}}
ron on_src on 1k
{code_sources("cu", pu_code)}
{code_sources("cd", pd_code)}
xpu on {code_nets("cu")} padu vddq 0 pu_leg
xpd on {code_nets("cd")} padd vddq 0 pd_leg
vpu padu 0 0
vpd padd 0 0
.csparam vq={{vdd}}
"""


def code_deck():
    """Both legs at half VDDQ, one operating point for every code, appended row by row to one file."""
    lines = [".control", "set appendwrite", "let half = vq/2", "alter vpu dc = $&half", "alter vpd dc = $&half"]
    for code in range(CODES):
        for bit in range(BITS):
            level = "$&vq" if code >> bit & 1 else "0"
            lines += [f"alter vcu{bit} dc = {level}", f"alter vcd{bit} dc = {level}"]
        lines += ["op", f"wrdata {CODE_FILE} {' '.join(CODE_COLUMNS.values())}"]
    lines.append(".endc")
    return f"* legs code table\n{dc_circuit()}" + "\n".join(lines) + "\n"


def sweep_deck(pu_code, pd_code):
    start, stop, step = SWEEP
    return f"""* legs pad sweep
{dc_circuit(pu_code, pd_code)}
.control
dc vpu {start} {stop} {step}
wrdata legs_pu_sweep.txt i(vpu)
dc vpd {start} {stop} {step}
wrdata legs_pd_sweep.txt i(vpd)
.endc
"""


def pattern_source(name, node, bits, edge=20e-12):
    points = ["0 0"]
    level = "0"
    for index, bit in enumerate(bits):
        new = "{vdd}" if bit == "1" else "0"
        if new != level:
            start = index * UI
            points += [f"{start:.4e} {level}", f"{start + edge:.4e} {new}"]
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def run_end(bit):
    """The time at which the source leaves the longest run of this bit, where the pad has settled longest."""
    longest = max((match for match in re.finditer(f"{bit}+", PATTERN[1:])), key=lambda match: len(match.group()))
    return (longest.end() + 1) * UI


def slice_circuit(pu_code, pd_code):
    """The pre-driver with its 7 pull-up and 7 pull-down legs on one pad, as the slice has them."""
    legs = []
    for index in range(1, 8):
        enable = "pu_on_a" if index < 7 else "pu_on_b"
        legs.append(f"xpu{index} {enable} {code_nets('cu')} pad vddq 0 pu_leg")
        legs.append(f"xpd{index} pd_on {code_nets('cd')} pad vddq 0 pd_leg")
    return f"""{code_sources("cu", pu_code)}
{code_sources("cd", pd_code)}
xpre dout drv_en odt_en pu_on_a pu_on_b pd_on vddq 0 tx_predrv
""" + "\n".join(legs) + "\n"


def mode_deck(pu_code, pd_code):
    """The whole pad held at half VDDQ in each write and read state."""
    lines = [".control", "set appendwrite", "let half = vq/2", "alter vpad dc = $&half"]
    for mode in MODES.values():
        for pin, state in mode.items():
            lines.append(f"alter v{pin} dc = {'$&vq' if state else '0'}")
        lines += ["op", f"wrdata {MODE_FILE} i(vpad) v(pad) v(vddq)"]
    lines.append(".endc")
    sources = "\n".join(f"v{pin} {pin}_src 0 0\nr{pin} {pin}_src {pin} 1k" for pin in ("dout", "drv_en", "odt_en"))
    return f"""* legs pad modes
{spice.header()}
vq vddq 0 {{vdd}}
{sources}
{slice_circuit(pu_code, pd_code)}
vpad pad 0 0
.csparam vq={{vdd}}
""" + "\n".join(lines) + "\n"


def edge_deck(pu_code, pd_code):
    """Pre-driver with its full load of 7 pull-up and 7 pull-down legs on one pad, writing a data pattern."""
    stop = (len(PATTERN) + 1) * UI
    meas = []
    for net in ("pu_on_a", "pu_on_b", "pd_on"):
        for count in (1, 2):
            meas.append(f".meas tran {net}_rise{count} trig v({net}) val={{0.2*vdd}} rise={count} "
                        f"targ v({net}) val={{0.8*vdd}} rise={count}")
            meas.append(f".meas tran {net}_fall{count} trig v({net}) val={{0.8*vdd}} fall={count} "
                        f"targ v({net}) val={{0.2*vdd}} fall={count}")

    # Dead time between the enables, at half swing
    meas.append(".meas tran dead_up trig v(pd_on) val={0.5*vdd} fall=2 targ v(pu_on_a) val={0.5*vdd} rise=2")
    meas.append(".meas tran dead_down trig v(pu_on_a) val={0.5*vdd} fall=2 targ v(pd_on) val={0.5*vdd} rise=2")

    # Pad delay from the data source, at the POD mid level
    for way in ("rise", "fall"):
        meas.append(f".meas tran pad_{way} trig v(dout) val={{0.5*vdd}} {way}=2 targ v(pad) val={{0.74*vdd}} {way}=2")
    meas.append(f".meas tran pad_high find v(pad) at={run_end('1'):.4e}")
    meas.append(f".meas tran pad_low find v(pad) at={run_end('0'):.4e}")
    return f"""* legs pre-driver edges
{spice.header()}
vq vddq 0 {{vdd}}
{pattern_source("vdata", "dout_src", PATTERN)}
rdata dout_src dout 1k
ven en_src 0 {{vdd}}
ren en_src drv_en 1k
vodt odt_src 0 0
rodt odt_src odt_en 1k
{slice_circuit(pu_code, pd_code)}
* pad and far-end termination
cpad pad 0 {{200f*cscale}}
rterm pad vddq 40
.tran 0.5p {stop:.4e}
{chr(10).join(meas)}
"""


def main():
    folder = spice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"legs bench at corner {corner}, run folder {folder}")

    # Code table at half VDDQ
    print(f"running {CODES} codes on one pull-up and one pull-down leg")
    (folder / CODE_FILE).unlink(missing_ok=True)
    spice.run(code_deck(), folder, "legs_codes")
    _, rows = spice.read_wrdata(folder / CODE_FILE, list(CODE_COLUMNS))
    if rows["pu"].size != CODES:
        raise spice.SimulationError(f"{CODE_FILE} has {rows['pu'].size} rows, not {CODES}")
    vq = float(np.mean(rows["vddq"]))
    pu_table = impedance.leg_ohms(rows["vddq"] - rows["pad"], rows["pu"])
    pd_table = impedance.leg_ohms(rows["pad"], -rows["pd"])
    np.savetxt(folder / "legs_table.txt", np.column_stack([np.arange(CODES), pu_table, pd_table]),
               fmt=["%d", "%.6g", "%.6g"], header="code pu_ohm pd_ohm")
    print(f"pull-up {pu_table[1]:.1f} to {pu_table[-1]:.2f} ohm, pull-down {pd_table[1]:.1f} to {pd_table[-1]:.2f} ohm")

    # Codes nearest 240 ohm
    pu_code = impedance.nearest_code(pu_table, TARGET)
    pd_code = impedance.nearest_code(pd_table, TARGET)
    figures = {
        "pu_code": pu_code,
        "pd_code": pd_code,
        "pu_ohm_at_code": pu_table[pu_code],
        "pd_ohm_at_code": pd_table[pd_code],
        "pu_step_pct_max": impedance.step_pct_max(pu_table, pu_code),
        "pd_step_pct_max": impedance.step_pct_max(pd_table, pd_code),
    }

    # Pad sweep at the chosen codes
    print(f"sweeping the pads from {SWEEP[0]} to {SWEEP[1]} V at codes {pu_code} and {pd_code}")
    spice.run(sweep_deck(pu_code, pd_code), folder, "legs_sweep")
    pad, columns = spice.read_wrdata(folder / "legs_pu_sweep.txt", ["i"])
    figures["pu_linearity_pct"] = impedance.linearity_pct(vq - pad, columns["i"], pu_table[pu_code])
    pad, columns = spice.read_wrdata(folder / "legs_pd_sweep.txt", ["i"])
    figures["pd_linearity_pct"] = impedance.linearity_pct(pad, -columns["i"], pd_table[pd_code])

    # Driver and ODT states
    print("holding the pad at half VDDQ in the write and read states")
    (folder / MODE_FILE).unlink(missing_ok=True)
    spice.run(mode_deck(pu_code, pd_code), folder, "legs_modes")
    _, rows = spice.read_wrdata(folder / MODE_FILE, ["i", "pad", "vddq"])
    if rows["i"].size != len(MODES):
        raise spice.SimulationError(f"{MODE_FILE} has {rows['i'].size} rows, not {len(MODES)}")
    state = dict(zip(MODES, range(len(MODES))))
    pulls = [state["drive_pu"], state["odt_high"], state["odt_low"]]
    up = impedance.leg_ohms(rows["vddq"][pulls] - rows["pad"][pulls], rows["i"][pulls])
    down = impedance.leg_ohms(rows["pad"][[state["drive_pd"]]], -rows["i"][[state["drive_pd"]]])
    figures["drive_pu_ohm"] = up[0]
    figures["drive_pd_ohm"] = down[0]
    figures["odt_ohm_data_high"] = up[1]
    figures["odt_ohm_data_low"] = up[2]

    # Pre-driver transient
    print(f"running the pre-driver with 7 + 7 legs, {len(PATTERN)} bits at 8 Gb/s")
    text = spice.run(edge_deck(pu_code, pd_code), folder, "legs_edges")
    edges = [f"{net}_{way}{count}" for net in ("pu_on_a", "pu_on_b", "pd_on") for way in ("rise", "fall")
             for count in (1, 2)]
    found = spice.measures(text, edges + ["dead_up", "dead_down", "pad_rise", "pad_fall", "pad_high", "pad_low"])
    figures["predrv_edge_ps"] = max(found[name] for name in edges) * 1e12
    figures["predrv_dead_ps"] = min(found["dead_up"], found["dead_down"]) * 1e12
    figures["pad_rise_ps"] = found["pad_rise"] * 1e12
    figures["pad_fall_ps"] = found["pad_fall"] * 1e12
    figures["pad_high_v"] = found["pad_high"]
    figures["pad_low_v"] = found["pad_low"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, impedance.ImpedanceError) as error:
        print(f"legs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
