"""Bit compare tests"""

import numpy as np
import pytest

from measure import bits, prbs

SENT = prbs.prbs7(400)


def test_clean_stream_aligns_at_its_lag():
    print("comparing 260 clean bits taken at lag 37")
    result = bits.compare(SENT[37:297], SENT)
    assert (result.errors, result.bits, result.lag) == (0, 260, 37)


def test_errors_are_counted_at_their_bits():
    print("comparing a stream with three flipped bits")
    received = SENT[10:300].copy()
    for index in (0, 100, 289):
        received[index] ^= 1
    result = bits.compare(received, SENT)
    assert (result.errors, result.lag) == (3, 10)
    assert result.error_index == [0, 100, 289]


def test_ties_pick_the_earliest_lag():
    print("checking that a periodic match picks the first period")
    result = bits.compare(SENT[130:400], SENT)
    assert result.lag == 3


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_stream_never_aligns(level):
    print(f"comparing a stream stuck at {level}")
    with pytest.raises(bits.CompareError):
        bits.compare(np.full(300, level), SENT)


def test_inverted_stream_never_aligns():
    print("comparing an inverted stream")
    with pytest.raises(bits.CompareError):
        bits.compare(1 - SENT[5:300], SENT)


def test_one_stuck_slicer_fails():
    print("comparing a stream whose odd bits are stuck low")
    received = SENT[20:300].copy()
    received[1::2] = 0
    result = bits.compare(received, SENT)
    assert (result.errors, result.lag) == (68, 20)


def test_short_stream_fails():
    with pytest.raises(bits.CompareError):
        bits.compare(SENT[:253], SENT)


@pytest.mark.parametrize("received", [[], np.r_[SENT[:299], 2], np.r_[SENT[:299], np.nan], [SENT[:300]]])
def test_garbled_stream_fails(received):
    with pytest.raises(bits.CompareError):
        bits.compare(received, SENT)


def test_sent_shorter_than_received_fails():
    with pytest.raises(bits.CompareError):
        bits.compare(SENT[:300], SENT[:280])


def test_decide_levels():
    print("deciding logic levels at 0.7 V")
    assert bits.decide([0.02, 0.69, 0.5, 0.2], 0.7).tolist() == [0, 1, 1, 0]


@pytest.mark.parametrize("levels", [[0.05, 0.35], [0.05, np.nan], [], [[0.1]]])
def test_decide_rejects_undecided_or_garbled(levels):
    with pytest.raises(bits.CompareError):
        bits.decide(levels, 0.7)
