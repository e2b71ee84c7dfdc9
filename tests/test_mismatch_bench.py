import numpy as np
import pytest

from benches.mismatch import copies, lines, vref, zq
from benches.mismatch import run as bench
from measure import impedance, mismatch, offset, spice

VDD = 0.7

LEG = """* a leg
.subckt leg on pad vddq vss legs=1
NM1 a on vss vss nmos_lvt l=20n nfin=2 m={legs}
NM2 b on vss vss nmos_lvt l=20n nfin=2 m={8*legs}
R1 pad b {1000*rscale/legs} m=1
Cw_on on vss {cwire*legs}
.ends leg
"""

BUFFER = """* a buffer
.subckt buf in out vdd vss
NM1 x in tail vss nmos_lvt l=20n nfin=8 m=1
NM2 y out tail vss nmos_lvt l=20n nfin=8 m=1
.ends buf
"""

LEVEL = """* a level
.subckt top a out vdd vss
xd a mid vdd vss dac
xb mid out vdd vss buf
.ends top
"""


# Copies

def test_legs_are_written_out_and_drawn_from_all_fins():
    print("a leg merged six times: multipliers 6 and 48, and a spread that follows 12 and 96 fins")
    text = copies.fixed_legs(LEG, "leg", 6)
    assert ".subckt leg on pad vddq vss legs=6" in text
    assert "nfin=2 m=6" in text and "nfin=2 m=48" in text and "{1000*rscale/legs}" in text
    small, large = [], []
    for seed in range(400):
        _, shifts = mismatch.draw(text, "leg", "x", seed)
        small.append(shifts["NM1"])
        large.append(shifts["NM2"])
    assert np.std(small) == pytest.approx(0.02 / np.sqrt(12), rel=0.12)
    assert np.std(large) == pytest.approx(0.02 / np.sqrt(96), rel=0.12)


def test_garbled_legs_fail():
    with pytest.raises(copies.MismatchError):
        copies.fixed_legs(LEG.replace("m={8*legs}", "m={legs+1}"), "leg", 6)
    with pytest.raises(copies.MismatchError):
        copies.fixed_legs(LEG.replace(" legs=1", ""), "leg", 6)
    with pytest.raises(copies.MismatchError):
        copies.fixed_legs(LEG, "leg", 0)


def test_shift_lands_on_the_gated_device_only():
    text, found = copies.shifted(BUFFER, "buf", "probe", "in", 0.005)
    assert found == [("NM1", "nmos")]
    assert ".subckt buf_probe in out vdd vss" in text and ".ends buf_probe" in text
    assert text.count("delvtrand=") == 1 and "tail vss nmos_lvt l=20n nfin=8 m=1 delvtrand=0.005" in text
    with pytest.raises(copies.MismatchError):
        copies.shifted(BUFFER, "buf", "probe", "nothere", 0.005)


def test_level_points_at_the_copies():
    text = copies.level(LEVEL, "top", "s3", ["buf"])
    assert ".subckt top_s3 a out vdd vss" in text and ".ends top_s3" in text
    assert "xb mid out vdd vss buf_s3" in text and "xd a mid vdd vss dac\n" in text
    with pytest.raises(copies.MismatchError):
        copies.level(LEVEL, "top", "s3", ["buf", "preamp"])


# Vref buffer

def vref_log(offsets, nominal=0.0001, probe=0.0050):
    lines_out = [f"offset_s{seed} = {value:.6e}" for seed, value in offsets.items()]
    lines_out += [f"offset_nominal = {nominal:.6e}", f"offset_probe = {nominal + probe:.6e}"]
    return "\n".join(lines_out) + "\n"


def test_buffer_offsets_and_probe():
    print("offsets read per seed, and a +5 mV shift on the input device reading +4.9 mV")
    found, nominal = vref.offsets(vref_log({1: -0.0021, 2: 0.0035}, probe=0.0049), [1, 2])
    assert found == {1: pytest.approx(-0.0021), 2: pytest.approx(0.0035)}
    assert nominal == pytest.approx(0.0001)


@pytest.mark.parametrize("moved", [-0.005, 0.010, 0.0025, 0.0])
def test_buffer_probe_of_wrong_sign_or_size_fails(moved):
    print(f"a +5 mV shift that moves the offset by {moved * 1e3:+.1f} mV")
    with pytest.raises(copies.MismatchError):
        vref.offsets(vref_log({1: 0.001}, probe=moved), [1])


def test_buffer_log_missing_or_garbled_fails():
    text = vref_log({1: 0.001, 2: 0.002})
    with pytest.raises(spice.SimulationError):
        vref.offsets(text.replace("offset_s2", "offset_x2"), [1, 2])
    with pytest.raises(spice.SimulationError):
        vref.offsets(text.replace("offset_s1 = 1", "offset_s1 = nan"), [1, 2])


