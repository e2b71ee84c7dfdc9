"""Lane bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
DIRECTIONS = ("read", "write")

from benches.lane import read, write

# Line bits each direction sends in its lane run
BITS_SENT = {"read": read.LANE_BITS, "write": write.WORDS * 8}


def main():
    # Start both directions, one ngspice each
    started = time.monotonic()
    children = {}
    for name in DIRECTIONS:
        print(f"lane: starting the {name} direction", flush=True)
        children[name] = subprocess.Popen([sys.executable, str(HERE / f"{name}.py")])

    # Collect them as they finish
    failed = []
    pending = {child.pid: name for name, child in children.items()}
    while pending:
        pid, status, usage = os.wait4(-1, 0)
        name = pending.pop(pid, None)
        if name is None:
            continue
        children[name].returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        wall = time.monotonic() - started
        print(f"lane: {name} direction done after {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU, "
              f"exit code {children[name].returncode}", flush=True)
        print(f"lane_{name}_cpu_min = {cpu / 60:.3g}", flush=True)
        print(f"lane_{name}_cpu_s_per_bit = {cpu / BITS_SENT[name]:.3g}", flush=True)
        print(f"lane_{name}_wall_min = {wall / 60:.3g}", flush=True)
        if children[name].returncode != 0:
            failed.append(name)

    if failed:
        print(f"lane: the {' and '.join(failed)} direction failed", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
