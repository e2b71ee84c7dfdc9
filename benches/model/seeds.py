"""Model bench on further seeds"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from benches.crossed import table

OFFSET = re.compile(r"(?m)^tables \w+: (even|odd) slicer offset ([-+]?\d+(?:\.\d*)?) mV")
FIGURES = ("train_failures", "train_flagged", "windows_clipped", "trim_even0", "trim_odd0", "threshold_error_mv",
           "eye_height_mv", "timing_margin_ui")


def read_seed(runs, seed, corner):
    """One run of the model bench: its figures, DQ0's offsets before trim (mV) and the reason if it failed."""
    run = table.read_run(Path(runs), f"seed{seed}_{corner}", "model", {"models": corner})
    offsets = {}
    if run.fault:
        return run, offsets

    # Read DQ0's offsets from the tables' log
    log = Path(runs) / f"seed{seed}_{corner}" / "model" / "spec" / "model" / corner / "command.log"
    for parity, value in OFFSET.findall(log.read_text(errors="replace")):
        if parity in offsets:
            run.fault = f"{log} gives the {parity} slicer's offset twice"
            return run, {}
        offsets[parity] = float(value)
    if sorted(offsets) != ["even", "odd"]:
        run.fault = f"{log} gives no offset for the {' and '.join(sorted({'even', 'odd'} - set(offsets)))} slicer"
        return run, {}

    # Every figure of the table must be a number
    for name in FIGURES:
        values = run.figures.get(name)
        if not values or not all(map(math.isfinite, values)):
            run.fault = f"{log} gives no number for {name}"
            return run, {}
    return run, offsets


def render(results, command, stamp):
    """Markdown table of the runs, a row per seed and corner, with every failure written out."""
    lines = [f"Model bench on further mismatch seeds, `{command}` ({stamp})", "",
             "| Seed | Corner | Offsets even / odd (mV) | Trims even / odd | Training failures | Flagged | "
             "Windows clipped | Threshold from eye middle (mV) | DQ0 eye (mV) | Timing margin (UI, estimate) | "
             "Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for (seed, corner), (run, offsets) in results.items():
        if run.fault:
            failed += 1
            lines.append(f"| {seed} | {corner} | | | | | | | | | failed: {run.fault} |")
            continue
        value = {name: run.figures[name][-1] for name in FIGURES}
        trained = value["train_failures"] == 0 and value["windows_clipped"] == 0
        failed += not trained
        lines.append(f"| {seed} | {corner} | {offsets['even']:+.1f} / {offsets['odd']:+.1f} | "
                     f"{value['trim_even0']:+.0f} / {value['trim_odd0']:+.0f} | {value['train_failures']:.0f} | "
                     f"{value['train_flagged']:.0f} | {value['windows_clipped']:.0f} | "
                     f"{value['threshold_error_mv']:.2f} | {value['eye_height_mv']:.1f} | "
                     f"{value['timing_margin_ui']:.3f} | {'trained' if trained else 'not trained'} |")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the model bench on further seeds")
    parser.add_argument("--runs", default="build/seeds")
    parser.add_argument("--out", default="build/seeds/seeds.md")
    parser.add_argument("--command", default="make model-seeds")
    parser.add_argument("--seed", action="append", type=int, required=True)
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args(argv)

    # Read every run
    results = {}
    for seed in args.seed:
        for corner in args.corner:
            run, offsets = read_seed(args.runs, seed, corner)
            results[(seed, corner)] = (run, offsets)
            print(f"seed {seed} at {corner}: " + (f"FAILED, {run.fault}" if run.fault else
                  f"trims {run.figures['trim_even0'][-1]:+.0f} / {run.figures['trim_odd0'][-1]:+.0f}, "
                  f"{run.figures['train_failures'][-1]:.0f} training failures"), flush=True)

    # Write the table
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    text, failed = render(results, args.command, stamp)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    print(f"wrote {args.out}: {len(results)} runs, {failed} failed or not trained", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except table.TableError as error:
        print(f"seed table failed: {error}", file=sys.stderr)
        sys.exit(2)
