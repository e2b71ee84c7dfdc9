"""PRBS7 and word packing tests"""

import numpy as np
import pytest

from measure import prbs


def test_first_bits_from_all_ones():
    print("checking the first PRBS7 bits from state 0x7f")
    assert prbs.prbs7(10).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_recurrence_and_period():
    print("checking the x^7 + x^6 + 1 recurrence over two periods")
    bits = prbs.prbs7(2 * prbs.PERIOD, state=0x35)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_run_lengths():
    print("checking the longest runs of ones and zeros")
    text = "".join(map(str, prbs.prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_start_state_shifts_the_sequence():
    print("checking that another start state gives a shifted sequence")
    base = prbs.prbs7(254)
    other = prbs.prbs7(127, state=0x15)
    assert not np.array_equal(base[:127], other)
    assert any(np.array_equal(base[k:k + 127], other) for k in range(127))


def test_pack_puts_the_earliest_bit_in_bit_zero():
    print("checking the word bit order")
    assert prbs.pack([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]).tolist() == [1, 128]
    assert prbs.unpack([1, 128]).tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]


def test_pack_round_trip():
    bits = prbs.prbs7(8 * 127)
    assert np.array_equal(prbs.unpack(prbs.pack(bits)), bits)


@pytest.mark.parametrize("state", [0, 128, -1, 2.5])
def test_bad_state_fails(state):
    with pytest.raises(ValueError):
        prbs.prbs7(10, state=state)


@pytest.mark.parametrize("bits", [[1, 0, 1], [0, 1, 2, 0, 0, 0, 0, 0], [[0, 1, 0, 1, 0, 1, 0, 1]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        prbs.pack(bits)


@pytest.mark.parametrize("words", [[256], [-1], [1.5], [[1, 2]]])
def test_garbled_words_fail(words):
    with pytest.raises(ValueError):
        prbs.unpack(words)
