"""Byte clock load bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.lane.common import powered, statics
from measure import delay, spice

ROOT = Path(__file__).resolve().parents[2]

PERIOD = 250e-12
DQS_EDGE = 40e-12
DRIVER_OHMS = 34
# At tt a 3 ps cap moved edge_error_ps from 0.200 to 0.138 ps and edge_ps from 14.96 to 15.14 ps, and Gear
# integration took more iterations than the trapezoidal rule
STEP = 2e-12
DQS_PER_BYTE = 8

# Supplies and static levels ramp up from 0 V over POWER_UP, because the kit flops have no usable
# operating point. The ramp is shorter than the lane's, because nothing is measured before DQS starts.
POWER_UP = 0.2e-9
RESET_RELEASE = 0.25e-9
DQS_START = 0.25e-9
SETTLE_PERIODS = 3
MEASURED_PERIODS = 3
TAIL = 50e-12

# ODT pull-up code nearest 240 ohm per leg, from the legs bench at each corner
ODT_CODE = {"tt": 65, "ss": 81, "ff": 53}
COARSE, FINE = 1, 64

# Static pad 30 mV above Vref, so that both slicer branches discharge before the latch resolves
PAD_ABOVE_VREF = 0.03

CLOCKS = ("clk_even", "clk_odd")
PROBES = ("clk_even", "clk_odd", "rclk")


class ClockLoadError(RuntimeError):
    pass


# Netlist text

def joined(text):
    """Netlist text with every continuation line joined to the line before it."""
    return re.sub(r"\n\+", " ", text)


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined(text))
    if not match:
        raise ClockLoadError(f"no subcircuit {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def stand_ins(text):
    """The dq_clock_load instance lines of dqs_path, each of which must sit on the byte's clock nets."""
    found = [line for line in joined(text).splitlines()
             if re.match(r"(?i)^x\S*\s", line) and [word for word in line.split() if "=" not in word][-1].lower()
             == "dq_clock_load"]
    for line in found:
        nodes = [word.lower() for word in line.split() if "=" not in word][1:-1]
        if nodes != ["clk_even", "clk_odd", "rclk", "vdd", "vss"]:
            raise ClockLoadError(f"a stand-in is not on the byte's clock nets: {line}")
    return found


def stood_for(line):
    """How many DQs one stand-in instance carries (its dqs parameter, 1 if not given)."""
    match = re.search(r"(?i)\sdqs\s*=\s*(\S+)", line)
    if not match:
        return 1
    value = match.group(1).strip("{}'\"")
    if not value.isdigit() or int(value) < 1:
        raise ClockLoadError(f"a stand-in's dqs is not a whole number: {line}")
    return int(value)


def leaves(text):
    """Subcircuits that the netlist's instances name, other than the stand-in."""
    models = {[word for word in line.split() if "=" not in word][-1].lower()
              for line in joined(text).splitlines() if re.match(r"(?i)^x\S*\s", line)}
    return models - {"dq_clock_load"}


def without_stand_ins(text, name):
    """dqs_path renamed to NAME, with its stand-ins taken out."""
    removed = set(stand_ins(text))
    lines = [line for line in joined(text).splitlines() if line not in removed]
    body = "\n".join(lines) + "\n"
    body = re.sub(r"(?im)^(\.subckt\s+)dqs_path(\s)", rf"\g<1>{name}\2", body)
    return re.sub(r"(?im)^\.ends\s+dqs_path\s*$", f".ends {name}", body)


def bench_net(port, nets):
    """The bench net on a subcircuit port, by its name; an unknown port stops the bench."""
    key = port.lower()
    if key in nets:
        return nets[key]
    bit = re.match(r"^(pu_code|coarse|fine)\[(\d+)\]$", key)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    raise ClockLoadError(f"the bench does not know what to put on port {port}")


def dqs_source(name, node, stop, inverted):
    """One leg of the DQS pair: static until DQS_START, then toggling with linear edges."""
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    points = ["0 0", f"{POWER_UP:.6g} {low}"]
    level, at = low, DQS_START
    while at < stop:
        other = high if level == low else low
        points.append(f"{at - DQS_EDGE / 2:.6g} {level} {at + DQS_EDGE / 2:.6g} {other}")
        level, at = other, at + PERIOD / 2
    return f"{name} {node} 0 PWL({' '.join(points)})"


