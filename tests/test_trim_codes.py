import pytest

from benches.offset import codes as bench
from measure import offset

REFERENCE = 0.518
VDD = 0.7
LEVELS = (0.3422, 0.6992)


def known(slicer, code):
    """Steps of 12 mV next to code 0 shrinking by 0.6 mV a code, the odd slicer 5 mV lower."""
    step = sum(12e-3 - 0.6e-3 * k for k in range(abs(code)))
    return REFERENCE + (3e-3 if slicer == "even" else -5e-3) + (step if code > 0 else -step)


def search_lines(slicer, code, threshold):
    """One code's decisions as the search makes them: a guess 1.3 mV off, strides, then bisection to 0.1 mV."""
    decide = lambda level: f"decision codes {slicer} {code} {level:.6f} " + (
        f"{VDD} 0.0" if level > threshold else f"0.0 {VDD}")
    lines, level, stride = [], min(max(threshold + 1.3e-3, LEVELS[0]), LEVELS[1]), bench.STRIDE
    first = level > threshold
    toward = -1 if first else 1
    lines.append(decide(level))
    while True:
        previous, level = level, min(max(level + toward * stride, LEVELS[0]), LEVELS[1])
        if level == previous:
            return lines
        lines.append(decide(level))
        if (level > threshold) != first:
            break
        stride *= 2
    lower, upper = sorted((previous, level))
    while upper - lower >= bench.RESOLUTION:
        middle = (lower + upper) / 2
        lines.append(decide(middle))
        lower, upper = (lower, middle) if middle > threshold else (middle, upper)
    return lines


def seed_log(thresholds=known, held="0.7 0.0"):
    lines = [f"vref {REFERENCE}", "decision raw even 0 0.52 0.7 0.0", "decision raw odd 0 0.52 0.0 0.7"]
    for slicer in bench.SLICERS:
        other = "odd" if slicer == "even" else "even"
        for code in bench.CODES:
            for line in search_lines(slicer, code, thresholds(slicer, code)):
                lines += [line, f"held {other} 0.55 {held}"]
    return "\n".join(lines) + "\n"


def test_every_code_to_a_tenth_of_a_millivolt():
    print("all 31 codes of both slicers come back within 0.05 mV of their known thresholds")
    found = bench.seed_codes(seed_log(), VDD, LEVELS)
    for slicer in bench.SLICERS:
        for code in bench.CODES:
            assert found[slicer][code] == pytest.approx(known(slicer, code) - REFERENCE, abs=5e-5)
    assert found["odd"][0] == pytest.approx(-5e-3, abs=5e-5)
    assert found["even"][15] - found["even"][14] == pytest.approx(3.6e-3, abs=1e-4)


def test_steps_and_summary_known_answer():
    print("the smallest step is the 3.6 mV end step, the largest the 12 mV step next to code 0")
    found = {seed: bench.seed_codes(seed_log(), VDD, LEVELS) for seed in (1, 2)}
    figures = bench.summary(found)
    assert figures["smallest"][0] == pytest.approx(3.6e-3, abs=1e-4)
    assert figures["smallest"][1][2] in (-15, 14)
    assert figures["largest"][0] == pytest.approx(12e-3, abs=1e-4)
    assert figures["centre"][0] == pytest.approx(12e-3, abs=1e-4)
    assert figures["ends"][1] == pytest.approx(3.6e-3, abs=1e-4)
    assert figures["falling"] == [] and figures["outside"] == []


def test_smallest_step_found_in_both_orders():
    print("a 0.6 mV step on seed 2 is found whether seed 2 comes first or last")
    def narrow(slicer, code):
        return known(slicer, code) - (9.6e-3 if slicer == "even" and code >= 4 else 0.0)
    logs = {1: seed_log(), 2: seed_log(narrow)}
    for order in ((1, 2), (2, 1)):
        found = {seed: bench.seed_codes(logs[seed], VDD, LEVELS) for seed in order}
        step, (seed, slicer, code) = bench.summary(found)["smallest"]
        assert step == pytest.approx(0.6e-3, abs=1e-4) and (seed, slicer, code) == (2, "even", 3)