# ZQ comparators

def bisection(name, swap, trip, steps=zq.STEPS):
    """The lines a bisection prints for a comparator that trips at TRIP."""
    low, high, out = VDD / 2 - zq.WINDOW, VDD / 2 + zq.WINDOW, []
    for _ in range(steps):
        middle = (low + high) / 2
        high_out = middle > trip
        out.append(f"trip {name} {swap} {middle:.9f} {VDD if high_out else 0.0:.6f}")
        if high_out:
            high = middle
        else:
            low = middle
    return out


def comparator_log(trips):
    text = ["supply 0.7"]
    for (name, swap), trip in trips.items():
        text += bisection(name, swap, trip)
    return "\n".join(text) + "\n"


def test_comparator_known_answer():
    print("trips at +3.1 and -1.9 mV: raw +2.5 mV, +0.6 mV after swap, +0.343 % of 240 ohm")
    half = VDD / 2
    trips = zq.read_trips(comparator_log({("pu1", "off"): half + 0.0031, ("pu1", "on"): half - 0.0019}), VDD)
    assert trips[("pu1", "off")] == pytest.approx(half + 0.0031, abs=5e-5)
    found = zq.comparator_errors(trips, ["pu1"], VDD)["pu1"]
    assert found["raw"] == pytest.approx(0.0025, abs=5e-5)
    assert found["left"] == pytest.approx(0.0006, abs=5e-5)
    assert found["error_pct"] == pytest.approx(400 * 0.0006 / VDD, abs=0.03)


def test_comparator_probe():
    print("a +5 mV shift on inp moves the raw offset by -5 mV and leaves the mean")
    nominal = {"raw": 0.0, "left": 0.0007}
    zq.check_probe({"raw": -0.0051, "left": 0.0007}, nominal, 0.005)
    for probe in ({"raw": 0.0051, "left": 0.0007}, {"raw": -0.0102, "left": 0.0007}, {"raw": -0.0051, "left": 0.0037}):
        with pytest.raises(copies.MismatchError):
            zq.check_probe(probe, nominal, 0.005)


def test_comparator_log_failures():
    half = VDD / 2
    good = comparator_log({("pu1", "off"): half + 0.001, ("pu1", "on"): half - 0.001})
    print("an undecided output, a garbled line, a trip outside the window and a missing swap")
    with pytest.raises(copies.MismatchError):
        zq.read_trips(good.replace(f" {VDD:.6f}\n", " 0.350000\n", 1), VDD)
    with pytest.raises(copies.MismatchError):
        zq.read_trips(good + "trip pu1 off 0.35\n", VDD)
    with pytest.raises(copies.MismatchError):
        zq.read_trips(comparator_log({("pu1", "off"): half + 0.05}), VDD)
    with pytest.raises(copies.MismatchError):
        zq.read_trips("supply 0.7\n", VDD)
    trips = zq.read_trips(comparator_log({("pu1", "off"): half + 0.001}), VDD)
    with pytest.raises(copies.MismatchError):
        zq.comparator_errors(trips, ["pu1"], VDD)


SUPPLY_DECK = """* supply read from its source
.param vdd=0.7
{source} vdd 0 {{vdd}}
R1 vdd 0 1k
.control
{supply}
op
.endc
.end
"""


def test_comparator_supply_comes_from_its_source(tmp_path):
    print("the comparator deck reads 0.7 V from Vdd before any analysis, and a deck without Vdd fails")
    log = spice.run(SUPPLY_DECK.format(source="Vdd", supply="\n".join(zq.SUPPLY)), tmp_path, "supply")
    assert "supply 0.7\n" in log
    with pytest.raises(spice.SimulationError):
        spice.run(SUPPLY_DECK.format(source="Vsupply", supply="\n".join(zq.SUPPLY)), tmp_path, "other")


def picoseconds(text):
    assert text.endswith("p")
    return float(text[:-1])


def test_comparator_deck_strobes_after_its_operating_point_only(monkeypatch):
    print("each step runs one operating point and reads the decision 250 ps after the strobe starts")
    monkeypatch.setattr(spice, "header", lambda: "")
    netlist = (".subckt zq_comp inp clk swap out vdd vss\nNM1 out inp vss vss nmos_lvt l=20n nfin=2\n"
               "NM2 out clk vss vss nmos_lvt l=20n nfin=2\n.ends zq_comp\n")
    deck = zq.comparator_deck(netlist, [1])
    body, control = deck.split(".control\n")
    assert body.rstrip().endswith(copies.SOURCE_STEPPING)
    assert control.startswith("\n".join(zq.SUPPLY) + "\n")
    assert "\nop\n" not in control and control.count("  tran ") == 1
    assert f"pulse(0 {{vdd}} {zq.STROBE_AT} " in body
    assert picoseconds(zq.DECIDED_AT) - picoseconds(zq.STROBE_AT) == 250
    assert picoseconds(zq.STROBE_AT) > 0 and picoseconds(zq.STOP) > picoseconds(zq.DECIDED_AT)


