"""Lane bench parts shared by both directions"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def check_leaves(netlist_text, blocks, error):
    """Every named leaf must come from the run's netlist as transistors."""
    missing = [block for block in blocks if not re.search(rf"(?im)^\.subckt\s+{block}\s", netlist_text)]
    if missing:
        raise error(f"the netlist lacks {', '.join(missing)}")


def bench_files(error):
    """The channel's and the DRAM's bench models."""
    files = [ROOT / "benches/lib/channel.spice", ROOT / "benches/lib/dram.spice"]
    for path in files:
        if not path.is_file():
            raise error(f"no bench model at {path}")
    return files