def test_falling_step_is_listed():
    print("a code whose threshold lies below the code before is listed as a falling step")
    def back(slicer, code):
        return known(slicer, code) - (12e-3 if slicer == "odd" and code == 8 else 0.0)
    figures = bench.summary({5: bench.seed_codes(seed_log(back), VDD, LEVELS)})
    assert (5, "odd", 7) in figures["falling"] and figures["smallest"][0] < 0


def test_code_outside_the_pad():
    print("a code that never turns up to the pad's level is outside, and its steps are left out")
    def away(slicer, code):
        return REFERENCE + 0.4 if slicer == "even" and code == 15 else known(slicer, code)
    found = bench.seed_codes(seed_log(away), VDD, LEVELS)
    assert found["even"][15] is None and 14 not in bench.steps(found["even"])
    assert bench.summary({3: found})["outside"] == [(3, "even", 15)]


def test_code_that_stopped_short_of_the_pad_fails():
    print("a code that decided one way throughout, without deciding at the pad's level, must raise")
    text = seed_log()
    lines = [line for line in text.splitlines() if not line.startswith("decision codes odd -4 ")]
    lines += ["decision codes odd -4 0.47 0.7 0.0", "decision codes odd -4 0.46 0.7 0.0"]
    with pytest.raises(bench.CodesError, match="without reaching the pad's level"):
        bench.seed_codes("\n".join(lines) + "\n", VDD, LEVELS)


def test_coarse_or_missing_code_fails():
    print("a code bisected only to 0.4 mV, a missing code and a search that gave up must raise")
    text = seed_log()
    coarse = [line for line in text.splitlines() if not line.startswith("decision codes even 2 ")]
    threshold = known("even", 2)
    coarse += [f"decision codes even 2 {threshold - 2e-4:.6f} 0.0 0.7", f"decision codes even 2 {threshold + 2e-4:.6f} 0.7 0.0"]
    with pytest.raises(bench.CodesError, match="resolved only to 0.400 mV"):
        bench.seed_codes("\n".join(coarse) + "\n", VDD, LEVELS)
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("decision codes odd 9 "))
    with pytest.raises(bench.CodesError, match="no search at code \\+9"):
        bench.seed_codes(missing, VDD, LEVELS)
    with pytest.raises(bench.CodesError, match="more than"):
        bench.seed_codes(text + "gave up odd 3\n", VDD, LEVELS)


def test_held_slicer_must_hold():
    print("a held slicer that decided 0, or a log without held readings, must raise")
    with pytest.raises(bench.CodesError, match="did not decide 1"):
        bench.seed_codes(seed_log(held="0.0 0.7"), VDD, LEVELS)
    text = "\n".join(line for line in seed_log().splitlines() if not line.startswith("held"))
    with pytest.raises(bench.CodesError, match="no decision of a held slicer"):
        bench.seed_codes(text, VDD, LEVELS)
    with pytest.raises(offset.DecisionError):
        bench.seed_codes(seed_log().replace("decision codes even 0 ", "decision codes even 0 x", 1), VDD, LEVELS)


def test_summary_of_nothing_fails():
    print("no seed, or a seed with no threshold inside the pad, must raise")
    with pytest.raises(bench.CodesError):
        bench.summary({})
    with pytest.raises(bench.CodesError):
        bench.summary({1: {"even": {code: None for code in bench.CODES}}})


def test_search_deck_is_bounded():
    print("each code's search is cut at the pad's levels and gives up after its most decisions")
    text = bench.code_search("odd", -7)
    assert text.count("if level > pad_high\n") == 3 and text.count("if level < pad_low\n") == 3
    assert f"if count > {bench.MOST_DECISIONS - 0.5}" in text and 'echo "gave up odd -7"' in text
    assert "alter Vpad_odd dc = level\n  let jump = hold_even - level" in text
    assert "alter Vpad_odd dc = hold_odd\n  let jump = level - hold_odd" in bench.code_search("even", 3)
