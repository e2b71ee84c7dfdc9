"""Trained codes held through the temperature range"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.model import run as model_bench

ROOT = Path(__file__).resolve().parents[2]
HOLD_BINARY = ROOT / "build/verilator/tb_hold"

# Ends of the temperature range (C)
ENDS = (0.0, 100.0)

# Words of PRBS7 compared on every DQ in a hold run
HOLD_WORDS = 4096

# The read FIFO's latency moves in whole bytes of the line, so a hold run that starts the read path afresh
# can move a stream by a multiple of this many bits without any change at the slicers
BYTE_BITS = 8
PERIOD = 127

REGISTERS_FILE = "registers.txt"
MADE_FILE = "made.json"

TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp\b.*$")
TEMP_VALUE = re.compile(r"(?i)^[ \t]*\.temp[ \t]+([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)[ \t]*$")
TEMP_OPTION = re.compile(r"(?im)^[ \t]*\.options?\b.*\btemp\s*=")

HOLD_DQ = re.compile(r"dq=(\d+) errors=(\d+) bits=(\d+) phase=(\d+)$")
HOLD_TOTAL = re.compile(r"errors=(\d+) bits=(\d+) words=(\d+)$")
HOLD_CODES = re.compile(r"codes from \S+, vref [0-9a-f]{4}, dqs [0-9a-f]{4} [0-9a-f]{4}, zq [0-9a-f]{4}, slip [0-9a-f]{4}$")


class DriftError(RuntimeError):
    pass


def label(temp):
    return f"{temp:g} C"


# Header at another temperature

def header_temp(text):
    """The temperature (C) of a header's single .temp line."""
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise DriftError(f"the header has {len(lines)} .temp lines, not one")
    if TEMP_OPTION.search(text):
        raise DriftError("the header also sets the temperature in .options")
    match = TEMP_VALUE.match(lines[0])
    if not match:
        raise DriftError(f"the header's .temp line is not understood: {lines[0].strip()}")
    return float(match.group(1))


def header_at(text, temp):
    """The header with its .temp line set to TEMP (C)."""
    header_temp(text)
    return TEMP_LINE.sub(f".temp {temp:g}", text)


# Hold run log

def parse_hold(text):
    """Errors, bits and PRBS7 phase of each DQ, and the totals, from tb_hold's lines."""
    found = {"errors": {}, "phases": {}, "bits": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("tb_hold: "):
            continue
        body = line[len("tb_hold: "):].strip()
        if match := HOLD_DQ.match(body):
            dq, errors, bits, phase = map(int, match.groups())
            if dq > 15 or dq in found["errors"]:
                raise DriftError(f"line {number} of the hold log repeats or is past the DQs: {line}")
            if errors > bits or phase >= PERIOD:
                raise DriftError(f"line {number} of the hold log is out of range: {line}")
            found["errors"][dq], found["bits"][dq], found["phases"][dq] = errors, bits, phase
        elif match := HOLD_TOTAL.match(body):
            if "total" in found:
                raise DriftError(f"line {number} of the hold log gives the totals again: {line}")
            found["total"], found["total_bits"], found["words"] = map(int, match.groups())
        elif not HOLD_CODES.match(body):
            raise DriftError(f"line {number} of the hold log is not understood: {line}")

    if sorted(found["errors"]) != list(range(16)):
        raise DriftError(f"the hold log gives {len(found['errors'])} DQs, not 16")
    if "total" not in found:
        raise DriftError("the hold log has no totals line")
    if sum(found["errors"].values()) != found["total"]:
        raise DriftError(f"the hold log's DQ errors sum to {sum(found['errors'].values())}, not {found['total']}")
    if set(found["bits"].values()) != {16 * found["words"]} or found["total_bits"] != 256 * found["words"]:
        raise DriftError(f"the hold log's bit counts do not match {found['words']} words")
    return {"errors": [found["errors"][n] for n in range(16)], "phases": [found["phases"][n] for n in range(16)],
            "total": found["total"], "bits": found["total_bits"], "words": found["words"]}


def bit_shift(reference, phase):
    """Bits by which a stream at PHASE has moved from REFERENCE, leaving out whole bytes of FIFO latency."""
    moved = (phase - reference) % PERIOD
    if moved > PERIOD // 2:
        moved -= PERIOD
    shift = moved % BYTE_BITS
    return shift - BYTE_BITS if shift > BYTE_BITS // 2 else shift


# Runs

def child_cpu(status, usage):
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def tables_at(folder, temp):
    """Tables at TEMP, made in a child with the header and SIGNOFF_TEMP changed. Returns the tables file, the
    CPU seconds that making them took, and the CPU seconds spent here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise DriftError("SIGNOFF_HEADER is not set to a file; run the model bench through signoff")
    copy = folder / "header.spice"
    copy.write_text(header_at(header.read_text(), temp))
    environment = dict(os.environ, SIGNOFF_HEADER=str(copy), SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_DIR=str(folder),
                       PYTHONPATH=str(ROOT))
    environment.pop("MODEL_TABLES", None)
    (folder / MADE_FILE).unlink(missing_ok=True)

    # Pass the child's progress on as it runs
    child = subprocess.Popen([sys.executable, "-m", "benches.model.drift", str(folder)], cwd=ROOT, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in child.stdout:
        print(f"model: drift tables at {label(temp)}: {line.rstrip().removeprefix('model: ')}", flush=True)
    child.stdout.close()
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode, spent = child_cpu(status, usage)
    if child.returncode != 0:
        raise DriftError(f"the tables at {label(temp)} failed with exit code {child.returncode}")

    record = folder / MADE_FILE
    if not record.is_file():
        raise DriftError(f"the tables run at {label(temp)} left no {MADE_FILE}")
    made = json.loads(record.read_text())
    return Path(made["file"]), float(made["cpu_s"]), spent


def train_at(folder, tables):
    """tb_train on TABLES in FOLDER: the parsed log, its codes, the registers file and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / REGISTERS_FILE).unlink(missing_ok=True)
    text, cpu = model_bench.run_training(folder, tables)
    found = model_bench.parse_log(text)
    return {"found": found, "codes": model_bench.codes_of(found), "registers": folder / REGISTERS_FILE, "cpu": cpu}


