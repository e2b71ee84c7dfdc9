"""Logic bench"""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build/verilator/logic_bench/tb_logic"
TABLES = ROOT / "tests/cases/model_tables_tt.txt"
CASES = ROOT / "tests/cases"
# Cases run at once. Two, because signoff gives every other bench of a CI run a core of its own.
MAX_RUNNING = 2

SUMMARY = re.compile(r"^summary: checks = (\d+), failed = (\d+)$")
FAILED_CHECK = re.compile(r"^FAIL: \S.*$")


class LogError(ValueError):
    pass


@dataclass
class CaseResult:
    name: str
    checks: int = 0
    failed: int = 0
    messages: list = field(default_factory=list)
    cpu_s: float = 0.0


def parse_log(text):
    """Checks run, checks failed and the failure lines of one testbench log.

    The summary must appear exactly once, after every failure line, and agree with their count.
    """
    summaries = []
    failures = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise LogError(f"line {number}: unreadable summary '{line}'")
            summaries.append((int(match.group(1)), int(match.group(2))))
        elif line.startswith("FAIL"):
            if not FAILED_CHECK.match(line):
                raise LogError(f"line {number}: unreadable failure line '{line}'")
            if summaries:
                raise LogError(f"line {number}: failure after the summary")
            failures.append(line[len("FAIL: "):])

    if not summaries:
        raise LogError("no summary line")
    if len(summaries) > 1:
        raise LogError(f"{len(summaries)} summary lines")
    checks, failed = summaries[0]
    if checks == 0:
        raise LogError("the summary counts no checks")
    if failed != len(failures) or failed > checks:
        raise LogError(f"the summary says {failed} of {checks} checks failed, "
                       f"and the log has {len(failures)} failure lines")
    return checks, failed, failures


def judge(name, returncode, text):
    """One case's result. A run that crashed or left no readable summary counts as failed."""
    result = CaseResult(name)
    try:
        result.checks, result.failed, result.messages = parse_log(text)
    except LogError as error:
        failure_lines = [line[len("FAIL: "):] for line in text.splitlines() if line.startswith("FAIL: ")]
        result.messages = failure_lines + [f"log not accepted: {error}"]
        result.failed = max(1, len(failure_lines))
    if returncode != 0:
        result.messages.append(f"testbench exited with code {returncode}")
        result.failed = max(result.failed, 1)
    return result


def run_cases(cases, folder):
    """Run every case, MAX_RUNNING at once, and judge each log as its run ends."""
    waiting = list(cases)
    running = {}
    results = []
    while waiting or running:
        while waiting and len(running) < MAX_RUNNING:
            case = waiting.pop(0)
            name = case.stem
            log = open(folder / f"{name}.log", "w")
            command = [str(BINARY), f"+tables={TABLES}", f"+case={case}"]
            print(f"logic: starting {name}", flush=True)
            child = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
            running[child.pid] = (name, child, log)

        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, child, log = running.pop(pid)
        log.close()
        child.returncode = os.waitstatus_to_exitcode(status)
        result = judge(name, child.returncode, (folder / f"{name}.log").read_text(errors="replace"))
        result.cpu_s = usage.ru_utime + usage.ru_stime
        verdict = "pass" if result.failed == 0 else f"FAILED {result.failed} of {result.checks} checks"
        print(f"logic: {name}: {verdict} ({result.cpu_s:.1f} CPU s)", flush=True)
        for message in result.messages:
            print(f"logic:     {message}", flush=True)
        results.append(result)
    return results


def main():
    # Check the parts
    cases = sorted(CASES.glob("logic_*.case"))
    if not BINARY.is_file():
        print(f"logic: no testbench binary {BINARY}; build it with 'make logic-bench'", flush=True)
        return 1
    if not TABLES.is_file():
        print(f"logic: no table file {TABLES}", flush=True)
        return 1
    if not cases:
        print(f"logic: no case files in {CASES}", flush=True)
        return 1

    # Run the cases
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve() / "logic_cases"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: {len(cases)} cases, logs in {folder}", flush=True)
    started = time.monotonic()
    results = run_cases(cases, folder)

    # Sum up
    missed = [result.name for result in results if result.failed]
    cpu = sum(result.cpu_s for result in results)
    print(f"logic: {len(results) - len(missed)} of {len(results)} cases passed "
          f"in {(time.monotonic() - started) / 60:.1f} min wall", flush=True)
    for name in missed:
        print(f"logic: listed miss {name}", flush=True)
    print(f"failures = {sum(result.failed for result in results)}", flush=True)
    print(f"cases = {len(results)}", flush=True)
    print(f"cpu_min = {cpu / 60:.3g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
