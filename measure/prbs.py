"""PRBS7 patterns and word packing"""

import numpy as np

PERIOD = 127
WORD_BITS = 8


def prbs7(count, state=0x7F):
    """COUNT line bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit start state.

    The register shifts left, the new bit is bit 6 xor bit 5, and that new bit is sent.
    """
    if not 0 < state < 128 or int(state) != state:
        raise ValueError(f"PRBS7 start state must be 1 to 127, not {state}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, not {count}")
    bits = np.empty(int(count), dtype=np.int8)
    register = int(state)
    for index in range(int(count)):
        new = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | new) & 0x7F
        bits[index] = new
    return bits


def pack(bits):
    """Line bits to 8-bit words. The earliest line bit of each word is bit 0 (d[0] or q[0])."""
    bits = _bit_array(bits)
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits do not fill whole words")
    weights = 1 << np.arange(WORD_BITS)
    return (bits.reshape(-1, WORD_BITS) * weights).sum(axis=1).astype(int)


def unpack(words):
    """8-bit words to line bits, bit 0 of each word first."""
    words = np.asarray(words)
    if words.ndim != 1 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("words must be a flat list of integers")
    if np.any((words < 0) | (words > 255)):
        raise ValueError("a word is outside 0 to 255")
    return ((words[:, None] >> np.arange(WORD_BITS)) & 1).astype(np.int8).reshape(-1)


def _bit_array(bits):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError("bits must be a flat sequence")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be 0 or 1")
    return array.astype(np.int8)
