"""Wire-load study table: the 2x runs of `make wire-study` beside the 1x figures of a CI run"""

import argparse
import datetime
import math
import sys
from pathlib import Path

from benches.crossed import table

# (bench, corner) runs of the study, and the figures that the table gives for each bench: (name, label, unit)
RUNS = [("offset", "tt"), ("offset", "ss"), ("offset", "ff"), ("dqs_delay", "ss"), ("lane", "tt"), ("lane", "ss")]
FIGURES = {
    "offset": [("raw_mv", "Offset before trim, worst of 20 seeds", "mV"),
               ("trimmed_mv", "Offset after trim, worst of 20 seeds", "mV"),
               ("reach_up_mv", "Trim reach up, worst of 20 seeds", "mV"),
               ("reach_down_mv", "Trim reach down, worst of 20 seeds", "mV"),
               ("codes_outside_pad", "Searched codes outside the pad's levels", "")],
    "dqs_delay": [("step_max_ps", "DQS delay largest step", "ps"),
                  ("range_ps", "DQS delay range", "ps")],
    "lane": [("read_errors", "Read errors", ""), ("read_bits", "Read bits compared", ""),
             ("write_errors", "Write errors", ""), ("write_bits", "Write bits compared", ""),
             ("eye_height_mv", "Read eye height at the pad, worse slicer", "mV"),
             ("eye_width_ui", "Read eye width at the pad, worse slicer", "UI"),
             ("read_energy_pj", "Read energy", "pJ/bit"),
             ("write_energy_pj", "Write energy", "pJ/bit")],
}


def run_name(bench, corner):
    return f"{corner}_{bench}"


def base_figures(base, bench, corner):
    """Figures of the 1x run of BENCH at CORNER under a CI run's spec folder, or the reason why there are none."""
    log = Path(base) / bench / corner / "command.log"
    if not log.exists():
        return {}, f"no 1x log at {log}"
    figures = table.read_figures(log.read_text(errors="replace"))
    if not figures:
        return {}, f"{log} holds no line 'name = number'"
    return figures, ""


def value(figures, name):
    """The figure's last printed value, or None when the run printed none or no number."""
    values = figures.get(name)
    if not values or not math.isfinite(values[-1]):
        return None
    return values[-1]


def shown(number):
    return "not printed" if number is None else f"{number:.4g}"


def change(low, high):
    """2x less 1x, and in percent of the 1x figure where it is not 0."""
    if low is None or high is None:
        return "-"
    if low == 0:
        return f"{high - low:+.4g}"
    return f"{high - low:+.4g} ({(high - low) / abs(low) * 100:+.1f} %)"


def render(runs, base, command, stamp):
    lines = ["# Wire loads doubled", "",
             f"Each run below is `signoff sim -D wires=2x signoff/bocca_dq.toml BENCH --corner CORNER`: every leaf net "
             f"at 0.30 fF and every route estimate of the levels above doubled. The 1x figures come from {base}. "
             f"`{command}` wrote this table on {stamp}.", "",
             "| Bench | Corner | Figure | 1x | 2x | 2x less 1x |", "|---|---|---|---|---|---|"]
    failures, cpu = [], 0.0
    for bench, corner in RUNS:
        run = table.read_run(Path(runs), run_name(bench, corner), bench, {"models": corner})
        ones, missing = base_figures(base, bench, corner)
        if run.fault:
            failures.append(f"2x {bench} at {corner}: {run.fault}")
        if missing:
            failures.append(f"1x {bench} at {corner}: {missing}")
        if run.cpu_s is not None:
            cpu += run.cpu_s
        for name, label, unit in FIGURES[bench]:
            low, high = value(ones, name), (None if run.fault else value(run.figures, name))
            for side, figure, figures, broken in (("1x", low, ones, missing), ("2x", high, run.figures, run.fault)):
                if figure is None and not broken:
                    failures.append(f"{side} {bench} at {corner} printed no number for {name}")
            lines.append(f"| {bench} | {corner} | {label}{f' ({unit})' if unit else ''} | {shown(low)} | "
                         f"{'FAILED' if run.fault else shown(high)} | {change(low, high)} |")
    lines += ["", f"The 2x runs took {cpu / 60:.1f} CPU minutes in all.", ""]
    lines += ["## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None."]) + [""]
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/wires", help="folder of the 2x runs")
    parser.add_argument("--base", default="build/signoff/bocca_dq/spec", help="spec folder of the CI run at 1x")
    parser.add_argument("--out", default="build/wires/wires.md")
    parser.add_argument("--command", default="make wire-study")
    args = parser.parse_args(argv)
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    text, failures = render(args.runs, args.base, args.command, stamp)
    Path(args.out).write_text(text)
    print(text)
    print(f"wrote {args.out}: {len(RUNS)} runs, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
