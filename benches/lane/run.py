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
from measure import agreement, spice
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
    codes = dict(result["codes"], vref_level=result["threshold"])
    path = folder / CODES_FILE
    path.write_text(json.dumps(codes, indent=1) + "\n")
    return dict(result["figures"], tables=result["tables"]), path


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


def compare(folder, model):
    """Eye height and width of the model against the read lane's, at the pad around the trained Vref level."""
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
    except (agreement.AgreementError, budget.BudgetError, ValueError, KeyError) as error:
        print(f"lane: no comparison with the model: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
