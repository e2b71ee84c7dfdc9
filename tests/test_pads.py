import pytest

from benches.offset import pads

VDD = 0.7


def test_levels_known_answer():
    print("pad_low 0.3422 and pad_high 0.6992 V come back as they were printed, rounded to 10 uV")
    text = "Circuit: pad levels\npad_low = 3.422013e-01\npad_high = 6.992000e-01\n"
    assert pads.read_levels(text, VDD) == (pytest.approx(0.34220, abs=1e-9), pytest.approx(0.69920, abs=1e-9))


def test_levels_swapped_or_outside_the_supply_fail():
    print("a low level above the high one, or a level above the supply, must raise")
    with pytest.raises(pads.PadError):
        pads.read_levels("pad_low = 0.6992\npad_high = 0.3422\n", VDD)
    with pytest.raises(pads.PadError):
        pads.read_levels("pad_low = 0.3422\npad_high = 1.3984\n", VDD)
    with pytest.raises(pads.PadError):
        pads.read_levels("pad_low = -0.01\npad_high = 0.6992\n", VDD)


def test_missing_twice_or_garbled_levels_fail():
    print("a missing level, a level printed twice and a garbled number must raise")
    with pytest.raises(pads.PadError, match="no pad_high"):
        pads.read_levels("pad_low = 0.3422\n", VDD)
    with pytest.raises(pads.PadError, match="twice"):
        pads.read_levels("pad_low = 0.3422\npad_low = 0.3422\npad_high = 0.6992\n", VDD)
    with pytest.raises(pads.PadError):
        pads.read_levels("pad_low = 0.34.22\npad_high = 0.6992\n", VDD)
    with pytest.raises(pads.PadError):
        pads.read_levels("", VDD)


def test_deck_drives_both_levels_into_the_termination(monkeypatch):
    print("the deck holds one copy driven low and one high, each into 40 ohm to VDDQ through the channel")
    monkeypatch.setattr(pads.spice, "header", lambda netlist=True: "")
    deck = pads.deck()
    assert "Vdata_low data_low 0 0" in deck and "Vdata_high data_high 0 1" in deck
    assert "Rodt_low pad_low vddq 40" in deck and "Rodt_high pad_high vddq 40" in deck
    assert deck.count(" chan_dq3") == 2 and "print pad_low pad_high" in deck
