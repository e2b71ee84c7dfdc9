import numpy as np
import pytest

from benches.offset import run as bench
from measure import offset, spice

REFERENCE = 0.518
VDD = 0.7


def search(name, slicer, code, levels, threshold):
    lines = []
    for level in levels:
        high = level > threshold
        lines.append(f"decision {name} {slicer} {code} {level:.6f} {VDD if high else 0.0} {0.0 if high else VDD}")
    return lines


def log(even_up=0.0601, odd_up_beyond=False, null_first=True):
    grid = np.arange(-0.2, 0.2001, 0.0002)
    lines = [f"vref {REFERENCE}"]
    for slicer, raw in (("even", 0.0101), ("odd", -0.0061)):
        start = REFERENCE + raw
        up = REFERENCE + 1.0 if slicer == "odd" and odd_up_beyond else start + (even_up if slicer == "even" else 0.0701)
        toward = -1 if raw > 0 else 1
        searches = [
            search("raw", slicer, 0, REFERENCE + grid[np.abs(grid) < 0.048], start),
            search("up", slicer, 15, start + grid[(grid >= 0) & (grid < 0.2)], up),
            search("down", slicer, -15, start - grid[(grid >= 0) & (grid < 0.2)], start - 0.0551),
        ]
        near = [search("null", slicer, toward * 2, REFERENCE + grid[np.abs(grid) < 0.02], REFERENCE + 0.0041),
                search("next", slicer, toward * 3, REFERENCE + grid[np.abs(grid) < 0.02], REFERENCE - 0.0031)]
        searches += near if null_first else near[::-1]
        lines += [line for group in searches for line in group]
    return "\n".join(lines) + "\n"


def test_seed_results_known_answer():
    print("raw +10 mV, reach +60/-55 mV, residual -3 mV at code -3 for the even slicer")
    results = bench.seed_results(log(), VDD)
    even = results["even"]
    assert even["raw"] == pytest.approx(0.0101, abs=3e-4)
    assert even["up"] == pytest.approx(0.0601, abs=3e-4) and not even["up_bound"]
    assert even["down"] == pytest.approx(0.0551, abs=3e-4) and not even["down_bound"]
    assert even["code"] == -3 and even["residual"] == pytest.approx(-0.0031, abs=3e-4)
    assert results["odd"]["raw"] == pytest.approx(-0.0061, abs=3e-4) and results["odd"]["code"] == 3


def test_code_choice_in_both_orders():
    print("the code nearest Vref is kept whichever search comes first")
    for null_first in (True, False):
        results = bench.seed_results(log(null_first=null_first), VDD)
        assert results["even"]["code"] == -3


def test_reach_beyond_the_window_is_flagged():
    print("an odd slicer that never flips at code +15 reports the window as a bound")
    odd = bench.seed_results(log(odd_up_beyond=True), VDD)["odd"]
    assert odd["up_bound"] and odd["up"] == pytest.approx(0.1995, abs=1e-3)
    assert not odd["down_bound"]


def test_missing_search_fails():
    print("a log without the down search must raise")
    text = "\n".join(line for line in log().splitlines() if not line.startswith("decision down even"))
    with pytest.raises(offset.DecisionError):
        bench.seed_results(text, VDD)
    with pytest.raises(spice.SimulationError):
        bench.seed_results(log().replace(f"vref {REFERENCE}", ""), VDD)