def hold(folder, tables, registers):
    """tb_hold with the codes in REGISTERS on TABLES: the parsed log and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not HOLD_BINARY.is_file():
        raise DriftError(f"make model left no {HOLD_BINARY}")
    command = [str(HOLD_BINARY), f"+tables={tables}", f"+codes={registers}", f"+words={HOLD_WORDS}"]
    text, code, cpu = model_bench.run_logged(command, folder, "hold.log")
    if code != 0:
        tail = "\n".join(text.splitlines()[-6:])
        raise DriftError(f"tb_hold exited with code {code} in {folder}:\n{tail}")
    return dict(parse_hold(text), cpu=cpu)


# Drift stage

def describe(temp, training, own):
    found, codes = training["found"], training["codes"]
    result = found["result"]
    source = "the corner's own training" if own else f"{training['cpu']:.1f} CPU s"
    print(f"model: drift codes trained at {label(temp)} ({source}): done {result['done']}, fail {result['fail']}, "
          f"failures {found['failures']}, vref {codes['vref']}, dqs {codes['coarse']}/{codes['fine']}, pu {codes['pu']}, "
          f"pd {codes['pd']}, slip {codes['slip']}", flush=True)
    print(f"model: drift trims at {label(temp)}: even {codes['trim_even']}, odd {codes['trim_odd']}", flush=True)
    if not result["done"] or result["fail"] or found["failures"]:
        print(f"model: drift training at {label(temp)} did not finish cleanly; its codes are held as the logic left "
              "them", flush=True)


def stage(folder, result):
    """Codes trained at each end held on the other end's tables. Returns the figures, or None when the stage is
    not run (tables set by hand, or no trained codes at the corner)."""
    if model_bench.TABLES_FILE:
        print("model: drift stage not run, because MODEL_TABLES sets the tables by hand and the stage makes its own",
              flush=True)
        return None
    if result["figures"]["train_failures"] != 0:
        print("model: drift stage not run, because training at the corner failed and there are no trained codes "
              "to hold", flush=True)
        return None
    started = time.monotonic()
    folder = Path(folder).resolve()
    base = folder / "drift"
    own_temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file() or header_temp(header.read_text()) != own_temp:
        raise DriftError(f"SIGNOFF_TEMP ({os.environ.get('SIGNOFF_TEMP')}) and the header's .temp line disagree")
    own = next((end for end in ENDS if end == own_temp), None)
    others = [end for end in ENDS if end != own]
    print(f"model: drift stage, corner at {label(own_temp)}, tables to make at "
          f"{' and '.join(label(end) for end in others)}, {HOLD_WORDS} words a hold run", flush=True)

    # Reuse the corner's own tables and training at its end
    tables, trainings, cpu = {}, {}, {"tables": 0.0, "spent": 0.0, "train": 0.0, "hold": 0.0}
    if own is not None:
        registers = folder / REGISTERS_FILE
        if not registers.is_file():
            raise DriftError(f"the corner's training left no {registers}")
        tables[own] = Path(result["tables"])
        found = model_bench.parse_log((folder / "train.log").read_text(errors="replace"))
        trainings[own] = {"found": found, "codes": model_bench.codes_of(found), "registers": registers, "cpu": 0.0}

    # Make the other ends' tables one at a time, each training while the next tables run
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = {}
        for end in others:
            path, made, spent = tables_at(base / f"tables_{end:g}c", end)
            if path.read_bytes() == Path(result["tables"]).read_bytes():
                raise DriftError(f"the tables at {label(end)} are the same as the corner's own")
            tables[end] = path
            cpu["tables"] += made
            cpu["spent"] += spent
            print(f"model: drift tables at {label(end)} took {made:.1f} CPU s to make, {spent:.1f} CPU s here, {path}",
                  flush=True)
            pending[end] = pool.submit(train_at, base / f"train_{end:g}c", path)
        for end, job in pending.items():
            trainings[end] = job.result()
            cpu["train"] += trainings[end]["cpu"]
        for end in ENDS:
            describe(end, trainings[end], end == own)

        # Hold each end's codes on both ends' tables
        jobs = {(trained, run): pool.submit(hold, base / f"hold_{trained:g}c_at_{run:g}c", tables[run],
                                            trainings[trained]["registers"])
                for trained in ENDS for run in ENDS}
        holds = {key: job.result() for key, job in jobs.items()}
    cpu["hold"] = sum(found["cpu"] for found in holds.values())

    # Errors of each direction, and streams that moved by whole bits
    figures = {}
    errors = {}
    shifts = 0
    for trained in ENDS:
        run = next(end for end in ENDS if end != trained)
        held, reference = holds[(trained, run)], holds[(trained, trained)]
        errors[trained] = held["total"]
        moved = [bit_shift(before, after) for before, after in zip(reference["phases"], held["phases"])]
        shifts += sum(1 for shift in moved if shift)
        failing = [f"DQ{n} {count}" for n, count in enumerate(held["errors"]) if count]
        print(f"model: drift codes of {label(trained)} at {label(run)}: {held['total']} errors in {held['bits']} bits"
              + (f" ({', '.join(failing)})" if failing else "")
              + f"; at {label(trained)} itself {reference['total']} errors", flush=True)
        if any(moved):
            print(f"model: drift codes of {label(trained)} at {label(run)}: streams moved by whole bits, so the "
                  f"trained slip no longer aligns the words: " +
                  ", ".join(f"DQ{n} {shift:+d}" for n, shift in enumerate(moved) if shift), flush=True)
        figures[f"drift_errors_from_{trained:g}c"] = held["total"]

    wall = time.monotonic() - started
    total_cpu = cpu["tables"] + cpu["train"] + cpu["hold"]
    print(f"model: drift stage took {wall:.0f} s wall, {total_cpu:.1f} CPU s with the tables at what they took to "
          f"make ({cpu['tables']:.1f}), training {cpu['train']:.1f}, holds {cpu['hold']:.1f}; the tables children "
          f"used {cpu['spent']:.1f} CPU s in this run", flush=True)
    figures.update({
        "drift_errors": sum(errors.values()),
        "drift_own_errors": sum(holds[(end, end)]["total"] for end in ENDS),
        "drift_bit_shifts": shifts,
        "drift_bits": sum(holds[(trained, run)]["bits"] for trained in ENDS for run in ENDS if run != trained),
        "drift_cpu_s": total_cpu,
        "drift_wall_s": wall,
    })
    return figures


def main():
    """Tables at the child's own settings, for the drift stage."""
    if len(sys.argv) != 2:
        print("usage: python3 -m benches.model.drift FOLDER", flush=True)
        return 2
    folder = Path(sys.argv[1]).resolve()
    try:
        path, cpu = model_bench.make_tables(folder)
    except (RuntimeError, ValueError, KeyError, OSError) as failure:
        print(f"model: tables failed: {failure}", flush=True)
        return 1
    (folder / MADE_FILE).write_text(json.dumps({"file": str(path), "cpu_s": cpu}) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
