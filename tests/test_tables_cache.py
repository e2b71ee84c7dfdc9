"""Model tables shared within a corner"""

import pytest

from benches.model import cache


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for top in cache.SOURCES:
        (root / top).mkdir(parents=True)
    (root / "benches/run.py").write_text("print('bench')\n")
    wire = tmp_path / "wire.spice"
    wire.write_text(".param wire=0.15f\n")
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.include "{wire}"\n.param vdd=0.7\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n.subckt inv a y\n.ends\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "model/tt")}
    return root, environment, tmp_path


def test_key_ignores_the_bench_title_and_folder(project):
    root, environment, tmp_path = project
    first = cache.key(root, environment)
    other = tmp_path / "lane.spice"
    other.write_text("* The cells of bench lane\n.subckt inv a y\n.ends\n")
    lane = dict(environment, SIGNOFF_NETLIST=str(other), SIGNOFF_DIR=str(tmp_path / "lane/tt"))
    assert cache.key(root, lane) == first


@pytest.mark.parametrize("change", ["corner", "netlist", "included", "source"])
def test_key_follows_every_input(project, change):
    root, environment, tmp_path = project
    first = cache.key(root, environment)
    if change == "corner":
        environment = dict(environment, SIGNOFF_CORNER="ss")
    elif change == "netlist":
        (tmp_path / "cells.spice").write_text("* The cells of bench model\n.subckt inv a y b\n.ends\n")
    elif change == "included":
        (tmp_path / "wire.spice").write_text(".param wire=0.30f\n")
    else:
        (root / "benches/run.py").write_text("print('bench 2')\n")
    assert cache.key(root, environment) != first


def test_key_fails_without_its_inputs(project):
    root, environment, tmp_path = project
    with pytest.raises(cache.CacheError):
        cache.key(root, dict(environment, SIGNOFF_HEADER=""))
    (tmp_path / "wire.spice").unlink()
    with pytest.raises(cache.CacheError):
        cache.key(root, environment)


def test_tables_are_made_once(project, monkeypatch):
    root, environment, tmp_path = project
    monkeypatch.setattr(cache, "ROOT", root)
    made = []

    def make(place):
        made.append(place)
        path = place / "tables_tt.txt"
        path.write_text("corner tt\n")
        return path, 12.5

    store = tmp_path / "store"
    for bench in ("model", "lane"):
        folder = tmp_path / bench
        folder.mkdir()
        copy, cpu = cache.shared_tables(folder, make, log=lambda line: None, store=store,
                                        environment=dict(environment, SIGNOFF_DIR=str(folder)))
        assert copy == folder / "tables_tt.txt" and copy.read_text() == "corner tt\n" and cpu == 12.5
    assert len(made) == 1


def test_a_failed_make_leaves_nothing_to_take(project):
    root, environment, tmp_path = project
    store = tmp_path / "store"

    def broken(place):
        (place / "trim.log").write_text("partial\n")
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        cache.shared_tables(tmp_path, broken, log=lambda line: None, store=store, environment=environment)
    calls = []

    def make(place):
        calls.append(place)
        assert not (place / "trim.log").exists()
        path = place / "tables_tt.txt"
        path.write_text("corner tt\n")
        return path, 1.0

    cache.shared_tables(tmp_path, make, log=lambda line: None, store=store, environment=environment)
    assert len(calls) == 1
