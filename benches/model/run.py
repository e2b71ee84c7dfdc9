"""Model bench: read training of the logic on the real-number model"""

import fcntl
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches.vref_dac import run as vref_bench
from measure import eye, prbs, spice
from measure import tables as table_file
from model import budget

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build/verilator/tb_train"
BUILD_LOCK = ROOT / "build/verilator/tb_train.lock"

UI = 125e-12

# DQ0's waveform carries the read lane's pattern, and the eye leaves out the same bits at each end
WAVEFORM_BITS = 296
VICTIM_STATE = 0x7F
EDGE_BITS = 8

# Word clocks that calibration and training may take, far beyond the logic's own time-outs at tt
WORD_CLOCK_LIMIT = 2_000_000

# A set table file replaces the tables run, for runs by hand
TABLES_FILE = os.environ.get("MODEL_TABLES")


SLICER_NAMES = ("even", "odd")

# Slicer flag bits of the logic
FLAG_NAMES = ("never opened", "beyond the trim reach", "window clipped by the Vref DAC")


class ModelError(RuntimeError):
    pass


# Testbench log

RESULT = re.compile(r"result done=(\d) fail=(\d) cause=(\d) step=(\d) word_clocks=(\d+) sim_ns=(\d+)$")
ZQ = re.compile(r"zq pu_code=(\d+) pd_code=(\d+)$")
VREF = re.compile(r"vref byte0=(\d+) byte1=(\d+)$")
DQS = re.compile(r"dqs byte=([01]) coarse=(\d) fine=(\d+)$")
SAMPLING = re.compile(r"sampling byte=([01]) parity=([01]) instant_ps=(\S+)$")
SLIP = re.compile(r"slip byte0=(\d+) byte1=(\d+) word_offset0=(\d) word_offset1=(\d)$")
SLICER = re.compile(r"slicer dq=(\d+) parity=([01]) trim=(-?\d+) flags=(\d) errors=(\d+) offset_mv=(\S+) "
                    r"threshold=(\S+) middle=(\S+) top=(\S+) margin_mv=(\S+)$")
FAILURES = re.compile(r"failures=(\d+) flagged=(\d+) closed=(\d+)$")
PROGRESS = re.compile(r"(start at \d+ ps|\d+ word clocks, step \d|waveform \S+|no done or fail within \d+ word clocks)$")


