"""Crossed-corner table"""

import argparse
import dataclasses
import datetime
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
VALUE = re.compile(rf"({NUMBER})(,-?0\.0*e\+00)?")
SUMMARY_VALUES = re.compile(r"[a-z_]\w*=\S+(, [a-z_]\w*=\S+)*( and \d+ more)?")
EXIT_STATUS = re.compile(r"(?m)^signoff sim exit status (\d+)$")
SIGNOFF_ERROR = re.compile(r"(?m)^SIGNOFF ERROR: (.*)$")
TIMES = re.compile(rf"wall=({NUMBER}) user=({NUMBER}) system=({NUMBER})")
MODELS = re.compile(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm\s*$")
PARAMETERS = ("vdd", "temp", "rscale", "cscale")


class TableError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            words = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            words = f"at least {self.minimum:g}{unit}"
        elif self.maximum is not None:
            words = f"at most {self.maximum:g}{unit}"
        else:
            words = "none"
        return words + " (stretch)" * self.stretch


@dataclasses.dataclass
class Run:
    crossing: str
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    conditions: dict = dataclasses.field(default_factory=dict)
    notes: list = dataclasses.field(default_factory=list)
    fault: str = ""
    wall_s: float = None
    cpu_s: float = None


def read_rows(config, root=Path(".")):
    """Every [[spec]] row of a configuration and the files that it includes."""
    rows, pending, seen = [], [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"can't read {path}: {error}") from None
        include = table.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        for entry in table.get("spec", []):
            bench, _, quantity = entry.get("figure", "").partition(".")
            rows.append(Row(entry["name"], bench, quantity.lower(), entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("stretch", False)))
    return rows


def read_figures(text):
    """{name: [values]} of the lines 'name = number' of a run's log, nan where the value is no number."""
    figures = {}
    for match in filter(None, map(FIGURE_LINE.match, text.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        value = VALUE.fullmatch(match[2])
        figures.setdefault(match[1].lower(), []).append(float(value[1]) if value else math.nan)
    return figures


def expected_conditions(options):
    """Models, supply, temperature and R/C scale that the signoff sim options of a crossing ask for."""
    words = shlex.split(options)
    found = {}
    for index, word in enumerate(words):
        if word == "--corner" and index + 1 < len(words):
            found["models"] = words[index + 1].lower()
        setting = word[len("--at="):] if word.startswith("--at=") else words[index + 1] if word == "--at" and index + 1 < len(words) else ""
        name, _, value = setting.partition("=")
        if name.lower() in PARAMETERS:
            if not re.fullmatch(NUMBER, value):
                raise TableError(f"'{setting}' in '{options}' sets no number")
            found[name.lower()] = float(value)
    if missing := [name for name in ("models", *PARAMETERS) if name not in found]:
        raise TableError(f"the options '{options}' set no {', '.join(missing)}")
    return found


def read_conditions(text):
    """Models, supply, temperature and R/C scale of a run's header; the last line of each wins, as in ngspice."""
    found = {}
    if models := MODELS.findall(text):
        found["models"] = models[-1].lower()
    for value in re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text):
        found["temp"] = float(value)
    for name, value in re.findall(rf"(?im)^\.param\s+(vdd|rscale|cscale)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def reads_parameter(folder, name):
    """Whether any deck or netlist in a run's folder uses the parameter, beyond comments and the line that sets it."""
    for path in [*folder.glob("*.sp"), *folder.glob("*.spice")]:
        for line in path.read_text(errors="replace").split("\n"):
            if re.search(rf"(?i)\b{name}\b", line) and not re.match(rf"(?i)\s*(\*|\.param\s+{name}\s*=)", line):
                return True
    return False


def read_times(path):
    match = TIMES.search(path.read_text()) if path.exists() else None
    return (float(match[1]), float(match[2]) + float(match[3])) if match else (None, None)


def last_line(text):
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    return lines[-1] if lines else "nothing"


def read_run(runs, crossing, bench, expected):
    """One run's figures and conditions, or the reason why it has none."""
    run = Run(crossing, bench)
    log = runs / crossing / f"{bench}.log"
    run.wall_s, run.cpu_s = read_times(runs / crossing / f"{bench}.time")
    if not log.exists():
        run.fault = f"no log of signoff sim ({log})"
        return run
    text = log.read_text(errors="replace")

    # Read signoff's verdict on the run
    status = EXIT_STATUS.search(text)
    if not status:
        run.fault = f"signoff sim did not finish; its log ends with: {last_line(text)}"
        return run
    if error := SIGNOFF_ERROR.search(text):
        run.fault = f"SIGNOFF ERROR: {error[1]}"
        return run
    summary = [line.split(": ", 1)[1] for line in text.split("\n")
               if re.match(rf"{re.escape(bench)} [a-z]\w*( \S+=\S+)*: ", line)]
    if not summary:
        run.fault = f"signoff sim printed no result for the run (exit status {status[1]}); its log ends with: {last_line(text)}"
        return run
    if not SUMMARY_VALUES.fullmatch(summary[0]):
        run.fault = summary[0]
        return run

    # Find the run's own folder
    folders = sorted(path for path in (runs / crossing / bench / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        run.fault = f"{len(folders)} run folders under {runs / crossing / bench / 'spec' / bench}, not one"
        return run
    folder = folders[0]
    header, output = (folder / "header.spice", folder / "command.log") if (folder / "header.spice").exists() else (folder / "run.sp", folder / "run.log")
    if not header.exists() or not output.exists():
        run.fault = f"no {header.name if not header.exists() else output.name} in {folder}"
        return run

    # Read the figures
    run.figures = read_figures(output.read_text(errors="replace"))
    if not run.figures:
        run.fault = f"{output} holds no line 'name = number'"
        return run

    # Check the conditions that the run was given
    run.conditions = read_conditions(header.read_text(errors="replace"))
    for name, wanted in expected.items():
        got = run.conditions.get(name)
        if got == wanted:
            continue
        if got is None:
            run.fault = f"{header} sets no {name}"
        elif name in ("rscale", "cscale") and not reads_parameter(folder, name):
            run.notes.append(f"{name} is {got:g}, not {wanted:g}, and no line of the run's deck or cells reads it")
        else:
            run.fault = f"{header} gives {name} = {got}, not {wanted}"
    return run


def judge(row, values):
    """met, missed or printed (a row without limits), and how far the worst value lies outside."""
    if row.minimum is None and row.maximum is None:
        return "printed", 0.0
    if not values or not all(map(math.isfinite, values)):
        return "missed", math.nan
    short = max([row.minimum - value for value in values if row.minimum is not None]
                + [value - row.maximum for value in values if row.maximum is not None])
    return ("met" if short <= 0 else "missed"), max(short, 0.0)


def number(values):
    if not values:
        return "not printed"
    if not all(map(math.isfinite, values)):
        return "none"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def render(runs, rows, crossings, benches, command, date, commit, config="signoff/bocca_dq.toml"):
    """The Markdown table, and the count of failed runs and missed rows."""
    by_key = {(run.crossing, run.bench): run for run in runs}
    failed = [run for run in runs if run.fault]
    misses = []
    lines = [
        "# Crossed corners",
        "",
        f"Each block's shortest bench was run once at four crossings of the specification's ranges that the locked "
        f"corners leave out, each run as `signoff sim {config} BENCH` with its crossing's options below. `{command}` "
        f"wrote this table from those runs on {date}, at commit {commit}.",
        "",
        "| Crossing | Models | VDD (V) | Temperature (C) | R scale | C scale | signoff sim options |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, (options, wanted) in crossings.items():
        lines.append(f"| {name} | {wanted['models']} | {wanted['vdd']:g} | {wanted['temp']:g} | {wanted['rscale']:g} | "
                     f"{wanted['cscale']:g} | `{options}` |")

    # Tabulate each bench's figures
    sections = []
    for bench in benches:
        own_rows = [row for row in rows if row.bench == bench]
        names = list(dict.fromkeys([row.quantity for row in own_rows] + [
            name for crossing in crossings for name in by_key[crossing, bench].figures]))
        sections += ["", f"## {bench}", "", "| Figure | Row | Limit | " + " | ".join(crossings) + " |",
                     "|---|---|---|" + "---|" * len(crossings)]
        for name in names:
            for row in [row for row in own_rows if row.quantity == name] or [None]:
                cells = []
                for crossing in crossings:
                    run = by_key[crossing, bench]
                    if run.fault:
                        cells.append("FAILED")
                        continue
                    values = run.figures.get(name, [])
                    if row is None:
                        cells.append(number(values))
                        continue
                    verdict, short = judge(row, values)
                    cells.append(f"{number(values)}, {verdict}")
                    if verdict == "missed" and not row.stretch:
                        misses.append((crossing, bench, row, number(values), short))
                entry = [name, row.name if row else "", row.limit if row else "no row", *cells]
                sections.append("| " + " | ".join(entry) + " |")
        notes = [f"{run.crossing}: {note}" for crossing in crossings for run in [by_key[crossing, bench]] for note in run.notes]
        if notes:
            sections += ["", *[f"- {note}" for note in notes]]

    # List failed runs and missed rows first
    lines += ["", "## Verdict", "",
              f"{len(runs)} runs, {len(failed)} failed, {len(misses)} rows missed."]
    if failed:
        lines += ["", "| Crossing | Bench | Reason |", "|---|---|---|"]
        lines += [f"| {run.crossing} | {run.bench} | FAILED: {run.fault.replace('|', '/')} |" for run in failed]
    if misses:
        lines += ["", "| Crossing | Bench | Row | Value | Limit | Outside by |", "|---|---|---|---|---|---|"]
        for crossing, bench, row, value, short in misses:
            outside = "no value" if math.isnan(short) else f"{short:.4g} {row.unit}".strip()
            lines.append(f"| {crossing} | {bench} | {row.name} | {value} | {row.limit} | {outside} |")
    lines += sections

    # List the time of every run
    lines += ["", "## Runs", "", "| Crossing | Bench | Wall (min) | CPU (min) | Result |", "|---|---|---|---|---|"]
    for crossing in crossings:
        for bench in benches:
            run = by_key[crossing, bench]
            wall = "not recorded" if run.wall_s is None else f"{run.wall_s / 60:.1f}"
            cpu = "not recorded" if run.cpu_s is None else f"{run.cpu_s / 60:.1f}"
            lines.append(f"| {crossing} | {bench} | {wall} | {cpu} | {'FAILED' if run.fault else 'ran'} |")
    walls = [run.wall_s for run in runs if run.wall_s is not None]
    cpus = [run.cpu_s for run in runs if run.cpu_s is not None]
    lines += ["", f"The runs add up to {sum(walls) / 60:.1f} minutes of wall time and {sum(cpus) / 60:.1f} CPU minutes."]
    return "\n".join(lines) + "\n", len(failed), len(misses)


def commit_name():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise TableError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossed-corner runs")
    parser.add_argument("--config", default="signoff/bocca_dq.toml")
    parser.add_argument("--runs", default="build/crossed")
    parser.add_argument("--out", default="build/crossed/crossed.md")
    parser.add_argument("--command", default="make crossed")
    parser.add_argument("--crossing", action="append", required=True, metavar="'NAME OPTIONS'")
    parser.add_argument("--bench", action="append", required=True)
    args = parser.parse_args(argv)

    # Read the crossings and the rows
    crossings = {}
    for entry in args.crossing:
        name, _, options = entry.strip().partition(" ")
        crossings[name] = (options.strip(), expected_conditions(options))
    rows = read_rows(args.config)
    print(f"read {len(rows)} rows from {args.config} and its includes", flush=True)

    # Read every run
    runs = []
    for crossing, (_, wanted) in crossings.items():
        for bench in args.bench:
            run = read_run(Path(args.runs), crossing, bench, wanted)
            print(f"{crossing} {bench}: " + (f"FAILED, {run.fault}" if run.fault else f"{len(run.figures)} figures"), flush=True)
            runs.append(run)

    # Write the table
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    text, failed, missed = render(runs, rows, crossings, args.bench, args.command, stamp, commit_name(), args.config)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}: {len(runs)} runs, {failed} failed, {missed} rows missed", flush=True)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"crossed table failed: {error}", file=sys.stderr)
        sys.exit(2)
