"""Mismatch bench beyond the preamp and slicers"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.legs.run import CODE_COLUMNS, CODE_FILE
from benches.mismatch import copies, lines, vref, zq
from benches.model.tables import timed_run
from measure import delay, impedance, offset, spice, tables

SEEDS = range(1, 11)
# A pair of lines costs about 100 CPU seconds at tt, so one pair keeps the lines within two CPU minutes
LINE_PAIRS = range(1, 2)


def vref_part(netlist, folder, vdd, corner):
    log, cpu = timed_run(vref.deck(netlist, SEEDS), folder, "vref")
    found, nominal = vref.offsets(log, SEEDS)
    return {"offsets": found, "nominal": nominal, "cpu": cpu}


def comparator_part(netlist, folder, vdd, corner):
    log, cpu = timed_run(zq.comparator_deck(netlist, SEEDS), folder, "zq_comp")
    names = zq.comparator_names(SEEDS)
    found = zq.comparator_errors(zq.read_trips(log, vdd), names, vdd)
    probe, nominal = found.pop("probe"), found.pop("nominal")
    zq.check_probe(probe, nominal, zq.PROBE_SHIFT)
    return {"comparators": found, "nominal": nominal, "cpu": cpu}


def legs_part(netlist, folder, vdd, corner):
    (folder / CODE_FILE).unlink(missing_ok=True)
    _, table_cpu = timed_run(zq.code_table_deck(), folder, "leg_table")
    _, rows = spice.read_wrdata(folder / CODE_FILE, list(CODE_COLUMNS))
    codes = zq.nominal_codes(rows)
    log, cpu = timed_run(zq.legs_deck(netlist, SEEDS, *codes), folder, "zq_legs")
    return {"errors": zq.leg_errors(log, SEEDS, vdd), "codes": codes, "cpu": table_cpu + cpu}


def lines_part(netlist, folder, vdd, corner):
    record = "lines.txt"
    (folder / record).unlink(missing_ok=True)
    _, cpu = timed_run(lines.deck(netlist, LINE_PAIRS, corner, record), folder, "lines")
    return {"skews": lines.pair_skews(folder / record, LINE_PAIRS, vdd, corner), "cpu": cpu}


# Longest first, so that the short parts share the other runs
PARTS = {"lines": lines_part, "zq_comp": comparator_part, "zq_legs": legs_part, "vref": vref_part}


def run_parts(netlist, folder, vdd, corner):
    """Every part at once, at most spice.POOL ngspice runs, raising on a failed part once all have ended."""
    def timed(name):
        began = time.monotonic()
        result = PARTS[name](netlist, folder, vdd, corner)
        print(f"{name} done: {result['cpu']:.0f} CPU s, {time.monotonic() - began:.0f} s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=spice.POOL) as pool:
        jobs = {name: pool.submit(timed, name) for name in PARTS}
        failed = [(name, job.exception()) for name, job in jobs.items() if job.exception()]
    if failed:
        name, error = failed[0]
        raise copies.MismatchError(f"the {name} part failed: {error}") from error
    return {name: job.result() for name, job in jobs.items()}


def worst_cases(results):
    """The worst of each part, as {figure: (where, signed value)}: the Vref buffer offset in volts, the ZQ
    comparator's resistance error and raw offset in percent and volts, the leg error in percent and the line
    skew in seconds."""
    comparators = results["zq_comp"]["comparators"]
    return {
        "vref_buf_offset": offset.worst(results["vref"]["offsets"]),
        "zq_comp_offset": offset.worst({name: found["error_pct"] for name, found in comparators.items()}),
        "zq_comp_raw": offset.worst({name: found["raw"] for name, found in comparators.items()}),
        "zq_leg_mismatch": offset.worst({(tag, kind): value for tag, found in results["zq_legs"]["errors"].items()
                                         for kind, value in found.items()}),
        "dqs_line_skew": offset.worst({key: found["skew"] for key, found in results["lines"]["skews"].items()}),
    }


def report(results):
    """Print each part's values, seed by seed."""
    # Vref buffer
    part = results["vref"]
    for seed, value in part["offsets"].items():
        print(f"vref_buf seed {seed}: offset {value * 1e3:+.3f} mV")
    print(f"vref_buf nominal: offset {part['nominal'] * 1e3:+.3f} mV at code {vref.CODE}")

    # ZQ comparators and legs
    part = results["zq_comp"]
    for name, found in list(part["comparators"].items()) + [("nominal", part["nominal"])]:
        print(f"zq_comp {name}: raw {found['raw'] * 1e3:+.3f} mV, after swap {found['left'] * 1e3:+.3f} mV, "
              f"{found['error_pct']:+.3f} %")

    part = results["zq_legs"]
    print(f"zq_legs at PU code {part['codes'][0]} and PD code {part['codes'][1]}, the nominal codes nearest 240 ohm")
    for tag, found in part["errors"].items():
        print(f"zq_legs {tag}: " + ", ".join(f"{kind} {value:+.3f} %" for kind, value in found.items()))

    # DQS lines
    for (seed, (coarse, fine)), found in results["lines"]["skews"].items():
        print(f"lines seed {seed} code {coarse}/{fine}: even {found['even'] * 1e12:.2f} ps, odd {found['odd'] * 1e12:.2f} ps, "
              f"skew {found['skew'] * 1e12:+.2f} ps")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in lines.SLOWER:
        raise copies.MismatchError(f"unknown corner '{corner}'; run this bench through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = spice.run_folder().resolve()
    print(f"mismatch bench at {corner}: {len(SEEDS)} seeds for the Vref buffer and ZQ, the DQS line pair of seeds "
          f"{', '.join(map(str, LINE_PAIRS))}, at most {spice.POOL} ngspice runs at once", flush=True)
    # Run the parts
    began = time.monotonic()
    results = run_parts(netlist, folder, vdd, corner)

    # Print every seed and the worst
    report(results)
    worst = worst_cases(results)
    seed = worst["vref_buf_offset"][0]
    (tag, kind), (pair, (coarse, fine)) = worst["zq_leg_mismatch"][0], worst["dqs_line_skew"][0]
    print(f"worst: Vref buffer at seed {seed}, comparator {worst['zq_comp_offset'][0]} after swap and "
          f"{worst['zq_comp_raw'][0]} before, {kind} legs at seed {tag[1:]}, lines at seed {pair} code {coarse}/{fine}")

    # Report CPU time and figures
    cpu = {name: result["cpu"] for name, result in results.items()}
    print("CPU time by part: " + ", ".join(f"{name} {value:.0f} s" for name, value in cpu.items()))
    print(f"CPU time {sum(cpu.values()):.0f} s, wall time {time.monotonic() - began:.0f} s")
    figures = {
        "vref_buf_offset_mv": abs(worst["vref_buf_offset"][1]) * 1e3,
        "vref_buf_nominal_mv": results["vref"]["nominal"] * 1e3,
        "zq_comp_offset_pct": abs(worst["zq_comp_offset"][1]),
        "zq_comp_nominal_pct": results["zq_comp"]["nominal"]["error_pct"],
        "zq_comp_raw_mv": abs(worst["zq_comp_raw"][1]) * 1e3,
        "zq_leg_mismatch_pct": abs(worst["zq_leg_mismatch"][1]),
        "dqs_line_skew_ps": abs(worst["dqs_line_skew"][1]) * 1e12,
        "vref_seeds": len(SEEDS),
        "zq_seeds": len(SEEDS),
        "line_pairs": len(LINE_PAIRS),
        "cpu_s": sum(cpu.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (copies.MismatchError, spice.SimulationError, offset.DecisionError, impedance.ImpedanceError,
            delay.DelayError, tables.TableError, ValueError, KeyError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
