import re

import pytest

from benches.model import tables as bench
from measure import offset

REFERENCE = 0.518
VDD = 0.7
LEVELS = (0.3422, 0.6992)


def threshold_at(slicer, code):
    """Known thresholds: steps of 10 mV near code 0 shrinking to 3 mV, the odd slicer 6 mV lower."""
    step = sum(10e-3 - 0.5e-3 * k for k in range(abs(code)))
    return REFERENCE + (4e-3 if slicer == "even" else -2e-3) + (step if code > 0 else -step)


def bisect_lines(search, slicer, code, low, high, threshold, steps):
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        one = middle > threshold
        lines.append(f"decision {search} {slicer} {code} {middle:.6g} {VDD if one else 0.0} {0.0 if one else VDD}")
        low, high = (low, middle) if one else (middle, high)
    return lines


def walk_log(thresholds=threshold_at, passes=bench.SHIFTS):
    """A trim run's log as the walk writes it: the raw search, then for every code of both slicers a window,
    placed by the walk's rule and cut at the pad's levels, and its bisection. A code whose bisection decided one
    way throughout is searched again as the deck's shift does, up to PASSES times, each pass also bisecting the
    other slicer inside its bracket at levels 1 mV off its threshold, so that those decisions contradict it."""
    lines = [f"vref {REFERENCE}"]
    for slicer in ("even", "odd"):
        lines += bisect_lines("raw", slicer, 0, REFERENCE - 0.048, REFERENCE + 0.048, thresholds(slicer, 0), 12)
    for slicer in ("even", "odd"):
        other = "odd" if slicer == "even" else "even"
        for direction in (1, -1):
            last, span = thresholds(slicer, 0), bench.FIRST_SPAN
            for magnitude in range(1, 16):
                code = direction * magnitude
                if direction > 0:
                    low, high = last - bench.BEHIND, last + span
                else:
                    low, high = last - span, last + bench.BEHIND
                low, high = max(low, LEVELS[0]), min(high, LEVELS[1])
                lines.append(f"window trim {slicer} {code} {low:.6g} {high:.6g}")
                threshold = thresholds(slicer, code)
                lines += bisect_lines("trim", slicer, code, low, high, threshold, 12)
                for number in range(passes):
                    width = 2 * (high - low)
                    if threshold > high and high < LEVELS[1]:
                        low, high = high - bench.BEHIND, min(high + width, LEVELS[1])
                    elif threshold < low and low > LEVELS[0]:
                        low, high = max(low - width, LEVELS[0]), low + bench.BEHIND
                    else:
                        break
                    lines.append(f"shift trim {slicer} {code} {number} {low:.6g} {high:.6g}")
                    lines += bisect_lines(f"shift{number}", slicer, code, low, high, threshold, 12)
                    wrong = thresholds(other, code) + 1e-3
                    lines += bisect_lines(f"shift{number}", other, code, wrong - 2e-3, wrong + 2e-3, wrong, 4)
                span = max(bench.MIN_SPAN, bench.WALK * direction * (threshold - last))
                last = threshold
    return "\n".join(lines) + "\n"


def test_thresholds_of_a_known_walk():
    print("every code comes back within 10 uV of its known threshold, odd slicer 6 mV below even")
    found = bench.slicer_thresholds(walk_log(), VDD, LEVELS)
    for slicer in ("even", "odd"):
        for code in bench.TRIMS:
            assert found[slicer][code] == pytest.approx(threshold_at(slicer, code) - REFERENCE, abs=1e-5)
    assert found["even"][15] - found["even"][14] == pytest.approx(3e-3, abs=2e-5)
    assert found["odd"][-1] == pytest.approx(-12e-3, abs=2e-5)


def runaway(side):
    """Thresholds of the odd slicer whose steps double past code 8 on SIDE (+1 up, -1 down), as a trim beyond
    the preamp's range does, until they leave the pad."""
    def thresholds(slicer, code):
        if slicer == "odd" and code * side > 8:
            return threshold_at(slicer, side * 8) + side * 6e-3 * (2 ** (abs(code) - 7) - 2)
        return threshold_at(slicer, code)
    return thresholds


def test_runaway_code_names_the_pad_level():
    print("a code past the pad's high or low level raises with that level, the code and the slicer")
    with pytest.raises(bench.TablesError, match=r"trim code \+12 of the odd slicer .* above the pad's high level of 0.6992"):
        bench.slicer_thresholds(walk_log(runaway(1)), VDD, LEVELS)
    with pytest.raises(bench.TablesError, match=r"trim code -12 of the odd slicer .* below the pad's low level of 0.3422"):
        bench.slicer_thresholds(walk_log(runaway(-1)), VDD, LEVELS)


