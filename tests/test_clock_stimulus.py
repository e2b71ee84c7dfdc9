"""Word and slicer sources of the clock decks"""

import re
from pathlib import Path

import pytest

from benches.clocks import stimulus
from measure import prbs


def levels_at(source, time):
    """The level a PWL source line holds at TIME (between its edges)."""
    body = re.search(r"PWL\((.*)\)", source.replace("\n+", " ")).group(1).split()
    points = [(float(body[k].rstrip("p")) * (1e-12 if body[k].endswith("p") else 1.0), body[k + 1])
              for k in range(0, len(body), 2)]
    level = points[0][1]
    for point_time, point_level in points:
        if point_time <= time:
            level = point_level
    return level


def test_words_are_prbs7_with_d0_first():
    print("checking launch-flop word sources")
    deck = stimulus.words_deck(6, 225e-12, 1e-9)
    sources = deck.split("\nVword")
    words = prbs.pack(prbs.prbs7(48))
    for bit, source in enumerate(sources):
        for index, word in enumerate(words):
            held = levels_at(source, 600e-12 + index * 1e-9)
            assert held == ("{vdd}" if (word >> bit) & 1 else "0"), (bit, index)


def test_word_one_holds_bits_8_to_15():
    print("checking the second word against known PRBS7 bits")
    bits = prbs.prbs7(16)
    deck = stimulus.words_deck(2, 225e-12, 1e-9)
    sources = deck.split("\nVword")
    second = [1 if levels_at(source, 1.6e-9) == "{vdd}" else 0 for source in sources]
    assert second == list(bits[8:16])
    assert second != list(bits[0:8])


def test_lanes_split_even_and_odd():
    print("checking slicer sources")
    deck = stimulus.lanes_deck(8, 60e-12, 250e-12)
    even, odd = deck.split("\nVodd")
    bits = prbs.prbs7(16)
    for index in range(8):
        assert levels_at(even, 200e-12 + index * 250e-12) == ("{vdd}" if bits[2 * index] else "0")
        assert levels_at(odd, 325e-12 + index * 250e-12) == ("{vdd}" if bits[2 * index + 1] else "0")


def test_bad_count_fails():
    print("checking a garbled count")
    with pytest.raises(ValueError):
        stimulus.words_deck(-1, 225e-12, 1e-9)


def test_high_first_level_ramps_with_the_supplies():
    print("checking that a source starting high ramps from 0 V over the power-up")
    source = stimulus.pwl("Vword6", "word6", [0.0, 1225e-12], ["{vdd}", "0"])
    assert source.startswith("Vword6 word6 0 PWL( 0 0 500p {vdd} 1225p {vdd} 1245p 0")
    assert stimulus.pwl("Vword4", "word4", [0.0, 1225e-12], ["0", "{vdd}"]).startswith("Vword4 word4 0 PWL( 0 0 1225p 0")
    with pytest.raises(ValueError):
        stimulus.pwl("Vword6", "word6", [0.0, 300e-12], ["{vdd}", "0"])


def test_decks_hold_the_generated_sources():
    print("checking that both clock decks hold the sources that the generator writes")
    root = Path(__file__).resolve().parents[1] / "benches/clocks"
    serialiser = (root / "ser.sp").read_text()
    deserialiser = (root / "deser.sp").read_text()
    assert stimulus.words_deck(17, stimulus.WORD_START, 1e-9) in serialiser
    assert stimulus.lanes_deck(44, stimulus.SLICER_START + 60e-12, 250e-12) in deserialiser
    assert f"compose bits values {stimulus.expected(17)}" in serialiser
    assert f"compose bits values {stimulus.expected(11)}" in deserialiser
