"""Logic bench tables from a model run"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from measure import tables

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests/cases/model_tables_tt.txt"
RUN_TABLES = "spec/model/tt/tables/tables_tt.txt"


def tree_state():
    """The commit the work tree stands on, and whether it holds changes beyond it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise RuntimeError(f"git could not name the work tree's commit: {commit.stderr}{changed.stderr}")
    others = [line for line in changed.stdout.splitlines() if not line.endswith(str(CASE.relative_to(ROOT)))]
    return commit.stdout.strip(), bool(others)


def header(run, commit, changed, seed):
    """Comment lines that say where the tables came from."""
    state = f"commit {commit}" + (" with changes not yet committed" if changed else "")
    return [
        "# Generated for the logic bench by benches/model/case_tables.py; do not edit. Run again to refresh it",
        "# (make logic-tables). The tables are those that make_tables() of benches/model/tables.py wrote in the",
        f"# model bench's run at tt ({run}), signoff sim signoff/bocca_dq.toml model --corner tt, on the work",
        f"# tree at {state}, on the lane's seed {seed}.",
    ]


def copy_tables(run, case=CASE, state=None):
    """Write the tt tables of the model run in folder RUN to CASE behind a header. Returns the case path."""
    source = Path(run) / RUN_TABLES
    if not source.is_file():
        raise RuntimeError(f"the run {run} left no tt tables at {source}")
    entries = tables.read_table(source)
    if entries.get("corner") != "tt":
        raise RuntimeError(f"{source} holds tables at {entries.get('corner')}, not tt")
    text = source.read_text()
    seed = re.search(r"the lane's seed (\d+)", text)
    if not seed:
        raise RuntimeError(f"{source} does not name the lane's seed")
    commit, changed = state or tree_state()
    Path(case).write_text("\n".join(header(run, commit, changed, seed.group(1))) + "\n" + text)
    tables.read_table(case)
    return Path(case)


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the tt tables of a model run into the logic bench's case file")
    parser.add_argument("run", help="the model run's --out folder")
    parser.add_argument("--case", default=str(CASE), help="case file to write")
    args = parser.parse_args(argv)
    print(f"case tables: reading the tt tables of {args.run}", flush=True)
    try:
        path = copy_tables(args.run, args.case)
    except (RuntimeError, OSError, tables.TableError) as error:
        print(f"case tables failed: {error}", flush=True)
        return 1
    print(f"case tables: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