def deck(case, path_name, path_ports, receiver_ports, real, corner, stop, record):
    lines = [f"* clock_load bench, case {case}", spice.header().rstrip(), ".options klu"]
    lines += [f'.include "{ROOT / "netlist" / name}"' for name in ("dq_clock_load.spice", "dq_rx.spice")]
    lines.append(f'.include "{path_name[1]}"')

    # Supplies
    lines += [f"Vvdd vdd 0 {powered('{vdd}', POWER_UP)}", f"Vvddq vddq 0 {powered('{vdd}', POWER_UP)}"]

    # Static codes, reset released before DQS starts
    levels = {"odt_on": 1}
    levels.update({f"pu_code{k}": ODT_CODE[corner] >> k & 1 for k in range(7)})
    levels.update({f"coarse{k}": COARSE >> k & 1 for k in range(2)})
    levels.update({f"fine{k}": FINE >> k & 1 for k in range(7)})
    lines += statics(levels, POWER_UP)
    lines += [f"Vrst s_rst 0 PWL(0 0 {POWER_UP:.6g} {{vdd}} {RESET_RELEASE - 10e-12:.6g} {{vdd}} "
              f"{RESET_RELEASE + 10e-12:.6g} 0)", "Rrst s_rst rst 200"]

    # DQS pair through the DRAM driver's impedance
    for leg, inverted in (("t", False), ("c", True)):
        lines.append(dqs_source(f"Vdqs_{leg}", f"s_dqs_{leg}", stop, inverted))
        lines.append(f"Rdqs_{leg} s_dqs_{leg} dqs_{leg} {DRIVER_OHMS}")

    # Byte DQS path
    nets = {name: name for name in ("dqs_t", "dqs_c", "odt_on", "rst", "clk_even", "clk_odd", "rclk", "vdd", "vddq")}
    nets["vss"] = "0"
    lines.append(f"Xdqs {' '.join(bench_net(port, nets) for port in path_ports)} {path_name[0]}")

    # Static pad and Vref shared by the real DQs
    lines += [f"Vvref s_vref 0 {powered('{0.74*vdd}', POWER_UP)}", "Rvref s_vref vref 100",
              f"Vpad s_pad 0 {powered(f'{{0.74*vdd+{PAD_ABOVE_VREF}}}', POWER_UP)}", "Rpad s_pad pad 40"]

    # Real DQs, the first through probes on its clock pins
    for clock in PROBES:
        lines.append(f"Vprobe_{clock} {clock} dq0_{clock} 0")
    for k in range(real):
        nets = {"pad": "pad", "vref": "vref", "vdd": "vdd", "vss": "0"}
        nets.update({clock: f"dq0_{clock}" if k == 0 else clock for clock in PROBES})
        pins = []
        for port in receiver_ports:
            key = port.lower()
            if key.startswith("trim_"):
                pins.append("0")
            elif re.match(r"^q\[\d+\]$", key):
                pins.append(f"dq{k}_q{key[2:-1]}")
            else:
                pins.append(bench_net(port, nets))
        lines.append(f"Xdq{k} {' '.join(pins)} dq_rx")

    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", ".control", "save " + " ".join(record), "run",
              f"wrdata case_{case.lower()}.dat " + " ".join(record), ".endc"]
    return "\n".join(lines) + "\n.end\n"


# Measures

def clock_edges(time, wave, vdd, start):
    """Per clock and direction: middle crossings, and the 20-80 % edges' end times and durations."""
    edges = {}
    for rising in (True, False):
        middle = delay.crossings(time, wave, vdd / 2, rising)
        begin, end = delay.transitions(time, wave, 0.2 * vdd, 0.8 * vdd, rising)
        keep = end > start
        edges[rising] = (middle[middle > start], end[keep], end[keep] - begin[keep])
        if len(edges[rising][0]) < MEASURED_PERIODS - 1 or keep.sum() < MEASURED_PERIODS - 1:
            raise ClockLoadError(f"only {keep.sum()} whole 20-80 % edges after {start * 1e9:.2f} ns")
    return edges