def jump(slicer, code):
    """Known thresholds with the even slicer's code +3 moved 50 mV up, past its window, as an MSB step can."""
    return threshold_at(slicer, code) + (0.05 if slicer == "even" and code == 3 else 0.0)


def test_a_code_past_its_window_is_searched_again():
    print("a code that overran its window is found by the shifts, and the other slicer's shift decisions are unused")
    found = bench.slicer_thresholds(walk_log(jump), VDD, LEVELS)
    assert found["even"][3] == pytest.approx(jump("even", 3) - REFERENCE, abs=1e-5)
    assert found["odd"][3] == pytest.approx(threshold_at("odd", 3) - REFERENCE, abs=1e-5)
    assert found["even"][4] == pytest.approx(threshold_at("even", 4) - REFERENCE, abs=1e-4)


def test_short_window_is_not_taken_for_the_pad():
    print("a code still outside its window when the shifts end short of the pad raises as a walk failure")
    def far(slicer, code):
        return jump(slicer, code) + (0.07 if slicer == "even" and code == 3 else 0.0)
    assert bench.slicer_thresholds(walk_log(far, passes=2), VDD, LEVELS)["even"][3] == pytest.approx(
        far("even", 3) - REFERENCE, abs=1e-4)
    with pytest.raises(bench.TablesError, match=r"trim code \+3 of the even slicer did not flip inside its window"):
        bench.slicer_thresholds(walk_log(far, passes=1), VDD, LEVELS)
    with pytest.raises(bench.TablesError, match=r"trim code \+3 of the even slicer did not flip inside its window"):
        bench.slicer_thresholds(walk_log(jump, passes=0), VDD, LEVELS)


def test_missing_or_garbled_walk_fails():
    print("a missing code, a missing Vref line and a garbled decision must raise")
    text = walk_log()
    dropped = "\n".join(line for line in text.splitlines() if not re.match(r"decision trim odd -7 ", line))
    with pytest.raises(bench.TablesError, match="no threshold at trim -7"):
        bench.slicer_thresholds(dropped, VDD, LEVELS)
    with pytest.raises(Exception):
        bench.slicer_thresholds(text.replace(f"vref {REFERENCE}\n", ""), VDD, LEVELS)
    with pytest.raises(offset.DecisionError):
        bench.slicer_thresholds(text.replace("decision trim even 5 ", "decision trim even 5 x", 1), VDD, LEVELS)
    with pytest.raises(bench.TablesError, match="garbled window"):
        bench.trim_windows("window trim even 4 0.5x 0.6\n".replace("0.5x", "1e999e"))
    with pytest.raises(bench.TablesError, match="garbled shift"):
        bench.trim_windows("shift trim even 4 0 0.5 1e999e\n")
    with pytest.raises(bench.TablesError, match="shift line .* does not parse"):
        bench.trim_windows("shift trim even 4 0.5 0.6\n")
    shifted = walk_log(jump)
    assert "decision shift0 even 3 " in shifted
    with pytest.raises(bench.TablesError, match="no threshold at trim 3"):
        bench.slicer_thresholds(shifted.replace("decision shift0 even 3 ", "decision shift9 even 3 "), VDD, LEVELS)


def test_trim_deck_cuts_every_window_at_the_pad(monkeypatch):
    print("the walk's deck carries the pad's levels and cuts and echoes each of the 60 code windows")
    monkeypatch.setattr(bench, "seed_circuit", lambda netlist, seed: "")
    monkeypatch.setattr(bench.spice, "header", lambda: "")
    deck = bench.trim_deck("", VDD, LEVELS)
    assert "let pad_low = 0.342200\nlet pad_high = 0.699200\n" in deck
    assert deck.count("if high_even > pad_high\n  let high_even = pad_high\nend\n") == 30
    assert deck.count("if low_odd < pad_low\n  let low_odd = pad_low\nend\n") == 30
    assert len(re.findall(r'echo "window trim (even|odd) -?\d+ ', deck)) == 60
    assert len(re.findall(r'echo "shift trim (even|odd) -?\d+ \$&pass ', deck)) == 120
    assert deck.count('echo "decision shift$&pass even $&code_even ') == 30
    assert deck.count(f"  if pass < {bench.SHIFTS}\n") == 60
