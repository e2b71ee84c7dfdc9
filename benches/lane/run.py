"""Lane bench"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
DIRECTIONS = ("read", "write")

from benches.lane import read, write
from benches.model import run as model_bench
from measure import agreement, sampling, spice
from measure import tables as table_file
from model import budget

# Line bits each direction sends in its lane run
BITS_SENT = {"read": read.LANE_BITS, "write": write.WORDS * 8}
CODES_FILE = "lane_codes.json"


def model_stage(folder):
    """Tables and training on the model at the corner. Returns the model's figures and the codes file."""
    result = model_bench.train(folder / "model")
    for name, value in result["figures"].items():
        print(f"model_{name} = {value:.6g}", flush=True)
    print(f"tables_cpu_s = {result['figures']['tables_cpu_s']:.6g}", flush=True)
    if result["figures"]["train_failures"] != 0:
        print(f"lane: training on the model left {result['figures']['train_failures']} failures; the lane runs on "
              "the codes it found", flush=True)
    shifts = {f"shift_{name}": level - result["threshold"] for name, level in result["thresholds"].items()}
    codes = dict(result["codes"], vref_level=result["threshold"], **shifts)
    path = folder / CODES_FILE
    path.write_text(json.dumps(codes, indent=1) + "\n")
    return dict(result["figures"], tables=result["tables"], sampling=result["sampling"],
                code=(result["codes"]["coarse"][0], result["codes"]["fine"][0])), path


def directions(codes):
    """Both directions on the trained codes, one ngspice each and spice.POOL at once. Returns the names of those
    that failed."""
    environment = dict(os.environ, LANE_CODES=str(codes))
    waiting = list(DIRECTIONS)
    running = {}
    failed = []
    while waiting or running:
        # Start what the pool allows
        while waiting and len(running) < spice.POOL:
            name = waiting.pop(0)
            print(f"lane: starting the {name} direction", flush=True)
            child = subprocess.Popen([sys.executable, str(HERE / f"{name}.py")], env=environment)
            running[child.pid] = (name, time.monotonic())

        # Collect one as it finishes
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, started = running.pop(pid)
        code = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        wall = time.monotonic() - started
        print(f"lane: {name} direction done after {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU, "
              f"exit code {code}", flush=True)
        print(f"lane_{name}_cpu_min = {cpu / 60:.3g}", flush=True)
        print(f"lane_{name}_cpu_s_per_bit = {cpu / BITS_SENT[name]:.3g}", flush=True)
        print(f"lane_{name}_wall_min = {wall / 60:.3g}", flush=True)
        if code != 0:
            failed.append(name)
    return failed


def sampling_errors(model, lane, entries):
    """{slicer: distance of the model's sampling instant from the lane's, in fine steps} at the trained code, and
    the fine step there (s)."""
    coarse, fine = model["code"]
    errors, steps = {}, {}
    for name in read.SLICER_NAMES:
        steps[name] = sampling.fine_step(entries[f"sample_{name}"], coarse, fine)
        errors[name] = sampling.error_steps(model["sampling"][name], entries[f"flip_{name}"],
                                            lane[f"sample_lane_{name}_ps"] * 1e-12, steps[name], read.DQS_PERIOD)
    return errors, steps


def compare(folder, model):
    """Eye height and width of the model against the read lane's, at the pad at each slicer's own threshold, and
    each slicer's sampling instant."""
    path = folder / read.FIGURES_FILE
    if not path.is_file():
        raise agreement.AgreementError(f"the read direction left no {read.FIGURES_FILE}")
    lane = json.loads(path.read_text())
    height = agreement.percent(model["eye_height_mv"], lane["eye_height_mv"])
    width = agreement.percent(model["eye_width_ui"], lane["eye_width_ui"])
    print(f"lane: model eye {model['eye_height_mv']:.1f} mV by {model['eye_width_ui']:.3f} UI, transistors "
          f"{lane['eye_height_mv']:.1f} mV by {lane['eye_width_ui']:.3f} UI", flush=True)
    print(f"agree_height_pct = {height:.4g}", flush=True)
    print(f"agree_width_pct = {width:.4g}", flush=True)

    # Sampling instants of the model against the lane's clock edges
    entries = table_file.read_table(model["tables"])
    errors, steps = sampling_errors(model, lane, entries)
    for name in read.SLICER_NAMES:
        instant, flip = model["sampling"][name], entries[f"flip_{name}"]
        print(f"lane: {name} slicer at {model['code'][0]}/{model['code'][1]}: the model samples "
              f"{instant * 1e12:.1f} ps after the bit's start at the pad, its clock edge "
              f"{(instant - flip) * 1e12:.1f} ps after it (flip {flip * 1e12:+.1f} ps); the lane's clock edge comes "
              f"{lane[f'sample_lane_{name}_ps']:.1f} ps after it within a DQS period; {errors[name]:.2f} fine steps "
              f"of {steps[name] * 1e12:.2f} ps apart", flush=True)
        print(f"sample_error_{name}_steps = {errors[name]:.4g}", flush=True)

    # Set the budget's energy roll-up beside the lane's measured energy
    rollup = budget.energy_rollup(model["tables"], model["pu_code"], lane)
    budget.print_energy(rollup, log=lambda line: print(f"lane: {line}", flush=True))


def main():
    folder = Path(spice.run_folder()).resolve()
    try:
        print("lane: model stage, tables and training at the corner", flush=True)
        model, codes = model_stage(folder)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"lane: the model stage failed: {error}", flush=True)
        return 1

    failed = directions(codes)
    if failed:
        print(f"lane: the {' and '.join(failed)} direction failed", flush=True)
        return 1

    try:
        compare(folder, model)
    except (agreement.AgreementError, budget.BudgetError, ValueError, KeyError, OSError) as error:
        print(f"lane: no comparison with the model: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
