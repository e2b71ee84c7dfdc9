import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/lane"))

import write  # noqa: E402

from measure import bits, eye, prbs  # noqa: E402

UI = write.UI


def nrz(pattern, delay, spread, low=0.3, high=0.7, edge=25e-12, step=1e-12):
    """Line levels for PATTERN from t = 0, bit k starting at delay + k UI, with every other transition late by SPREAD."""
    time = np.arange(0, (len(pattern) + 2) * UI, step)
    volts = np.full(len(time), high if pattern[0] else low)
    for k in range(1, len(pattern)):
        if pattern[k] == pattern[k - 1]:
            continue
        centre = delay + k * UI + (spread if k % 2 else 0.0)
        ramp = np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
        change = (high - low) if pattern[k] else (low - high)
        volts = volts + np.where(time >= centre - edge / 2, change * ramp, 0.0)
    return time, volts


# Widest gap

def test_gap_between_two_levels():
    print("two clusters 0.4 V apart")
    column = np.concatenate([np.full(50, 0.2), np.full(50, 0.6)])
    gap, middle = write.widest_gap(column)
    assert gap == pytest.approx(0.4)
    assert middle == pytest.approx(0.4)


def test_gap_picks_the_wider_of_two_in_both_orders():
    print("three clusters, the wide gap below and then above")
    low_wide = np.concatenate([np.full(40, 0.1), np.full(20, 0.5), np.full(40, 0.7)])
    high_wide = np.concatenate([np.full(40, 0.1), np.full(20, 0.3), np.full(40, 0.7)])
    assert write.widest_gap(low_wide) == pytest.approx((0.4, 0.3))
    assert write.widest_gap(high_wide) == pytest.approx((0.4, 0.5))


def test_gap_ignores_a_few_outliers():
    print("outliers above the eye")
    column = np.concatenate([np.full(45, 0.3), np.full(50, 0.7), np.full(5, 2.0)])
    assert write.widest_gap(column) == pytest.approx((0.4, 0.5))


@pytest.mark.parametrize("column", [np.full(10, 0.3), np.array([0.3, np.nan] * 20)])
def test_gap_rejects_short_or_garbled_columns(column):
    print("a short or garbled column")
    with pytest.raises(write.WriteError):
        write.widest_gap(column)


# Far-end receiver

def receive(line, delay, spread, shift=13, start_bit=20):
    time, volts = nrz(line, delay, spread)
    result = write.far_end_receiver(time, volts, start_bit * UI, 264, line[start_bit - shift:])
    comparison, offset = result[0], result[1]
    assert comparison.lag == shift + int(np.floor((offset - delay) / UI))
    return result


def test_receiver_known_eye():
    print("PRBS7 with 40 ps of transition spread")
    line = prbs.prbs7(320)
    delay, spread = 40e-12, 40e-12
    comparison, offset, threshold, found = receive(line, delay, spread)
    assert comparison.errors == 0
    assert comparison.bits == 264
    assert threshold == pytest.approx(0.5, abs=2e-3)
    assert found.height == pytest.approx(0.4, abs=2e-3)
    assert found.width == pytest.approx((UI - spread) / UI, abs=0.02)
    assert offset % UI == pytest.approx((delay + (UI + spread) / 2) % UI, abs=1e-12)


def test_receiver_finds_the_centre_when_the_delay_moves():
    print("20 ps of spread, 90 ps later")
    line = prbs.prbs7(320)
    _, offset, _, found = receive(line, 90e-12, 20e-12)
    assert offset % UI == pytest.approx((90e-12 + 72.5e-12) % UI, abs=1e-12)
    assert found.width == pytest.approx(105 / 125, abs=0.02)


def test_receiver_inverted_line_fails():
    print("an inverted line must not align")
    line = prbs.prbs7(320)
    time, volts = nrz(1 - line, 40e-12, 20e-12)
    with pytest.raises(bits.CompareError):
        write.far_end_receiver(time, volts, 20 * UI, 264, line[7:])


def test_receiver_counts_a_flipped_bit():
    print("one bit sent wrong on the line")
    line = prbs.prbs7(320)
    wrong = line.copy()
    wrong[100] ^= 1
    time, volts = nrz(wrong, 40e-12, 0.0)
    comparison, _, _, found = write.far_end_receiver(time, volts, 20 * UI, 264, line[7:])
    assert comparison.errors == 1
    assert found.height < 0


def test_receiver_rejects_a_short_or_garbled_waveform():
    print("a waveform shorter than the fold, and one holding NaN")
    line = prbs.prbs7(320)
    time, volts = nrz(line, 40e-12, 0.0)
    with pytest.raises(eye.EyeError):
        write.far_end_receiver(time[:5000], volts[:5000], 20 * UI, 264, line)
    volts[5000] = np.nan
    with pytest.raises(eye.EyeError):
        write.far_end_receiver(time, volts, 20 * UI, 264, line)


# Crossings

def test_crossings_tell_rising_from_falling():
    print("a 1 GHz sine, rising and falling")
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    assert write.crossings(time, wave, 0.5) == pytest.approx([1 / 12 * 1e-9 + k * 1e-9 for k in range(3)], abs=1e-13)
    assert write.crossings(time, wave, 0.5, rising=False) == pytest.approx(
        [5 / 12 * 1e-9 + k * 1e-9 for k in range(3)], abs=1e-13)


