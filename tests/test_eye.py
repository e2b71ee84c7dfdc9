"""Eye measurement tests"""

import numpy as np
import pytest

from measure import eye, prbs

UI = 125e-12
BITS = prbs.prbs7(127)


def nrz(bits, low=0.4, high=0.7, rise=0.2, jitter=None, start=1e-9, steps=100, highs=None):
    """Linear edges that start at each bit boundary (shifted by JITTER UI) and last RISE UI."""
    highs = np.full(len(bits), high) if highs is None else highs
    time = start - 2 * UI + np.arange((len(bits) + 4) * steps) * UI / steps
    volts = np.full_like(time, low if bits[0] == 0 else highs[0])
    level = volts[0]
    for k, bit in enumerate(bits):
        target = highs[k] if bit else low
        if target != level:
            shift = 0.0 if jitter is None else jitter[k]
            begin = start + (k + shift) * UI
            ramp = np.clip((time - begin) / (rise * UI), 0, 1)
            mask = time >= begin
            volts[mask] = level + (target - level) * ramp[mask]
            level = target
    return time, volts


def test_clean_eye_known_answer():
    print("measuring a clean eye from 0.4 to 0.7 V around 0.55 V")
    time, volts = nrz(BITS)
    result = eye.eye(time, volts, UI, 0.55, 1e-9, BITS)
    assert result.height == pytest.approx(0.30, abs=1e-9)
    assert result.width == pytest.approx(0.9, abs=1.5 / 128)
    assert result.centre == pytest.approx(0.55, abs=1.5 / 128)


def test_jitter_sets_the_width():
    print("measuring an eye whose edges wander by 0.1 UI either way")
    jitter = np.where(np.arange(127) % 3 == 0, -0.1, np.where(np.arange(127) % 3 == 1, 0.1, 0.0))
    time, volts = nrz(BITS, rise=0.2, jitter=jitter)
    result = eye.eye(time, volts, UI, 0.55, 1e-9, BITS)
    assert result.width == pytest.approx(0.8, abs=1.5 / 128)
    assert result.height == pytest.approx(0.30, abs=1e-9)


@pytest.mark.parametrize("threshold, top, bottom", [(0.5, 0.2, 0.1), (0.6, 0.1, 0.2)])
def test_offset_threshold_takes_the_smaller_margin(threshold, top, bottom):
    print(f"measuring the eye around {threshold} V")
    time, volts = nrz(BITS)
    result = eye.eye(time, volts, UI, threshold, 1e-9, BITS)
    assert result.height == pytest.approx(2 * min(top, bottom), abs=1e-9)
    assert (result.top, result.bottom) == (pytest.approx(top, abs=1e-9), pytest.approx(bottom, abs=1e-9))


@pytest.mark.parametrize("weak", ["first", "last"])
def test_one_weak_bit_sets_the_height(weak):
    print(f"measuring an eye with one weak one, placed {weak}")
    alone = [k for k in range(1, 126) if BITS[k - 1:k + 2].tolist() == [0, 1, 0]]
    highs = np.full(len(BITS), 0.7)
    highs[alone[0] if weak == "first" else alone[-1]] = 0.62
    time, volts = nrz(BITS, highs=highs)
    result = eye.eye(time, volts, UI, 0.55, 1e-9, BITS)
    assert result.height == pytest.approx(0.14, abs=1e-9)


def test_closed_eye_is_negative():
    print("measuring an eye with a zero above the threshold")
    time, volts = nrz(BITS)
    zeros = np.flatnonzero(BITS == 0)
    volts[(time > 1e-9 + (zeros[5] - 0.5) * UI) & (time < 1e-9 + (zeros[5] + 1.5) * UI)] = 0.6
    result = eye.eye(time, volts, UI, 0.55, 1e-9, BITS)
    assert result.height < 0
    assert result.width == 0


def test_wrong_bits_close_the_eye():
    print("measuring against the inverted pattern")
    time, volts = nrz(BITS)
    assert eye.eye(time, volts, UI, 0.55, 1e-9, 1 - BITS).height < 0


def test_align_finds_the_channel_delay():
    print("aligning a waveform delayed by 3.4 UI")
    time, volts = nrz(BITS[:100], start=1e-9 + 3.4 * UI)
    start = eye.align(time, volts, UI, 0.55, BITS[:90], 1e-9 + 2 * UI, 1e-9 + 6 * UI)
    assert start == pytest.approx(1e-9 + 3.4 * UI, abs=0.15 * UI)


def test_align_refuses_a_stuck_wave():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(eye.EyeError):
        eye.align(time, np.full_like(time, 0.7), UI, 0.55, BITS[:100], 1e-9, 2e-9)


def test_fold_outside_the_waveform_fails():
    time, volts = nrz(BITS)
    with pytest.raises(eye.EyeError):
        eye.eye(time, volts, UI, 0.55, 1e-9 + 10 * UI, BITS)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(damage):
    time, volts = nrz(BITS)
    if damage == "nan":
        volts[500] = np.nan
    elif damage == "backwards":
        time[500] = time[498]
    else:
        volts = volts[:-1]
    with pytest.raises(eye.EyeError):
        eye.eye(time, volts, UI, 0.55, 1e-9, BITS)


@pytest.mark.parametrize("bits", [np.zeros(127, dtype=int), np.r_[BITS[:126], 2], []])
def test_bad_bits_fail(bits):
    time, volts = nrz(BITS)
    with pytest.raises(eye.EyeError):
        eye.eye(time, volts, UI, 0.55, 1e-9, bits)
