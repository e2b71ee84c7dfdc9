import numpy as np
import pytest

from measure import mismatch

CELL = """* a pair
.subckt pair a b vss
NM1 a a vss vss nmos_lvt l=20n nfin=4 m=1
NM2 b a vss vss nmos_lvt l=20n nfin=16 m=4
Cw_a a vss {cwire}
.ends pair
"""


def test_sigma_follows_fins():
    print("drawing 400 seeds of a 4-fin and a 64-fin device")
    small, large = [], []
    for seed in range(400):
        _, shifts = mismatch.draw(CELL, "pair", "x", seed)
        small.append(shifts["NM1"])
        large.append(shifts["NM2"])
    assert np.std(small) == pytest.approx(0.010, rel=0.12)
    assert np.std(large) == pytest.approx(0.0025, rel=0.12)


def test_copies_differ_and_repeat():
    first, one = mismatch.draw(CELL, "pair", "even", 7)
    again, _ = mismatch.draw(CELL, "pair", "even", 7)
    _, other = mismatch.draw(CELL, "pair", "odd", 7)
    assert first == again
    assert one["NM1"] != other["NM1"]
    assert ".subckt pair_even a b vss" in first and ".ends pair_even" in first
    assert first.count("delvtrand=") == 2


def test_missing_or_garbled_cell_fails():
    with pytest.raises(ValueError):
        mismatch.draw(CELL, "nothere", "x", 1)
    with pytest.raises(ValueError):
        mismatch.draw(CELL.replace("nfin=4 ", ""), "pair", "x", 1)


def test_multiplier_left_as_an_expression_fails():
    print("a merged leg's m={8*legs} must be written out before drawing, never read as one finger")
    with pytest.raises(ValueError):
        mismatch.draw(CELL.replace("m=4", "m={8*legs}"), "pair", "x", 1)
    text, _ = mismatch.draw(CELL.replace("m=4", "m=8"), "pair", "x", 1)
    assert text.count("delvtrand=") == 2
