from pathlib import Path

import numpy as np
import pytest

from benches.model import case_tables
from measure import tables

PS = 1e-12


def run_tables(folder, corner="tt", seed_note="the lane's seed 100,"):
    """A model run's folder holding a small table at CORNER, as the tables run writes it."""
    entries = {"corner": corner, "vdd": 0.7, "ui": 125 * PS, "pulse_step": 1 * PS, "response_ui": 2,
               "pulse_victim": np.linspace(0, 0.3, 250), "pulse_aggressor1": np.zeros(250),
               "pulse_aggressor2": np.zeros(250), "noise": 1.5e-3}
    path = Path(folder) / case_tables.RUN_TABLES.replace("tt", corner)
    path.parent.mkdir(parents=True)
    tables.write_table(path, entries, {None: [f"offsets of {seed_note} both slicers"]})
    return Path(folder)


def test_case_tables_copy_a_tt_run(tmp_path):
    print("the tt tables of a run are copied whole behind a header that names the run, commit and seed")
    run = run_tables(tmp_path / "run")
    case = case_tables.copy_tables(run, tmp_path / "case.txt", state=("abc1234", True))
    text = case.read_text()
    assert text.startswith("# Generated for the logic bench by benches/model/case_tables.py")
    assert "commit abc1234 with changes not yet committed" in text and "seed 100." in text
    assert text.endswith((run / case_tables.RUN_TABLES).read_text())
    assert tables.read_table(case)["response_ui"] == 2
    clean = case_tables.copy_tables(run, tmp_path / "clean.txt", state=("abc1234", False)).read_text()
    assert "commit abc1234, on" in clean.replace("\n# ", " ")


def test_case_tables_refuse_other_runs(tmp_path):
    print("a run without tables, tables at ss, or tables that name no seed must fail")
    with pytest.raises(RuntimeError, match="left no tt tables"):
        case_tables.copy_tables(tmp_path / "none", tmp_path / "case.txt", state=("abc1234", False))
    ss = run_tables(tmp_path / "ss", corner="ss")
    (ss / case_tables.RUN_TABLES).parent.mkdir(parents=True)
    (ss / case_tables.RUN_TABLES).write_text((ss / case_tables.RUN_TABLES.replace("tt", "ss")).read_text())
    with pytest.raises(RuntimeError, match="not tt"):
        case_tables.copy_tables(ss, tmp_path / "case.txt", state=("abc1234", False))
    unnamed = run_tables(tmp_path / "unnamed", seed_note="a seed")
    with pytest.raises(RuntimeError, match="seed"):
        case_tables.copy_tables(unnamed, tmp_path / "case.txt", state=("abc1234", False))


def test_case_tables_refuse_a_garbled_run(tmp_path):
    print("tables whose response length disagrees with their points must fail")
    run = run_tables(tmp_path / "run")
    path = run / case_tables.RUN_TABLES
    path.write_text(path.read_text().replace("response_ui 2", "response_ui 3"))
    with pytest.raises(tables.TableError):
        case_tables.copy_tables(run, tmp_path / "case.txt", state=("abc1234", False))