def parse_log(text):
    """Result, codes and slicers from tb_train's lines. Every line of the testbench must be read."""
    found = {"dqs": {}, "sampling": {}, "slicers": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("tb_train: "):
            continue
        body = line[len("tb_train: "):].strip()
        if match := RESULT.match(body):
            done, fail, cause, step, clocks, sim_ns = map(int, match.groups())
            found["result"] = {"done": done, "fail": fail, "cause": cause, "step": step, "word_clocks": clocks,
                               "sim_ns": sim_ns}
        elif match := ZQ.match(body):
            found["pu"], found["pd"] = map(int, match.groups())
        elif match := VREF.match(body):
            found["vref"] = [int(value) for value in match.groups()]
        elif match := DQS.match(body):
            byte, coarse, fine = map(int, match.groups())
            found["dqs"][byte] = (coarse, fine)
        elif match := SAMPLING.match(body):
            byte, parity = int(match.group(1)), int(match.group(2))
            try:
                instant = float(match.group(3)) * 1e-12
            except ValueError:
                raise ModelError(f"line {number} of the testbench log gives no sampling instant: {line}") from None
            if (byte, parity) in found["sampling"] or not np.isfinite(instant):
                raise ModelError(f"line {number} of the testbench log repeats or garbles a sampling instant: {line}")
            found["sampling"][(byte, parity)] = instant
        elif match := SLIP.match(body):
            values = [int(value) for value in match.groups()]
            found["slip"], found["word_offset"] = values[:2], values[2:]
        elif match := SLICER.match(body):
            dq, parity, trim, flags, errors = (int(value) for value in match.groups()[:5])
            offset_mv, threshold, middle, top, margin_mv = (float(value) for value in match.groups()[5:])
            found["slicers"][(dq, parity)] = {"trim": trim, "flags": flags, "errors": errors, "offset_mv": offset_mv,
                                              "threshold": threshold, "middle": middle, "top": top,
                                              "margin_mv": margin_mv}
        elif match := FAILURES.match(body):
            found["failures"], found["flagged"], found["closed"] = map(int, match.groups())
        elif not PROGRESS.match(body):
            raise ModelError(f"line {number} of the testbench log is not understood: {line}")

    for key in ("result", "pu", "vref", "slip", "failures"):
        if key not in found:
            raise ModelError(f"the testbench log has no {key} line")
    if sorted(found["dqs"]) != [0, 1]:
        raise ModelError(f"the testbench log gives DQS codes for bytes {sorted(found['dqs'])}, not 0 and 1")
    if sorted(found["sampling"]) != [(byte, parity) for byte in (0, 1) for parity in (0, 1)]:
        raise ModelError(f"the testbench log gives sampling instants for {sorted(found['sampling'])}, not both "
                         "slicers of both bytes")
    if len(found["slicers"]) != 32:
        raise ModelError(f"the testbench log gives {len(found['slicers'])} slicers, not 32")
    return found


def codes_of(found):
    """The trained codes as the lane's read bench takes them."""
    slicers = found["slicers"]
    return {
        "vref": found["vref"],
        "coarse": [found["dqs"][b][0] for b in (0, 1)],
        "fine": [found["dqs"][b][1] for b in (0, 1)],
        "trim_even": [slicers[(n, 0)]["trim"] for n in range(16)],
        "trim_odd": [slicers[(n, 1)]["trim"] for n in range(16)],
        "pu": found["pu"],
        "pd": found["pd"],
        "slip": found["slip"],
    }


# Windows above the Vref DAC's top

# The DAC's top is taken this far low, the Vref buffer's offset limit
BUFFER_OFFSET = 3.9e-3


def clipped_windows(found, vref_table, allowance=BUFFER_OFFSET):
    """Slicers whose window top lies above the threshold that they reach at the DAC's top code and their own
    trained trim, with the top taken ALLOWANCE low, and the least headroom of any window (V)."""
    levels = np.asarray(vref_table, dtype=float).reshape(-1)
    if levels.size != vref_bench.CODES or not np.all(np.isfinite(levels)):
        raise ModelError(f"the Vref table holds {levels.size} levels or a value that is not a number")
    slicers = found.get("slicers", {})
    if sorted(slicers) != [(dq, parity) for dq in range(16) for parity in (0, 1)]:
        raise ModelError(f"clipped windows need all 32 slicers, not {len(slicers)}")
    codes = found.get("vref")
    if not codes or len(codes) != 2 or not all(0 <= code < vref_bench.CODES for code in codes):
        raise ModelError(f"the trained Vref codes {codes} are not two codes of the DAC")

    headroom = {}
    for (dq, parity), slicer in slicers.items():
        threshold, top = slicer["threshold"], slicer["top"]
        if not (np.isfinite(threshold) and np.isfinite(top)):
            raise ModelError(f"DQ{dq} slicer {parity} has threshold {threshold} and window top {top}")

        # Shift the slicer's trained threshold from its byte's code to the top code
        reach = threshold - levels[codes[dq // 8]] + levels[-1] - allowance
        headroom[(dq, parity)] = reach - top
    clipped = sorted(key for key, value in headroom.items() if value < 0)
    return clipped, min(headroom.values())


# Eye of the model's pad waveform

def read_waveform(path):
    """Time (s) and pad voltage (V) of a waveform file of two columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is not a two-column waveform: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ModelError(f"{path} has shape {data.shape}, not two columns of points")
    return data[:, 0], data[:, 1]


def pad_eye(path, threshold):
    """Eye of DQ0's pad waveform around THRESHOLD, bit k of the lane's pattern in [k UI, (k + 1) UI)."""
    return eye_of(*read_waveform(path), threshold)


def eye_of(time, volts, threshold):
    pattern = prbs.prbs7(WAVEFORM_BITS, VICTIM_STATE)
    if time[-1] < (WAVEFORM_BITS - EDGE_BITS) * UI:
        raise ModelError(f"the waveform ends at {time[-1]:.4g} s, before bit {WAVEFORM_BITS - EDGE_BITS}")
    try:
        return eye.eye(time, volts, UI, threshold, EDGE_BITS * UI, pattern[EDGE_BITS:WAVEFORM_BITS - EDGE_BITS])
    except eye.EyeError as error:
        raise ModelError(f"no eye at {threshold:.4f} V: {error}") from None


def slicer_eyes(path, thresholds):
    """Eyes of DQ0's pad waveform at each slicer's own threshold ({name: volts}), and the worse height and the
    worse width of them."""
    if not thresholds or not all(np.isfinite(level) for level in thresholds.values()):
        raise ModelError(f"slicer thresholds {thresholds} are not numbers")
    time, volts = read_waveform(path)
    eyes = {name: eye_of(time, volts, level) for name, level in thresholds.items()}
    return eyes, min(found.height for found in eyes.values()), min(found.width for found in eyes.values())


# Build and run

def build():
    """Build tb_train once; parallel corners wait on a lock so that one make runs at a time."""
    BUILD_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"make model failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    if not BINARY.is_file():
        raise ModelError(f"make model left no {BINARY}")


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make_tables(folder):
    """The tables file at the run's corner, made in FOLDER/tables, and the CPU seconds that making it took."""
    if TABLES_FILE:
        print(f"model: tables from {TABLES_FILE} (MODEL_TABLES), no tables run", flush=True)
        return Path(TABLES_FILE).resolve(), 0.0
    from benches.model.tables import make_tables as run_tables

    started = time.process_time() + cpu_of_children()
    path = run_tables(Path(folder) / "tables")
    return Path(path).resolve(), time.process_time() + cpu_of_children() - started


def run_logged(command, folder, log):
    """Run COMMAND in FOLDER with its output in the file LOG there. Returns the log text, the exit code and the
    CPU seconds."""
    log = Path(folder) / log
    with open(log, "w") as out:
        child = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    return log.read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_training(folder, tables):
    """Run tb_train on TABLES in FOLDER. Returns the log text and the CPU seconds."""
    command = [str(BINARY), f"+tables={tables}", f"+waveform={folder / 'pad_dq0.txt'}",
               f"+limit={WORD_CLOCK_LIMIT}"]
    text, code, cpu = run_logged(command, folder, "train.log")
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"tb_train exited with code {code}:\n{tail}")
    return text, cpu


def train(folder):
    """Tables, then the logic trained on the model: figures, codes and CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Build first, so that a broken build costs no tables run
    print("model: building tb_train", flush=True)
    build()

    # Tables at the run's corner
    tables, tables_cpu = make_tables(folder)
    entries = table_file.read_table(tables)
    print(f"model: {entries.get('corner', '?')} tables in {tables_cpu:.1f} CPU s, responses of "
          f"{entries['response_ui']} UI, {tables}", flush=True)

    # Training
    print("model: calibration and read training on the model", flush=True)
    text, train_cpu = run_training(folder, tables)
    found = parse_log(text)
    result = found["result"]
    codes = codes_of(found)
    print(f"model: done {result['done']}, fail {result['fail']} (cause {result['cause']}, step {result['step']}) after "
          f"{result['sim_ns'] / 1e3:.1f} us simulated, {train_cpu:.1f} CPU s", flush=True)
    print(f"model: vref {codes['vref']}, dqs {codes['coarse']}/{codes['fine']}, pu {codes['pu']}, pd {codes['pd']}, "
          f"slip {codes['slip']}", flush=True)
    for (dq, parity), slicer in sorted(found["slicers"].items()):
        notes = [name for bit, name in enumerate(FLAG_NAMES) if slicer["flags"] >> bit & 1]
        if slicer["margin_mv"] <= 0:
            notes.append("closed at its trained threshold")
        if notes:
            print(f"model: DQ{dq} {'odd' if parity else 'even'} slicer {', '.join(notes)}: trim {slicer['trim']}, "
                  f"margin {slicer['margin_mv']:.1f} mV", flush=True)

    # Trained thresholds against the middles of the eyes
    trained = [slicer for slicer in found["slicers"].values() if not slicer["flags"] & 3]
    misplaced = max((abs(slicer["threshold"] - slicer["middle"]) for slicer in trained), default=float("nan"))

    # Windows above the DAC's top
    clipped, headroom = clipped_windows(found, entries["vref"])
    for dq, parity in clipped:
        slicer = found["slicers"][(dq, parity)]
        print(f"model: DQ{dq} {'odd' if parity else 'even'} slicer window top {slicer['top']:.4f} V lies above the "
              f"Vref DAC's top at trim {slicer['trim']}", flush=True)
    print(f"model: {len(clipped)} of 32 windows above the Vref DAC's top less {BUFFER_OFFSET * 1e3:.1f} mV "
          f"({float(entries['vref'][-1]):.4f} V at code 63), least headroom {headroom * 1e3:.2f} mV", flush=True)

    # Eyes of DQ0's pad at each slicer's own threshold
    level = float(entries["vref"][codes["vref"][0]])
    thresholds = {name: found["slicers"][(0, parity)]["threshold"] for parity, name in enumerate(SLICER_NAMES)}
    eyes, height, width = slicer_eyes(folder / "pad_dq0.txt", thresholds)
    for name, found_eye in eyes.items():
        print(f"model: DQ0 pad eye {found_eye.height * 1e3:.1f} mV by {found_eye.width:.3f} UI at the {name} slicer's "
              f"threshold {thresholds[name]:.4f} V", flush=True)

    # Sampling instants of byte 0
    sampling = {name: found["sampling"][(0, parity)] for parity, name in enumerate(SLICER_NAMES)}
    print(f"model: byte 0 samples {sampling['even'] * 1e12:.1f} ps (even) and {sampling['odd'] * 1e12:.1f} ps (odd) "
          f"after the bit's start at the pad", flush=True)

    # Statistical eye of DQ0 at 1e-12 at the trained codes
    statistical = budget.bench_figures(entries, codes, level, log=lambda line: print(line, flush=True))

    (folder / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    figures = {
        "train_failures": found["failures"],
        "train_flagged": found["flagged"],
        "train_closed": found["closed"],
        "vref_code0": codes["vref"][0],
        "vref_code1": codes["vref"][1],
        "dqs_coarse0": codes["coarse"][0],
        "dqs_fine0": codes["fine"][0],
        "dqs_coarse1": codes["coarse"][1],
        "dqs_fine1": codes["fine"][1],
        "trim_even0": codes["trim_even"][0],
        "trim_odd0": codes["trim_odd"][0],
        "pu_code": codes["pu"],
        "pd_code": codes["pd"],
        "threshold_error_mv": misplaced * 1e3,
        "windows_clipped": len(clipped),
        "clip_headroom_mv": headroom * 1e3,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_height_even_mv": eyes["even"].height * 1e3,
        "eye_width_even_ui": eyes["even"].width,
        "eye_height_odd_mv": eyes["odd"].height * 1e3,
        "eye_width_odd_ui": eyes["odd"].width,
        "timing_margin_ui": statistical["timing_margin_ui"],
        "budget_height_mv": statistical["budget_height_mv"],
        "train_sim_us": result["sim_ns"] / 1e3,
        "tables_cpu_s": tables_cpu,
        "train_cpu_s": train_cpu,
    }
    return {"figures": figures, "codes": codes, "threshold": level, "tables": str(tables), "sampling": sampling,
            "thresholds": thresholds}


def main():
    try:
        result = train(spice.run_folder())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: failed: {error}", flush=True)
        return 1
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}", flush=True)

    # Hold the trained codes through the temperature range, in this bench alone
    from benches.model import drift

    try:
        figures = drift.stage(spice.run_folder(), result)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: drift stage failed: {error}", flush=True)
        return 1
    for name, value in (figures or {}).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
