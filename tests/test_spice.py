import pytest

from measure import spice

DIVIDER = """divider
v1 a 0 0.7
r1 a b 1k
r2 b 0 3k
.dc v1 0 0.7 0.35
.meas dc vb find v(b) at=0.7
.control
run
.endc
"""


def test_divider_known_answer(tmp_path):
    print("running a resistor divider")
    text = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.525, rel=1e-6)


def test_missing_measure_fails(tmp_path):
    text = spice.run(DIVIDER, tmp_path, "divider")
    with pytest.raises(spice.SimulationError):
        spice.measures(text, ["va"])


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 b 0 3k", "r2 b 0 {nothing}"), tmp_path, "broken")


def test_garbled_wrdata_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0\n1 2 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "w.txt", ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", ["a"])
