"""ZQ calibration bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.legs.run import BITS, code_nets, code_sources
from measure import impedance, spice

ROOT = Path(__file__).resolve().parents[2]
CODES = impedance.CODES
RESISTOR = 240.0
ENDS = {"low": 0.99, "high": 1.01}
TARGETS = {"pu": 34.0, "pd": 34.0, "odt": 40.0}
DRIVER_LEGS = 7
ODT_LEGS = 6

# Trip ramp of 80 strobes of 1 ns across +-8 mV around VDDQ/2, so 0.2 mV a strobe.
# The ramp strobes back to back, more often than the logic strobes the comparators.
RAMP_SPAN = 8e-3
STROBES = 80
RAMP_STEP = 2 * RAMP_SPAN / STROBES
PERIOD = 1e-9
# The pin's source resistance at balance, 240 ohm to VSS beside a 240 ohm leg to VDDQ
PIN_OHM = 120

TABLE_FILE = "zq_legs.txt"
TRIP_FILE = "zq_trip.txt"
CHECK_FILE = "zq_check.txt"
MODES = {
    "drive_pu": {"dout": 1, "drv_en": 1, "odt_en": 0},
    "drive_pd": {"dout": 0, "drv_en": 1, "odt_en": 0},
    "odt_low": {"dout": 0, "drv_en": 0, "odt_en": 1},
    "odt_high": {"dout": 1, "drv_en": 0, "odt_en": 1},
}


class BenchError(RuntimeError):
    pass


def table_deck():
    """The PU replica from VDDQ into the pin and the PD replica from the midpoint, both held at VDDQ/2, at every
    code in one run."""
    control = [".control", "set appendwrite", "let half = vq/2", "alter vpin dc = $&half", "alter vmid dc = $&half"]
    for code in range(CODES):
        for bit in range(BITS):
            level = "$&vq" if code >> bit & 1 else "0"
            control += [f"alter vcu{bit} dc = {level}", f"alter vcd{bit} dc = {level}"]
        control += ["op", f"wrdata {TABLE_FILE} i(vpin) i(vmid) v(pin) v(mid) v(vddq)"]
    control.append(".endc")
    return f"""* zq replica leg tables
{spice.header()}
vq vddq 0 {{vdd}}
{code_sources("cu")}
{code_sources("cd")}
xpu vddq {code_nets("cu")} pin vddq 0 pu_leg
xpd vddq {code_nets("cd")} mid vddq 0 pd_leg
vpin pin 0 0
vmid mid 0 0
.csparam vq={{vdd}}
""" + "\n".join(control) + "\n"


def trip_deck(start=-RAMP_SPAN, end=RAMP_SPAN):
    """Two comparators, swap off and swap on, strobed at 1 GHz on one slow ramp through the pin's resistance.

    The ramp runs from START to END about VDDQ/2 over one period more than its strobes, about RAMP_STEP a strobe.
    """
    strobes = round((end - start) / RAMP_STEP)
    if strobes < 2:
        raise BenchError(f"a ramp from {start * 1e3:+.2f} to {end * 1e3:+.2f} mV holds fewer than two strobes")
    stop = (strobes + 1) * PERIOD
    return f"""* zq_comp trip points
{spice.header()}
vd vdd 0 {{vdd}}
vramp ramp 0 pwl(0 {{vdd/2{start:+g}}} {stop:.6g} {{vdd/2{end:+g}}})
rpin ramp sense {PIN_OHM}
cpin sense 0 {{20f*cscale}}
vclk clk_src 0 pulse(0 {{vdd}} {PERIOD / 2:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})
rclk clk_src clk 100
vswap swap_src 0 {{vdd}}
rswap_on swap_src swap_on 1k
rswap_off swap_off 0 1k
xoff sense clk swap_off out_off vdd 0 zq_comp
xon sense clk swap_on out_on vdd 0 zq_comp
* one flop input of the logic on each output
cout_off out_off 0 {{1f*cscale}}
cout_on out_on 0 {{1f*cscale}}
.control
tran 5p {stop:.6g} 0 5p
wrdata {TRIP_FILE} v(clk) v(sense) v(out_off) v(out_on)
.endc
"""


def check_deck(codes):
    """The driver and ODT with the pad held at VDDQ/2, and the zq_cal level against the bench resistor, at the codes
    found for each resistor end."""
    lines = [f"* zq driver, ODT and replicas at the codes found\n{spice.header()}",
             f'.include "{ROOT / "netlist/dq_driver.spice"}"', f'.include "{ROOT / "netlist/zq_cal.spice"}"',
             "vq vddq 0 {vdd}", "vd vdd 0 {vdd}"]
    for pin in ("dout", "drv_en", "odt_en", "comp_clk", "swap"):
        lines += [f"v{pin} {pin}_src 0 0", f"r{pin} {pin}_src {pin} 1k"]
    for end, (pu_code, pd_code) in codes.items():
        lines += [
            code_sources(f"pu_{end}_", pu_code),
            code_sources(f"pd_{end}_", pd_code),
            f"xdriver_{end} dout drv_en odt_en {code_nets(f'pu_{end}_')} {code_nets(f'pd_{end}_')} pad_{end} vdd vddq 0 dq_driver",
            f"vpad_{end} pad_{end} 0 0",
            f"xzq_{end} zq_{end} comp_clk swap {code_nets(f'pu_{end}_')} {code_nets(f'pd_{end}_')} comp_pu_{end} comp_pd_{end} vddq 0 zq_cal",
            f"rzq_{end} zq_{end} 0 {RESISTOR * ENDS[end]:.6g}",
        ]
    lines.append(".csparam vq={vdd}")
    lines += [".control", "set appendwrite", "let half = vq/2"]
    lines += [f"alter vpad_{end} dc = $&half" for end in codes]
    vectors = [f"i(vpad_{end}) v(zq_{end}) v(xzq_{end}.mid)" for end in codes]
    for mode in MODES.values():
        lines += [f"alter v{pin} dc = {'$&vq' if state else '0'}" for pin, state in mode.items()]
        lines += ["op", f"wrdata {CHECK_FILE} v(vddq) {' '.join(vectors)}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def table_text(vdd, resistor, trips, pu_table, pd_table):
    values = lambda array: " ".join(f"{value:.8g}" for value in array)
    return (f"vdd {vdd:.8g}\nzq_resistor {resistor:.8g}\ntrip_off {trips['off']:.8g}\ntrip_on {trips['on']:.8g}\n"
            f"leg_pu {values(pu_table)}\nleg_pd {values(pd_table)}\n")


def logic_result(text):
    """The codes of a tb_zq_cal run. A missing line, an unknown or a failed calibration raises."""
    if re.search(r"(?im)^(FATAL|ERROR)\b", text):
        raise BenchError(f"tb_zq_cal stopped: {text.strip().splitlines()[-1]}")
    found = {}
    for name in ("fail", "pu_code", "pd_code", "strobes", "cycles"):
        match = re.search(rf"(?m)^{name} = (\d+)$", text)
        if not match:
            raise BenchError(f"tb_zq_cal printed no {name}")
        found[name] = int(match.group(1))
    for side, swap, code in re.findall(r"(?m)^search (pu|pd) (off|on) = (\d+)$", text):
        found[f"{side}_{swap}"] = int(code)
    if found["fail"]:
        raise BenchError(f"calibration failed: {text.strip()}")
    missing = [name for name in ("pu_off", "pu_on", "pd_off", "pd_on") if name not in found]
    if missing:
        raise BenchError(f"tb_zq_cal printed no search code for {', '.join(missing)}")
    return found


def run_tool(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def comparator_trips(folder, vdd):
    """Sense levels at which zq_comp flips with swap off and on, from one ramp run."""
    print(f"ramping zq_comp over {STROBES} strobes, +-{RAMP_SPAN * 1e3:.0f} mV around VDDQ/2", flush=True)
    (folder / TRIP_FILE).unlink(missing_ok=True)
    spice.run(trip_deck(), folder, "zq_trip")
    return read_trips(folder, vdd)


def read_trips(folder, vdd):
    """Sense levels at which zq_comp flips with swap off and on, from the ramp run's record in FOLDER."""
    half = vdd / 2
    time, waves = spice.read_wrdata(Path(folder) / TRIP_FILE, ["clk", "sense", "out_off", "out_on"])
    trips = {}
    for swap in ("off", "on"):
        levels, bits = impedance.decisions(time, waves["clk"], waves[f"out_{swap}"], waves["sense"], half)
        trips[swap] = impedance.trip_point(levels, bits)
        print(f"swap {swap}: trips at VDDQ/2 {(trips[swap] - half) * 1e3:+.3f} mV", flush=True)
    return trips