def test_static_decks_go_straight_to_source_stepping(monkeypatch):
    print("the code table sets source stepping once, and the legs deck gmin stepping, ahead of the control")
    monkeypatch.setattr(spice, "header", lambda: "")
    deck = zq.code_table_deck()
    assert deck.count(copies.SOURCE_STEPPING) == 1
    assert deck.index(copies.SOURCE_STEPPING) < deck.index(".control")
    monkeypatch.setattr(zq, "code_deck", lambda: "* no control\nR1 a 0 1k\n")
    with pytest.raises(copies.MismatchError):
        zq.code_table_deck()
    monkeypatch.setattr(zq, "code_deck", lambda: ".control\nop\n.endc\n.control\nop\n.endc\n")
    with pytest.raises(copies.MismatchError):
        zq.code_table_deck()
    legs = zq.legs_deck(LEG.replace(".subckt leg ", ".subckt pu_leg ").replace(".ends leg", ".ends pu_leg")
                        + LEG.replace(".subckt leg ", ".subckt pd_leg ").replace(".ends leg", ".ends pd_leg"),
                        [1], 65, 64)
    assert copies.SOURCE_STEPPING not in legs and legs.count(copies.GMIN_STEPPING) == 1
    assert legs.index(copies.GMIN_STEPPING) < legs.index(".control\nop\n")


# ZQ legs

def legs_log(seeds, per_leg):
    """Pad currents at VDDQ/2 for legs of the given per-leg resistance, signed as ngspice gives them."""
    half = VDD / 2
    text = []
    for tag in zq.leg_tags(seeds):
        for copy, (cell, legs) in zq.LEG_COPIES.items():
            ohms = (per_leg.get(copy, 240.0) if tag != "nominal" else 240.0) / legs
            current = (VDD - half) / ohms if cell == "pu_leg" else -half / ohms
            text.append(f"i_{copy}_{tag} = {current:.9e}")
    return "\n".join(text) + "\n"


def test_leg_errors_known_answer():
    print("driver PU legs 1 % high, PD replica chain 2 % high through the PU reference")
    per_leg = {"pu_odt": 242.4, "pu_top": 242.4, "pu_ref": 244.8}
    found = zq.leg_errors(legs_log([1], per_leg), [1], VDD)["s1"]
    assert found["pu"] == pytest.approx(1.0, abs=1e-3)
    assert found["odt"] == pytest.approx(1.0, abs=1e-3)
    assert found["pd"] == pytest.approx(2.0, abs=1e-3)


def test_leg_errors_failures():
    text = legs_log([1], {})
    print("a missing current, a current of the wrong sign and a nominal set that disagrees")
    with pytest.raises(spice.SimulationError):
        zq.leg_errors(text.replace("i_pd_drv_s1", "i_pd_drv_x1"), [1], VDD)
    with pytest.raises(impedance.ImpedanceError):
        zq.leg_errors(text.replace("i_pu_zq_s1 = ", "i_pu_zq_s1 = -"), [1], VDD)
    line = next(line for line in text.splitlines() if line.startswith("i_pu_odt_nominal"))
    value = float(line.split("=")[1])
    with pytest.raises(copies.MismatchError):
        zq.leg_errors(text.replace(line, f"i_pu_odt_nominal = {value * 6:.9e}"), [1], VDD)


# DQS lines

def square(time, rising, width, vdd, edge=20e-12):
    """A waveform that rises at each time in RISING with a linear edge and falls WIDTH later."""
    values = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / edge + 0.5, 0, 1)
        down = np.clip((time - start - width) / edge + 0.5, 0, 1)
        values += vdd * (up - down)
    return values


def line_record(path, delays, corner="tt", receiver=25e-12):
    """A wrdata file of one pair whose even and odd lines take the given delay at each segment's code."""
    segments, stop = lines.schedule(corner)
    period = lines.PERIOD
    count = segments[-1][2] + segments[-1][3]
    time = np.arange(0, stop, 0.5e-12)
    even_in = lines.START + receiver + period * np.arange(count)
    odd_in = even_in + period / 2
    code_of = np.concatenate([[k] * segment[3] for k, segment in enumerate(segments)])
    columns = {"clk_t1": square(time, even_in, period / 2, VDD), "clk_c1": square(time, odd_in, period / 2, VDD)}
    for line, inputs in (("even", even_in), ("odd", odd_in)):
        outputs = [edge + delays[line][code_of[k]] for k, edge in enumerate(inputs)]
        columns[f"{line}1"] = square(time, [edge for edge in outputs if edge < stop - 15e-12], period / 2, VDD)
    data = np.column_stack([array for name in lines.columns([1]) for array in (time, columns[name])])
    np.savetxt(path, data)
    return segments


