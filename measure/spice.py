"""ngspice runs for the bench scripts"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: TRAN:  Timestep too small",
    re.M,
)


# ngspice runs that one bench starts at once. CI gives signoff one bench per core and leaves this at 1, so that
# no more ngspice runs go at once than there are cores; SPICE_POOL sets more for a run by hand.
POOL = max(1, int(os.environ.get("SPICE_POOL", "1")))


class SimulationError(RuntimeError):
    pass


def header(netlist=True):
    """The corner's models and parameters, and the leaf netlists, as signoff hands them to a command bench."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")[: 2 if netlist else 1]:
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{key} is not set to a file; run this bench through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/scratch"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name, timeout_minutes=60):
    """Run one deck in batch mode and return its log. Any ngspice error raises, as ngspice may exit 0 after one."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck.rstrip() + "\n.end\n")
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=timeout_minutes * 60)
    text = log.read_text(errors="replace")
    found = FATAL.search(text)
    if done.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {why}")
    return text


def measures(text, names):
    """The values that .meas printed, by name. A measure that failed or is missing raises."""
    values = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"the measure {name} is missing or failed")
        values[name] = float(match.group(1))
    return values


def read_wrdata(path, columns):
    """A wrdata file of n vectors: the common time axis and one array per vector, by the names given."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no wrdata output at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
