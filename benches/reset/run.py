"""Reset test of the logic in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["phy_pkg.sv", "zq_cal.sv", "rd_fifo.sv", "gearbox.sv", "prbs7.sv", "phy_regs.sv", "phy_seq.sv",
           "rd_train.sv", "phy_logic.sv"]
TESTBENCH = ROOT / "benches/reset/tb_reset.sv"
INCLUDES = ROOT / "benches/common"
RESULT = re.compile(r"^unknown_outputs (\d+)$", re.M)


class BenchError(RuntimeError):
    pass


def run_tool(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def unknown_outputs(text):
    """The count that the testbench printed. A missing or repeated line raises."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} unknown_outputs lines, not one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "rtl" / name) for name in SOURCES] + [str(TESTBENCH)]
    print(f"building the logic and tb_reset in Icarus, run folder {folder}", flush=True)
    run_tool(["iverilog", "-g2012", "-I", str(INCLUDES), "-o", "tb_reset.vvp", "-s", "tb_reset"] + sources, folder, "iverilog")
    print("running the logic from reset with every input known", flush=True)
    text = run_tool(["vvp", "-n", "tb_reset.vvp"], folder, "vvp")
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach its end")
    for line in text.splitlines():
        if "unknown" in line or "reset" in line:
            print(line, flush=True)
    print(f"unknown_outputs = {unknown_outputs(text)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
