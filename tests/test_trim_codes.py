import re

import pytest

from benches.model import tables
from benches.offset import codes as bench
from benches.offset import run as offset_bench
from measure import offset, spice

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
    assert "alter Vpad_odd dc" not in text and "alter Vpad_odd dc" not in bench.code_search("even", 3)


def pad_deck(order):
    """The bench's pad sources driven by decide's lines for each slicer in ORDER, read at t = 0 and just before
    each slicer's clock edge."""
    sources = [line.replace("{0.74*vdd}", "0.5") for line in offset_bench.CIRCUIT.splitlines()
               if line.split()[:1] and line.split()[0] in ("Vpad_odd", "Vpad_even", "Rpad", "Cpad")]
    lines = ["* pad steps"] + sources + [".control", "let hold_even = 0.55", "let hold_odd = 0.53", "let level = 0.47"]
    instants = (("start", "0p"), ("odd", tables.later("125p", bench.DELAY)), ("even", tables.later("250p", bench.DELAY)))
    for slicer in order:
        decide = bench.decide(slicer)
        lines.append(decide[:decide.index("  tran ")].rstrip())
        lines += [f"  tran 2p {tables.later(offset_bench.STOP, bench.DELAY)}"]
        lines += [f"  meas tran {slicer}_{name} find v(pad) at={at}" for name, at in instants]
        lines.append(f'  echo "pad {slicer} $&{slicer}_start $&{slicer}_odd $&{slicer}_even"')
        lines.append("  destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pad_levels(text):
    return {line.split()[1]: [float(value) for value in line.split()[2:]]
            for line in text.splitlines() if line.startswith("pad ")}


def test_pad_starts_at_the_held_level(tmp_path):
    print("each decision starts with the pad at the held slicer's level, the odd level stepped in after t = 0")
    for order in (("even", "odd", "even"), ("odd", "even")):
        found = pad_levels(spice.run(pad_deck(order), tmp_path, "pads"))
        assert found["odd"] == pytest.approx([0.55, 0.47, 0.55], abs=1e-5)
        assert found["even"] == pytest.approx([0.53, 0.53, 0.47], abs=1e-5)


def pulse(text, source):
    """The numbers of SOURCE's pulse in a deck line or an alter line, in seconds and volts, with None for a
    parameter or vector and the supply as 1."""
    match = re.search(rf"(?im)^\s*(?:{source}\s+\S+\s+\S+\s+pulse\(|alter @{source}\[pulse\] = \[)([^)\]]*)", text)
    if not match:
        raise AssertionError(f"no pulse of {source}")
    scale = {"p": 1e-12, "n": 1e-9, "": 1.0}
    values = []
    for word in match.group(1).split():
        if word in ("{vdd}", "$&supply"):
            values.append(1.0)
        elif word.startswith(("{", "$&")):
            values.append(None)
        else:
            number = re.fullmatch(r"(-?[\d.]+)([pn]?)", word)
            values.append(float(number.group(1)) * scale[number.group(2)])
    return values


def test_walks_clock_one_period_later():
    print("the walks' clocks, pad return and readings are the offset bench's, one period later")
    text = bench.control((0.34, 0.70), VDD)
    walks = text[text.index("delete all"):]
    for source in ("Vclk_even", "Vclk_odd"):
        bench_pulse, walk_pulse = pulse(offset_bench.CIRCUIT, source), pulse(walks, source)
        assert walk_pulse[2] == pytest.approx(bench_pulse[2] + 250e-12)
        assert walk_pulse[:2] + walk_pulse[3:] == bench_pulse[:2] + bench_pulse[3:]
    assert pulse(walks, "Vpad_even")[2] == pytest.approx(pulse(offset_bench.CIRCUIT, "Vpad_even")[2] + 250e-12)
    assert "tran 2p 662p" in walks and "at=540p" in walks and "at=660p" in walks and "time > 542p" in walks
    assert "at=290p" not in walks and "time > 292p" not in walks
    assert walks.count("stop when") == 2 and text.count("stop when") == 4


def test_later_times():
    print("a deck time moves by the delay given, and a garbled one fails")
    assert tables.later("290p", 250e-12) == "540p" and tables.later("125p", 0) == "125p"
    assert tables.later("0p", 1e-12) == "1p"
    assert tables.sample() == tables.sample(delay=0) and "at=290p" in tables.sample()
    for garbled in ("290", "290n", "", "p"):
        with pytest.raises(tables.TablesError):
            tables.later(garbled, 250e-12)


def test_both_latches_start_resolved(monkeypatch):
    print("the deck holds both latches resolved at the operating point, as the offset bench's nodesets aim")
    monkeypatch.setattr(bench.spice, "header", lambda: "")
    monkeypatch.setattr(bench.tables, "seed_circuit", lambda netlist, seed: "* circuit\n")
    text = bench.deck("", 1, (0.34, 0.70), VDD)
    for slicer in bench.SLICERS:
        nodeset = re.search(rf"(?m)^\.nodeset (v\(Xslicer_{slicer}\.xp\)=\S+ v\(Xslicer_{slicer}\.xm\)=\S+)$",
                            offset_bench.SLICER.replace("SLICER", slicer)).group(1)
        assert text.index(f".ic {nodeset}\n") < text.index(".control")
