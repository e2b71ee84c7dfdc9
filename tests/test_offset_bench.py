import numpy as np
import pytest

from benches.offset import run as bench
from measure import offset, spice

REFERENCE = 0.518
VDD = 0.7
LEVELS = (0.3422, 0.6992)


def search(name, slicer, code, levels, threshold):
    lines = []
    for level in levels:
        high = level > threshold
        lines.append(f"decision {name} {slicer} {code} {level:.6f} {VDD if high else 0.0} {0.0 if high else VDD}")
    return lines


def log(even_up=0.0601, odd_up_beyond=False, null_first=True, even_down_beyond=False, probe=True):
    grid = np.arange(-0.2, 0.2001, 0.0002)
    lines = [f"vref {REFERENCE}"]
    for slicer, raw in (("even", 0.0101), ("odd", -0.0061)):
        start = REFERENCE + raw
        up = REFERENCE + 1.0 if slicer == "odd" and odd_up_beyond else start + (even_up if slicer == "even" else 0.0701)
        down = REFERENCE - 1.0 if slicer == "even" and even_down_beyond else start - 0.0551
        toward = -1 if raw > 0 else 1
        ups = list(start + grid[(grid > 0) & (start + grid < LEVELS[1])]) + [LEVELS[1]] * probe
        downs = list(start - grid[(grid > 0) & (start - grid > LEVELS[0])]) + [LEVELS[0]] * probe
        searches = [
            search("raw", slicer, 0, REFERENCE + grid[np.abs(grid) < 0.048], start),
            search("up", slicer, 15, ups[::-1], up),
            search("down", slicer, -15, downs[::-1], down),
        ]
        near = [search("null", slicer, toward * 2, REFERENCE + grid[np.abs(grid) < 0.02], REFERENCE + 0.0041),
                search("next", slicer, toward * 3, REFERENCE + grid[np.abs(grid) < 0.02], REFERENCE - 0.0031)]
        searches += near if null_first else near[::-1]
        lines += [line for group in searches for line in group]
    return "\n".join(lines) + "\n"


def test_seed_results_known_answer():
    print("raw +10 mV, reach +60/-55 mV, residual -3 mV at code -3 for the even slicer")
    results = bench.seed_results(log(), VDD, LEVELS)
    even = results["even"]
    assert even["raw"] == pytest.approx(0.0101, abs=3e-4)
    assert even["up"] == pytest.approx(0.0601, abs=3e-4) and not even["up_outside"]
    assert even["down"] == pytest.approx(0.0551, abs=3e-4) and not even["down_outside"]
    assert even["code"] == -3 and even["residual"] == pytest.approx(-0.0031, abs=3e-4)
    assert results["odd"]["raw"] == pytest.approx(-0.0061, abs=3e-4) and results["odd"]["code"] == 3


def test_code_choice_in_both_orders():
    print("the code nearest Vref is kept whichever search comes first")
    for null_first in (True, False):
        results = bench.seed_results(log(null_first=null_first), VDD, LEVELS)
        assert results["even"]["code"] == -3


def test_code_beyond_the_pad_is_flagged():
    print("an odd slicer that never flips at code +15 up to the pad's high level is flagged as outside")
    odd = bench.seed_results(log(odd_up_beyond=True), VDD, LEVELS)["odd"]
    assert odd["up_outside"] and odd["up"] == pytest.approx(LEVELS[1] - REFERENCE + 0.0061, abs=1e-6)
    assert not odd["down_outside"]
    even = bench.seed_results(log(even_down_beyond=True), VDD, LEVELS)["even"]
    assert even["down_outside"] and not even["up_outside"]


def test_search_short_of_the_pad_fails():
    print("a reach search that never decided at the pad's level must raise")
    with pytest.raises(offset.DecisionError, match="never decided at the pad"):
        bench.seed_results(log(probe=False), VDD, LEVELS)
    with pytest.raises(offset.DecisionError, match="never decided at the pad"):
        bench.seed_results(log(), VDD, (LEVELS[0], LEVELS[1] + 0.01))


def results_with(outside):
    """Twenty seeds of two slicers, with the (seed, slicer, flag) entries of OUTSIDE set."""
    results = {}
    for seed in range(1, 21):
        results[seed] = {slicer: {"up_outside": (seed, slicer, "up") in outside,
                                  "down_outside": (seed, slicer, "down") in outside} for slicer in ("even", "odd")}
    return results


def test_outside_count_known_answer():
    print("no code outside counts 0; three on seed 7 and one on seed 2 count 3 at seed 7")
    assert bench.outside_count(results_with(set()))[:2][0] == 0
    outside = {(7, "even", "up"), (7, "odd", "up"), (7, "odd", "down"), (2, "even", "down")}
    count, seed, codes = bench.outside_count(results_with(outside))
    assert (count, seed) == (3, 7)
    assert sorted(codes) == [(2, "even", -15), (7, "even", 15), (7, "odd", -15), (7, "odd", 15)]


def test_outside_count_in_both_orders():
    print("the worse seed is picked whether it comes first or last")
    for first, second in ((3, 18), (18, 3)):
        outside = {(first, "even", "up"), (second, "even", "up"), (second, "odd", "down")}
        assert bench.outside_count(results_with(outside))[:2] == (2, second)


def test_outside_count_of_nothing_fails():
    print("no seed at all must raise")
    with pytest.raises(offset.DecisionError):
        bench.outside_count({})


def test_missing_search_fails():
    print("a log without the down search must raise")
    text = "\n".join(line for line in log().splitlines() if not line.startswith("decision down even"))
    with pytest.raises(offset.DecisionError):
        bench.seed_results(text, VDD, LEVELS)
    with pytest.raises(spice.SimulationError):
        bench.seed_results(log().replace(f"vref {REFERENCE}", ""), VDD, LEVELS)