# Capture edges and word latency

def test_capture_edges_pair_words_with_edges():
    print("ck1 rising 100 ps after reset, data changing 255 ps after the grid")
    changes = 1e-9 + 255e-12 + np.arange(10) * write.WORD
    rising = 2.1e-9 + np.arange(8) * write.WORD
    captures, margin = write.capture_edges(rising, changes)
    assert np.isnan(captures[0]) and np.isnan(captures[9])
    assert captures[1:9] == pytest.approx(rising)
    assert margin == pytest.approx(155e-12)


def test_capture_edges_margin_is_the_closest_edge_either_side():
    print("an edge 30 ps after a change, then 30 ps before one")
    changes = np.arange(6) * write.WORD
    assert write.capture_edges(changes[:-1] + 30e-12, changes)[1] == pytest.approx(30e-12)
    assert write.capture_edges(changes[1:] - 30e-12, changes)[1] == pytest.approx(30e-12)


def test_capture_edges_reject_a_missed_or_doubled_word():
    print("a word with no edge, and a word with two")
    changes = np.arange(8) * write.WORD
    rising = changes[:-1] + 0.5 * write.WORD
    with pytest.raises(write.WriteError):
        write.capture_edges(np.delete(rising, 3), changes)
    with pytest.raises(write.WriteError):
        write.capture_edges(np.sort(np.append(rising, rising[3] + 0.25 * write.WORD)), changes)


def test_word_latency_known():
    print("words loaded on ck1 falling edges, bit 0 sampled later")
    captures = 2e-9 + np.arange(40) * write.WORD
    falling = captures + 0.5e-9
    start, phase, lag = 10e-9, 60e-12, 29
    latency = write.word_latency(start, lag, phase, 30, captures, falling)
    first = 4
    expected = start + phase + (8 * first - lag) * UI - falling[first]
    assert latency == pytest.approx(np.full(30, expected))
    assert write.word_latency(start, lag + 8, phase, 30, captures, falling) == pytest.approx(latency - write.WORD)


def test_word_latency_needs_every_edge():
    print("a compared word with no capture edge, and too few falling edges")
    captures = 2e-9 + np.arange(40) * write.WORD
    with pytest.raises(write.WriteError):
        write.word_latency(10e-9, 29, 0.0, 30, np.where(np.arange(40) == 10, np.nan, captures), captures + 0.5e-9)
    with pytest.raises(write.WriteError):
        write.word_latency(10e-9, 29, 0.0, 30, captures, captures[:20] + 0.5e-9)


# Bench flop

def test_word_flop_is_the_kit_cell_for_ngspice():
    print("kit DFFHQNx1 as the bench's word flop")
    text = write.word_flop()
    lines = text.strip().splitlines()
    assert lines[0] == ".subckt word_flop clk d qn vdd vss"
    assert lines[-1] == ".ends word_flop"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 24
    assert all("w=" not in line and "nfin=" in line for line in devices)


def test_word_flop_has_junctions_and_wire_load():
    print("word flop devices carry junction geometry, inner nets carry wire")
    lines = write.word_flop().strip().splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert all(f"{key}=" in line for line in devices for key in ("asej", "adej", "psej", "pdej"))
    one_fin = next(line for line in devices if "nfin=1 " in line)
    three_fins = next(line for line in devices if "nfin=3 " in line)
    assert "asej=7.29e-16" in one_fin and "asej=2.187e-15" in three_fins
    wires = [line.split() for line in lines if line.startswith("Cw_")]
    nets = {fields[1] for fields in wires}
    assert len(wires) == len(nets) == 12
    assert not nets & {"clk", "d", "qn", "vdd", "vss"}
    assert all(fields[2] == "vss" and fields[3] == "{cwire}" for fields in wires)


def test_word_flop_without_kit_netlist_fails(monkeypatch, tmp_path):
    print("word flop with no kit netlist fails")
    monkeypatch.setattr(write, "KIT_CDL", tmp_path / "missing.cdl")
    with pytest.raises(write.WriteError):
        write.word_flop()
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS\nMM1 QN D VSS VSS nmos_rvt w=27n l=20n\n.ENDS\n")
    monkeypatch.setattr(write, "KIT_CDL", garbled)
    with pytest.raises(write.WriteError):
        write.word_flop()


# Deck options

def write_setup(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {block} a b\n.ends {block}\n" for block in write.WRITE_BLOCKS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return write.Setup(tmp_path)


def test_deck_passes_source_corners_at_the_step_cap(tmp_path, monkeypatch):
    print("the write deck drops breakpoints within one step and integrates with Gear")
    lines = write_setup(tmp_path, monkeypatch).header("write")
    options = [line.split()[1:] for line in lines if line.startswith(".options")]
    assert ["method=gear"] in options
    assert [f"minbreak={write.MAX_STEP:.3g}", "trtol=10"] in options
    assert write.MAX_STEP == pytest.approx(5e-12)


def test_deck_without_a_leaf_fails(tmp_path, monkeypatch):
    print("a netlist without ser_8to1 fails")
    write_setup(tmp_path, monkeypatch)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace(".subckt ser_8to1", ".subckt ser_4to1"))
    with pytest.raises(write.WriteError):
        write.Setup(tmp_path)