def main():
    folder = spice.run_folder().resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2
    figures = {}
    print(f"zq bench at corner {corner}, run folder {folder}", flush=True)

    # Measure the replica legs at every code
    print(f"running {CODES} codes on the PU and PD replica legs at VDDQ/2", flush=True)
    (folder / TABLE_FILE).unlink(missing_ok=True)
    spice.run(table_deck(), folder, "zq_legs")
    _, rows = spice.read_wrdata(folder / TABLE_FILE, ["pu", "pd", "pin", "mid", "vddq"])
    if rows["pu"].size != CODES:
        raise BenchError(f"{TABLE_FILE} has {rows['pu'].size} rows, not {CODES}")
    pu_table = impedance.leg_ohms(rows["vddq"] - rows["pin"], rows["pu"])
    pd_table = impedance.leg_ohms(rows["mid"], -rows["pd"])
    np.savetxt(folder / "zq_legs_table.txt", np.column_stack([np.arange(CODES), pu_table, pd_table]),
               fmt=["%d", "%.6g", "%.6g"], header="code pu_ohm pd_ohm")
    print(f"PU leg {pu_table[1]:.0f} to {pu_table[-1]:.1f} ohm, PD leg {pd_table[1]:.0f} to {pd_table[-1]:.1f} ohm",
          flush=True)

    # Ramp the comparator input with swap off and on
    trips = comparator_trips(folder, vdd)
    figures["trip_off_mv"] = (trips["off"] - half) * 1e3
    figures["trip_on_mv"] = (trips["on"] - half) * 1e3
    figures["offset_mv"] = (trips["off"] - trips["on"]) / 2 * 1e3

    # Calibrate in the logic at both resistor ends
    print("building rtl/zq_cal.sv and its testbench in Icarus", flush=True)
    run_tool(["iverilog", "-g2012", "-o", "tb_zq_cal.vvp", str(ROOT / "rtl/zq_cal.sv"),
              str(ROOT / "benches/zq/tb_zq_cal.sv")], folder, "iverilog")
    codes = {}
    for end, factor in ENDS.items():
        resistor = RESISTOR * factor
        path = folder / f"zq_tables_{end}.txt"
        path.write_text(table_text(vdd, resistor, trips, pu_table, pd_table))
        print(f"calibrating against {resistor:.1f} ohm", flush=True)
        found = logic_result(run_tool(["vvp", "-n", "tb_zq_cal.vvp", f"+tables={path}"], folder, f"vvp_{end}"))
        codes[end] = (found["pu_code"], found["pd_code"])
        for name in ("pu_off", "pu_on", "pd_off", "pd_on", "pu_code", "pd_code", "strobes"):
            figures[f"{name}_{end}"] = found[name]
        figures[f"pu_leg_ohm_{end}"] = impedance.ohms_at_code(pu_table, found["pu_code"])
        figures[f"pd_leg_ohm_{end}"] = impedance.ohms_at_code(pd_table, found["pd_code"])

    # Measure the driver, ODT and replicas at the codes found
    print(f"holding the pads at VDDQ/2 at codes {codes}", flush=True)
    (folder / CHECK_FILE).unlink(missing_ok=True)
    spice.run(check_deck(codes), folder, "zq_check")
    columns = ["vddq"] + [f"{name}_{end}" for end in codes for name in ("i", "zq", "mid")]
    _, rows = spice.read_wrdata(folder / CHECK_FILE, columns)
    if rows["vddq"].size != len(MODES):
        raise BenchError(f"{CHECK_FILE} has {rows['vddq'].size} rows, not {len(MODES)}")
    state = dict(zip(MODES, range(len(MODES))))
    ohms = {name: {} for name in TARGETS}
    for end in codes:
        current = rows[f"i_{end}"]
        pulls = [state["drive_pu"], state["odt_low"], state["odt_high"]]
        up = impedance.leg_ohms(rows["vddq"][pulls] - half, current[pulls])
        down = impedance.leg_ohms([half], -current[[state["drive_pd"]]])
        ohms["pu"][end] = float(up[0])
        ohms["pd"][end] = float(down[0])
        _, ohms["odt"][end] = impedance.furthest({"data_low": up[1], "data_high": up[2]}, TARGETS["odt"])
        figures[f"pin_error_mv_{end}"] = (float(np.mean(rows[f"zq_{end}"])) - half) * 1e3
        figures[f"mid_error_mv_{end}"] = (float(np.mean(rows[f"mid_{end}"])) - half) * 1e3
        for name in TARGETS:
            figures[f"{name}_ohm_{end}"] = ohms[name][end]
        print(f"{end} end: PU {ohms['pu'][end]:.2f}, PD {ohms['pd'][end]:.2f}, ODT {ohms['odt'][end]:.2f} ohm", flush=True)

    # Keep the end furthest from each target
    for name, target in TARGETS.items():
        end, figures[f"{name}_ohm"] = impedance.furthest(ohms[name], target)
        print(f"{name} worst at the {end} end", flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, impedance.ImpedanceError, BenchError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
