import pytest

from benches.offset import headroom
from measure import offset

VDD = 0.7
REFERENCE = 0.518
LEVELS = (0.3422, 0.6992)
GAIN = 2.0

NETLIST = """* cells
.subckt rx_preamp inp inm outp outm vdd vss
NM1 outm inp tail vss nmos_slvt l=20n nfin=16 m=1
NM2 outp inm tail vss nmos_slvt l=20n nfin=16 m=1
.ends rx_preamp
.subckt sa_slicer inp inm clk trim_sign trim_mag[3] trim_mag[2] trim_mag[1] trim_mag[0] q qb vdd vss
NM9 dp inp tl vss nmos_lvt l=20n nfin=14 m=1
.ends sa_slicer
"""


def results(even_up=0.060, even_up_outside=False, odd_down=0.055):
    return {"even": {"raw": 0.010, "up": even_up, "down": 0.050, "up_outside": even_up_outside, "down_outside": False},
            "odd": {"raw": -0.006, "up": 0.070, "down": odd_down, "up_outside": False, "down_outside": False}}


def linear(pads, gain=GAIN):
    """A preamp whose output is GAIN times the pad's distance from Vref."""
    return {round(pad, 6): gain * (pad - REFERENCE) for pad in pads}


def log(outputs):
    return "".join(f"output {pad:.6f} {value:.6e}\n" for pad, value in outputs.items())


def test_top_thresholds_known_answer():
    print("even +15 flips 70 mV above Vref, odd -15 61 mV below")
    pads = headroom.top_thresholds(results(), REFERENCE, LEVELS)
    assert pads[("even", 15)] == pytest.approx(REFERENCE + 0.070)
    assert pads[("even", -15)] == pytest.approx(REFERENCE - 0.040)
    assert pads[("odd", 15)] == pytest.approx(REFERENCE + 0.064)
    assert pads[("odd", -15)] == pytest.approx(REFERENCE - 0.061)


def test_code_outside_the_pad_counts_at_its_edge():
    print("a +15 that never flipped is taken with the pad at its high level")
    pads = headroom.top_thresholds(results(even_up=0.171, even_up_outside=True), REFERENCE, LEVELS)
    assert pads[("even", 15)] == LEVELS[1]


def test_fractions_of_a_linear_preamp():
    print("a linear preamp: 70 mV of 182 mV up, 61 mV of 175.8 mV down")
    thresholds = headroom.top_thresholds(results(), REFERENCE, LEVELS)
    pads = headroom.pads_to_run(thresholds, VDD, LEVELS)
    values = headroom.fractions(thresholds, linear(pads), VDD, LEVELS)
    assert values[("even", 15)] == pytest.approx(0.070 / (VDD - REFERENCE), rel=1e-4)
    assert values[("odd", -15)] == pytest.approx(0.061 / (REFERENCE - LEVELS[0]), rel=1e-4)


def test_fraction_follows_the_output_not_its_scale():
    print("a preamp of twice the gain gives the same fractions; one that flattens at the top gives more")
    thresholds = headroom.top_thresholds(results(), REFERENCE, LEVELS)
    pads = headroom.pads_to_run(thresholds, VDD, LEVELS)
    single = headroom.fractions(thresholds, linear(pads), VDD, LEVELS)
    double = headroom.fractions(thresholds, linear(pads, 2 * GAIN), VDD, LEVELS)
    assert double == pytest.approx(single)
    flat = linear(pads)
    flat[round(VDD, 6)] /= 2
    assert headroom.fractions(thresholds, flat, VDD, LEVELS)[("even", 15)] == pytest.approx(
        2 * single[("even", 15)], rel=1e-6)


def test_output_of_the_wrong_sign_fails():
    print("a preamp wired with its outputs swapped does not follow the pad")
    thresholds = headroom.top_thresholds(results(), REFERENCE, LEVELS)
    pads = headroom.pads_to_run(thresholds, VDD, LEVELS)
    with pytest.raises(offset.DecisionError, match="does not follow"):
        headroom.fractions(thresholds, linear(pads, -GAIN), VDD, LEVELS)


def test_outputs_read_from_the_log():
    print("six operating points, read back")
    pads = [0.35, 0.45, 0.5, 0.6, 0.65, 0.7]
    outputs = headroom.read_outputs(log(linear(pads)), pads)
    assert outputs[0.6] == pytest.approx(GAIN * (0.6 - REFERENCE))


def test_missing_or_garbled_outputs_fail():
    print("a missing level, an extra level and a garbled value each fail")
    pads = [0.35, 0.5, 0.7]
    text = log(linear(pads))
    with pytest.raises(offset.DecisionError, match="none at 0.700000"):
        headroom.read_outputs(text.replace("output 0.700000", "outpt 0.700000"), pads)
    with pytest.raises(offset.DecisionError):
        headroom.read_outputs(text + "output 0.400000 1e-3\n", pads)
    with pytest.raises(offset.DecisionError, match="garbled"):
        headroom.read_outputs(text.replace("output 0.500000 ", "output 0.500000 nan"), pads)
    with pytest.raises(offset.DecisionError):
        headroom.read_outputs("", pads)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print("the largest fraction is found whichever seed comes first")
    per_seed = {3: {("even", 15): 0.52, ("odd", -15): 0.61}, 8: {("even", 15): 0.66, ("odd", 15): 0.40}}
    ordered = dict(list(per_seed.items())[::order])
    assert headroom.worst(ordered) == ((8, "even", 15), 0.66)


def test_worst_of_nothing_fails():
    with pytest.raises(offset.DecisionError):
        headroom.worst({})


def test_deck_runs_every_pad_on_the_seeds_copies(tmp_path, monkeypatch):
    print("the deck holds the seed's preamp and both slicers and steps the pad through every level")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = headroom.deck(NETLIST, 7, [0.35, 0.7], "main", ("even", "odd"))
    assert "foreach level 0.350000 0.700000" in text
    assert ".subckt rx_preamp_main" in text and ".subckt sa_slicer_even" in text and ".subckt sa_slicer_odd" in text
    assert "delvtrand=" in text
    assert text.rstrip().endswith(".end")
