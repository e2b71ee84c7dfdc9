import numpy as np
import pytest

from benches.lane import read
from measure import spice

PS = 1e-12


def waves(tmp_path, sources, nodes, stop):
    """Sources alone in ngspice, each into 1 kohm, sampled every picosecond."""
    deck = ["* read sources"] + sources + [f"R{node} {node} 0 1k" for node in nodes]
    deck += [f".tran 1p {stop:g}", ".control", "run", "wrdata sources.dat " + " ".join(f"v({node})" for node in nodes),
             ".endc", ".end"]
    spice.run("\n".join(deck), tmp_path, "sources")
    return spice.read_wrdata(tmp_path / "sources.dat", nodes)


def test_behavioural_source_follows_the_pwl(tmp_path):
    print("a B-source and a PWL source of the same levels agree at every picosecond, with 42 ps edges centred "
          "on the UI boundaries")
    levels = [1, 0, 0, 1, 0, 1, 1, 0]
    start, ui, edge = 300 * PS, 125 * PS, 42 * PS
    points = read.level_points(levels, start, ui, edge)
    sources = [read.pwl("Vold", "old", levels, start, ui, edge, high="1"), read.behavioural("Bnew", "new", points)]
    time, found = waves(tmp_path, sources, ["old", "new"], 1.6e-9)
    assert np.max(np.abs(found["new"] - found["old"])) < 1e-6

    # Check the edges' centres and slopes
    assert np.interp(start + ui, time, found["new"]) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(start + ui - 10.5 * PS, time, found["new"]) == pytest.approx(0.75, abs=1e-6)
    assert np.interp(start + 3 * ui + 10.5 * PS, time, found["new"]) == pytest.approx(0.75, abs=1e-6)
    assert np.interp(start + 2 * ui, time, found["new"]) == pytest.approx(0.0, abs=1e-6)


def test_behavioural_source_holds_its_last_level(tmp_path):
    print("a source whose last corner ends a falling edge stays at 0 V long after it")
    points = [(0.0, 1), (500 * PS, 1), (542 * PS, 0)]
    time, found = waves(tmp_path, [read.behavioural("Bdq", "dq", points)], ["dq"], 3e-9)
    assert np.interp(400 * PS, time, found["dq"]) == pytest.approx(1.0, abs=1e-6)
    assert np.abs(found["dq"][time > 542 * PS]).max() < 1e-6


def test_behavioural_source_takes_other_levels(tmp_path):
    print("levels 0.2 and 0.9 V replace 0 and 1")
    text = read.behavioural("Bdq", "dq", [(0.0, 0), (100 * PS, 0), (142 * PS, 1)], high=0.9, low=0.2)
    time, found = waves(tmp_path, [text], ["dq"], 300e-12)
    assert np.interp(50 * PS, time, found["dq"]) == pytest.approx(0.2, abs=1e-6)
    assert np.interp(250 * PS, time, found["dq"]) == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("name, points", [
    ("Bdq", []),
    ("Bdq", [(10 * PS, 0), (50 * PS, 1)]),
    ("Bdq", [(0.0, 0), (50 * PS, 0), (50 * PS, 1)]),
    ("Bdq", [(0.0, 0), (80 * PS, 0), (50 * PS, 1)]),
    ("Bdq", [(0.0, 0), (float("nan"), 1)]),
    ("Bdq", [(0.0, 0), (50 * PS, 2)]),
    ("Vdq", [(0.0, 0), (50 * PS, 1)]),
])
def test_garbled_behavioural_source_fails(name, points):
    print(f"{name} through {points} must fail")
    with pytest.raises(read.ReadError):
        read.behavioural(name, "dq", points)