def nominal_delays(shift):
    return [lines.NOMINAL[code] + shift for code in lines.CODES]


def test_line_skew_known_answer(tmp_path):
    print("even lines 2 ps slow and odd lines 1 ps fast at every code: +3 ps, and -3 ps swapped")
    line_record(tmp_path / "lines.txt", {"even": nominal_delays(2e-12), "odd": nominal_delays(-1e-12)})
    found = lines.pair_skews(tmp_path / "lines.txt", [1], VDD, "tt")
    assert len(found) == len(lines.CODES)
    for code in lines.CODES:
        assert found[(1, code)]["skew"] == pytest.approx(3e-12, abs=0.05e-12)
        assert found[(1, code)]["even"] == pytest.approx(lines.NOMINAL[code] + 2e-12, abs=0.05e-12)
    line_record(tmp_path / "lines.txt", {"even": nominal_delays(-1e-12), "odd": nominal_delays(2e-12)})
    found = lines.pair_skews(tmp_path / "lines.txt", [1], VDD, "tt")
    assert found[(1, lines.CODES[-1])]["skew"] == pytest.approx(-3e-12, abs=0.05e-12)


def test_hold_too_short_for_the_line_fails(tmp_path, monkeypatch):
    print("holds cut short, so that measured edges leave the line after the next code")
    monkeypatch.setitem(lines.SLOWER, "tt", 0.2)
    line_record(tmp_path / "lines.txt", {"even": nominal_delays(0), "odd": nominal_delays(0)})
    with pytest.raises(copies.MismatchError, match="after the next code"):
        lines.pair_skews(tmp_path / "lines.txt", [1], VDD, "tt")


def test_line_off_its_prediction_fails(tmp_path):
    print("a line 100 ps slower at fine 127 than the code before predicts")
    slow = nominal_delays(0)
    slow[2] += 100e-12
    line_record(tmp_path / "lines.txt", {"even": slow, "odd": nominal_delays(0)})
    with pytest.raises(copies.MismatchError, match="127"):
        lines.pair_skews(tmp_path / "lines.txt", [1], VDD, "tt")


def test_line_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        lines.pair_skews(tmp_path / "none.txt", [1], VDD, "tt")
    np.savetxt(tmp_path / "short.txt", np.zeros((10, 6)))
    with pytest.raises(spice.SimulationError):
        lines.pair_skews(tmp_path / "short.txt", [1], VDD, "tt")
    line_record(tmp_path / "lines.txt", {"even": nominal_delays(0), "odd": nominal_delays(0)})
    data = np.loadtxt(tmp_path / "lines.txt")
    data[:, 1] = 0.0
    np.savetxt(tmp_path / "flat.txt", data)
    with pytest.raises(copies.MismatchError):
        lines.pair_skews(tmp_path / "flat.txt", [1], VDD, "tt")


# Worst cases

def results(order):
    offsets = {1: -0.0042, 2: 0.0031}
    comparators = {"pu1": {"raw": 0.004, "left": 0.001, "error_pct": 0.57},
                   "pd1": {"raw": -0.009, "left": -0.0015, "error_pct": -0.86}}
    legs = {"s1": {"pu": 0.1, "odt": -0.3, "pd": 0.2}, "s2": {"pu": 0.05, "odt": 0.1, "pd": -0.25}}
    skews = {(1, (0, 0)): {"skew": 2e-12}, (2, (3, 127)): {"skew": -6e-12}}
    flip = (lambda mapping: dict(reversed(list(mapping.items())))) if order else (lambda mapping: mapping)
    return {"vref": {"offsets": flip(offsets)}, "zq_comp": {"comparators": flip(comparators)},
            "zq_legs": {"errors": flip(legs)}, "lines": {"skews": flip(skews)}}


@pytest.mark.parametrize("order", [False, True])
def test_worst_cases_in_both_orders(order):
    print("the largest magnitude wins whichever entry comes first")
    worst = bench.worst_cases(results(order))
    assert worst["vref_buf_offset"] == (1, pytest.approx(-0.0042))
    assert worst["zq_comp_offset"] == ("pd1", pytest.approx(-0.86))
    assert worst["zq_comp_raw"] == ("pd1", pytest.approx(-0.009))
    assert worst["zq_leg_mismatch"] == (("s1", "odt"), pytest.approx(-0.3))
    assert worst["dqs_line_skew"] == ((2, (3, 127)), pytest.approx(-6e-12))


def test_worst_of_nothing_fails():
    empty = results(False)
    empty["lines"]["skews"] = {}
    with pytest.raises(offset.DecisionError):
        bench.worst_cases(empty)