def main():
    folder = spice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in ODT_CODE or "SIGNOFF_VDD" not in os.environ:
        raise ClockLoadError(f"no ODT code or supply for corner '{corner}'; run this bench through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text() if os.environ.get("SIGNOFF_NETLIST") else ""
    path_text = (ROOT / "netlist/dqs_path.spice").read_text()
    receiver_text = (ROOT / "netlist/dq_rx.spice").read_text()

    # Every leaf of the byte path and the receiver must come from the run's netlist
    for cell in sorted(leaves(path_text) | leaves(receiver_text)):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist):
            raise ClockLoadError(f"the run's netlist lacks {cell}")

    # Byte path with and without its stand-ins
    count = sum(stood_for(line) for line in stand_ins(path_text))
    if count != DQS_PER_BYTE - 1:
        raise ClockLoadError(f"dqs_path's stand-ins carry {count} DQs, not {DQS_PER_BYTE - 1}")
    bare = folder / "dqs_path_bare.spice"
    bare.write_text(f"* dqs_path without its stand-ins\n{without_stand_ins(path_text, 'dqs_path_bare')}")
    path_ports = subckt_ports(path_text, "dqs_path")
    receiver_ports = subckt_ports(receiver_text, "dq_rx")

    stop = DQS_START + (SETTLE_PERIODS + MEASURED_PERIODS) * PERIOD + TAIL
    start = DQS_START + SETTLE_PERIODS * PERIOD
    names = ["clk_even", "clk_odd", "rclk"] + [f"i_{clock}" for clock in PROBES]
    record = ["v(clk_even)", "v(clk_odd)", "v(rclk)"] + [f"i(vprobe_{clock})" for clock in PROBES]
    print(f"clock_load at {corner}: DQS {PERIOD * 1e12:.0f} ps from {DQS_START * 1e9:.2f} ns, coarse {COARSE} "
          f"fine {FINE}, ODT code {ODT_CODE[corner]}, edges measured from {start * 1e9:.2f} to {stop * 1e9:.2f} ns",
          flush=True)

    # Case A: eight real DQs; case B: one real DQ and dqs_path's own stand-ins
    runs = {}
    for case, path_name, real in (("A", ("dqs_path_bare", bare), DQS_PER_BYTE),
                                  ("B", ("dqs_path", ROOT / "netlist/dqs_path.spice"), 1)):
        print(f"case {case}: {real} real DQs, {DQS_PER_BYTE - real} stand-ins", flush=True)
        text = deck(case, path_name, path_ports, receiver_ports, real, corner, stop, record)
        spice.run(text, folder, f"case_{case.lower()}")
        time, waves = spice.read_wrdata(folder / f"case_{case.lower()}.dat", names)
        runs[case] = (time, waves, {clock: clock_edges(time, waves[clock], vdd, start) for clock in CLOCKS})
        used = os.times()
        print(f"case {case} done, CPU time so far {used.children_user + used.children_system:.0f} s", flush=True)

    # Differences between the cases, edge by edge
    # Both cases see the same DQS sources, so the shift of an edge is the change in its delay.
    delays, edges = {}, {}
    for clock in CLOCKS:
        for rising in (True, False):
            label = f"{clock} {'rising' if rising else 'falling'}"
            middle_a, end_a, duration_a = runs["A"][2][clock][rising]
            middle_b, end_b, duration_b = runs["B"][2][clock][rising]
            delays[label] = delay.worst_change(middle_a, middle_a, middle_b, middle_b, PERIOD / 4)
            edges[label] = delay.worst_change(end_a, duration_a, end_b, duration_b, PERIOD / 4)
            print(f"{label}: 20-80 % edge {np.max(duration_a) * 1e12:.2f} ps real, {np.max(duration_b) * 1e12:.2f} ps "
                  f"with stand-ins; worst shift {delays[label] * 1e12:.3f} ps, edge change {edges[label] * 1e12:.3f} ps",
                  flush=True)
    delay_at, delay_error = delay.worst(delays)
    edge_at, edge_error = delay.worst(edges)

    # Word clock, which no row holds
    words = [np.sort(np.concatenate([delay.crossings(runs[case][0], runs[case][1]["rclk"], vdd / 2, rising)
                                     for rising in (True, False)])) for case in ("A", "B")]
    words[0] = words[0][words[0] > RESET_RELEASE]
    rclk_shift = delay.worst_change(words[0], words[0], words[1], words[1], PERIOD)
    print(f"rclk: {len(words[0])} edges, worst shift {rclk_shift * 1e12:.3f} ps", flush=True)

    # Byte clock with real loads
    time, waves, found = runs["A"]
    own = {f"{clock} {'rising' if rising else 'falling'}": float(np.max(found[clock][rising][2]))
           for clock in CLOCKS for rising in (True, False)}
    slowest_at, slowest = delay.worst(own)
    shortfall = max(delay.plateau_shortfall(time, waves[clock], 0.0, vdd, start=start) for clock in CLOCKS)

    # Pin charge of one real DQ
    # rclk may have no whole edge in so short a run (ss), and no row needs its charge, so it is left out then.
    pins = {}
    for clock in PROBES:
        window = time > (start if clock != "rclk" else RESET_RELEASE)
        reach = PERIOD / 2 if clock == "rclk" else PERIOD / 4
        try:
            rising, falling = delay.edge_capacitance(time[window], waves[f"i_{clock}"][window], waves[clock][window],
                                                     vdd / 2, reach)
        except delay.DelayError as error:
            if clock != "rclk":
                raise
            print(f"rclk pin charge not measured: {error}", flush=True)
            continue
        pins[clock] = np.concatenate([rising, falling])
        print(f"{clock} pin of one DQ: " + ", ".join(
            f"{len(values)} {kind} edges at {np.mean(values) * 1e15:.3f} fF"
            for kind, values in (("rising", rising), ("falling", falling)) if len(values)), flush=True)

    print(f"worst delay change at {delay_at}, worst edge change at {edge_at}, slowest real edge at {slowest_at}")
    used = os.times()
    print(f"CPU time {used.user + used.children_user + used.children_system:.0f} s")

    print(f"delay_error_ps = {delay_error * 1e12:.4f}")
    print(f"edge_error_ps = {edge_error * 1e12:.4f}")
    print(f"edge_ps = {slowest * 1e12:.3f}")
    print(f"swing_shortfall_mv = {shortfall * 1e3:.3f}")
    print(f"rclk_shift_ps = {rclk_shift * 1e12:.4f}")
    for clock in pins:
        print(f"pin_{clock}_ff = {np.mean(pins[clock]) * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ClockLoadError, delay.DelayError, ValueError, KeyError, OSError) as error:
        print(f"clock_load bench failed: {error}", file=sys.stderr)
        sys.exit(1)
