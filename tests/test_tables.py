from pathlib import Path

import numpy as np
import pytest

from measure import tables

PS = 1e-12
UI = 125 * PS


def rc_step(tau=40 * PS, start=500 * PS, stop=2000 * PS, step=0.5 * PS):
    """The response of an RC low-pass to a unit step at START."""
    time = np.arange(0.0, stop, step)
    return time, np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))


# Pulse from a step

def test_pulse_of_an_rc_step():
    print("one-bit pulse of a 40 ps RC step peaks at 1 - exp(-125/40) one UI after the start")
    time, step = rc_step()
    pulse = tables.pulse_from_step(time, step, UI, 500 * PS, 1 * PS, 800)
    assert np.argmax(pulse) == 125
    assert pulse.max() == pytest.approx(1 - np.exp(-125 / 40), abs=2e-4)
    assert pulse[300] == pytest.approx(np.exp(-175 / 40) - np.exp(-300 / 40), abs=2e-4)
    assert pulse[:1].item() == pytest.approx(0.0, abs=1e-9)


def test_pulse_sums_back_to_the_step():
    print("pulses of a long run of ones add up to the settled step")
    time, step = rc_step(stop=3000 * PS)
    pulse = tables.pulse_from_step(time, step, UI, 500 * PS, 1 * PS, 2400)
    settled = sum(pulse[k * 125] for k in range(19))
    assert settled == pytest.approx(1.0, abs=1e-3)


def test_pulse_of_a_falling_step_is_negative():
    print("a step down gives a pulse below zero, of the same size")
    time, step = rc_step()
    pulse = tables.pulse_from_step(time, -step, UI, 500 * PS, 1 * PS, 800)
    assert pulse.min() == pytest.approx(-(1 - np.exp(-125 / 40)), abs=2e-4)


def test_pulse_needs_a_ui_of_record_before_the_start():
    print("a grid that leaves the record must fail")
    time, step = rc_step()
    with pytest.raises(tables.TableError):
        tables.pulse_from_step(time, step, UI, 100 * PS, 1 * PS, 800)
    with pytest.raises(tables.TableError):
        tables.pulse_from_step(time, step, UI, 500 * PS, 1 * PS, 5000)


def test_pulse_of_a_garbled_step_fails():
    print("a NaN in the step or a zero UI must fail")
    time, step = rc_step()
    bad = step.copy()
    bad[1200] = np.nan
    with pytest.raises(tables.TableError):
        tables.pulse_from_step(time, bad, UI, 500 * PS, 1 * PS, 800)
    with pytest.raises(tables.TableError):
        tables.pulse_from_step(time, step, 0.0, 500 * PS, 1 * PS, 800)


def test_step_delay_at_half_swing():
    print("a ramp from 100 to 300 ps after the start crosses half its swing at 200 ps")
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    step = 0.37 * np.clip((time - 400 * PS) / (200 * PS), 0.0, 1.0)
    assert tables.step_delay(time, step, 300 * PS) == pytest.approx(200 * PS, abs=0.01 * PS)
    assert tables.step_delay(time, -step, 300 * PS) == pytest.approx(200 * PS, abs=0.01 * PS)
    with pytest.raises(tables.TableError):
        tables.step_delay(time, np.zeros_like(time), 300 * PS)


def test_drift_of_a_settling_level():
    print("a level that moves 0.3 mV in the window reads 0.3 mV, a window without points fails")
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    level = 0.342 + 0.3e-3 * time / time[-1]
    assert tables.drift(time, level, 0.0, time[-1]) == pytest.approx(0.3e-3, rel=1e-6)
    assert tables.drift(time, -level, 500 * PS, time[-1]) == pytest.approx(0.15e-3, rel=1e-2)
    with pytest.raises(tables.TableError):
        tables.drift(time, level, 2000 * PS, 3000 * PS)


# Settling length of a channel's step

def channel_step(tau=100 * PS, flight=800 * PS, echo=0.0, start=1500 * PS, stop=8000 * PS, swing=0.36):
    """A step launched at START that reaches the pad after FLIGHT and settles as an RC of TAU, with an echo of
    ECHO volts two flights later that settles the same way."""
    time = np.arange(0.0, stop, 1 * PS)

    def rc(at):
        return np.where(time < at, 0.0, 1.0 - np.exp(-(time - at) / tau))

    return time, swing * rc(start + flight) + echo * rc(start + 3 * flight)


def rc_length(tau, swing=0.36, window=300 * PS, tolerance=0.5e-3):
    """UIs after arrival at which an RC step of TAU first moves at most TOLERANCE over WINDOW."""
    return tau * np.log(swing * (np.exp(window / tau) - 1) / tolerance)


def settle(time, steps, checks=2, bound=64, start=1500 * PS):
    return tables.settled_length(time, steps, start, UI, 300 * PS, 0.5e-3, 10e-3, checks, bound)


@pytest.mark.parametrize("tau", [100 * PS, 200 * PS])
def test_settled_length_of_an_rc_step(tau):
    print(f"an RC step of {tau / PS:.0f} ps after a 300 ps flight settles to 0.5 mV in 0.3 ns where the RC law says")
    time, step = channel_step(tau=tau, flight=300 * PS)
    expected = int(np.ceil((300 * PS + rc_length(tau)) / UI))
    assert expected * UI > 3 * 300 * PS + 300 * PS
    assert settle(time, [step]) == expected
    assert settle(time, [-step]) == expected


def test_settled_length_waits_for_the_echo():
    print("a fast step is held to its first echo's return, three 800 ps flights and a window after the step, "
          "and a 2 mV echo there holds it one UI more")
    time, quiet = channel_step(tau=40 * PS)
    _, echoed = channel_step(tau=40 * PS, echo=2e-3)
    assert int(np.ceil((800 * PS + rc_length(40 * PS)) / UI)) == 11
    assert settle(time, [quiet]) == 22
    assert settle(time, [echoed]) == 23


def test_settled_length_takes_the_slowest_step():
    print("a slow 50 mV aggressor step sets the length, wherever it stands behind the victim")
    time, victim = channel_step(tau=40 * PS)
    _, slow = channel_step(tau=600 * PS, swing=0.05)
    expected = int(np.ceil((800 * PS + rc_length(600 * PS, swing=0.05)) / UI))
    assert settle(time, [victim]) == 22
    assert settle(time, [victim, slow]) == expected == 27
    assert settle(time, [victim, np.zeros_like(victim), slow]) == expected


def test_settled_length_that_never_settles_fails():
    print("a step still moving at the bound, a record that ends first, a step that never arrives must fail")
    time, step = channel_step(tau=100 * PS)
    ramp = step + 20e-3 * np.clip((time - 2000 * PS) / (6000 * PS), 0.0, 1.0)
    with pytest.raises(tables.TableError, match="within 40 UI"):
        settle(time, [ramp], bound=40)
    with pytest.raises(tables.TableError, match="record ends"):
        settle(time[:3500], [step[:3500]])
    with pytest.raises(tables.TableError, match="never moves"):
        settle(time, [step * 0.01])


def test_settled_length_garbled_input_fails():
    print("a NaN, a short step list, no step or bad checks must fail")
    time, step = channel_step()
    bad = step.copy()
    bad[4000] = np.nan
    for steps in ([bad], [step[:-1]], []):
        with pytest.raises(tables.TableError):
            settle(time, steps)
    with pytest.raises(tables.TableError):
        settle(time, [step], checks=0)
    with pytest.raises(tables.TableError):
        settle(time, [step], start=9000 * PS)


# Edges of a toggling line

def triangle(peak=0.3, points=625):
    """A pulse that rises over one UI to PEAK and falls over the next, so a line toggling on it is a triangle wave."""
    return np.interp(np.arange(points) * PS, [0, UI, 2 * UI], [0, peak, 0], right=0.0)


def test_toggle_edges_of_a_triangle_pulse():
    print("a triangle pulse of 0.3 V toggles at 2.4 mV/ps, crossing its middle 62.5 ps after each launch, and twice "
          "the pulse gives twice the slope")
    edges = tables.toggle_edges(triangle(), PS, UI, 0.15)
    assert edges["rising"][0] == pytest.approx(62.5 * PS, abs=1e-3 * PS)
    assert edges["falling"][0] == pytest.approx(UI + 62.5 * PS, abs=1e-3 * PS)
    assert edges["rising"][1] == pytest.approx(0.3 / UI, rel=1e-6)
    assert edges["falling"][1] == pytest.approx(-0.3 / UI, rel=1e-6)
    doubled = tables.toggle_edges(triangle(0.6), PS, UI, 0.15)
    assert doubled["rising"][0] == pytest.approx(31.25 * PS, abs=1e-3 * PS)
    assert doubled["rising"][1] == pytest.approx(0.6 / UI, rel=1e-6)


def test_toggle_edges_follow_the_delay_and_every_cursor():
    print("a pulse 300 ps later crosses 300 ps later modulo two UIs, and a 5 mV tail on every later cursor lifts "
          "the line so that a level near its top is crossed on the steep part")
    late = np.concatenate([np.zeros(300), triangle()])
    assert tables.toggle_edges(late, PS, UI, 0.15)["rising"][0] == pytest.approx(112.5 * PS, abs=1e-3 * PS)
    pulse = triangle(points=3000) + np.where(np.arange(3000) * PS >= 2 * UI, 5e-3, 0.0)
    assert tables.toggle_edges(pulse, PS, UI, 0.3)["rising"][1] == pytest.approx(0.3 / UI, rel=1e-6)
    with pytest.raises(tables.TableError):
        tables.toggle_edges(triangle(), PS, UI, 0.3)


def test_toggle_edges_garbled_input_fails():
    print("a NaN pulse, a level the line never reaches or a bad grid must fail")
    bad = triangle()
    bad[10] = np.nan
    for pulse, level, spacing in ((bad, 0.15, PS), (triangle(), 0.4, PS), (triangle(), -0.01, PS), (triangle(), 0.15, 0)):
        with pytest.raises(tables.TableError):
            tables.toggle_edges(pulse, spacing, UI, level)


# Strobe flight

def test_strobe_flight_of_known_edges():
    print("pad edges 812 ps after launches every 250 ps give 812 ps, paired from a guess 60 ps off either way")
    edges = 250 * PS * np.arange(1, 30) + 812 * PS
    for guess in (752 * PS, 872 * PS):
        assert tables.strobe_flight(edges, 250 * PS, guess) == pytest.approx(812 * PS, abs=1e-6 * PS)
    assert tables.strobe_flight(edges[::-1], 250 * PS, 800 * PS) == pytest.approx(812 * PS, abs=1e-6 * PS)


def test_strobe_flight_garbled_input_fails():
    print("edges that spread over half a period, a NaN edge or no edge must fail")
    edges = 250 * PS * np.arange(1, 30) + 812 * PS
    spread = edges.copy()
    spread[5] += 100 * PS
    broken = edges.copy()
    broken[2] = np.nan
    for values in (spread, broken, []):
        with pytest.raises(tables.TableError):
            tables.strobe_flight(values, 250 * PS, 800 * PS)


# Side of a flip

def test_flip_side_points_to_the_flip():
    print("every edge caught puts the flip later, none caught earlier, both inside, on either polarity")
    offsets, polarities, _ = vernier(-18 * PS)
    assert tables.flip_side(offsets, polarities, polarities) == 1
    assert tables.flip_side(offsets, polarities, 1 - polarities) == -1
    _, _, decisions = vernier(-18 * PS)
    assert tables.flip_side(offsets, polarities, decisions) == 0
    assert tables.flip_side(offsets, 1 - polarities, polarities) == -1


def test_flip_side_garbled_input_fails():
    print("no sample, a decision of 2 or unequal lengths must fail")
    offsets, polarities, decisions = vernier(-18 * PS)
    garbled = decisions.copy()
    garbled[0] = 2
    for args in (([], [], []), (offsets, polarities, garbled), (offsets[:-1], polarities, decisions)):
        with pytest.raises(tables.TableError):
            tables.flip_side(*args)


# Flip instant from a vernier

def vernier(flip, first=-50 * PS, slide=3 * PS, count=24):
    """Samples whose nearest data edge slides later past the sampling instant FLIP, edges alternating."""
    offsets = first + slide * np.arange(count)
    polarities = np.arange(count) % 2
    caught = offsets < flip
    decisions = np.where(caught, polarities, 1 - polarities)
    return offsets, polarities, decisions


def test_vernier_flip_instant():
    print("edges caught up to -20 ps and missed from -17 ps put the flip at -18.5 ps")
    offsets, polarities, decisions = vernier(-18 * PS)
    assert tables.vernier_instant(offsets, polarities, decisions) == pytest.approx(-18.5 * PS, abs=0.01 * PS)


def test_vernier_in_either_order():
    print("the samples in reverse or shuffled order give the same flip instant")
    offsets, polarities, decisions = vernier(7 * PS, first=-20 * PS)
    expected = tables.vernier_instant(offsets, polarities, decisions)
    assert expected == pytest.approx(5.5 * PS, abs=0.01 * PS)
    order = np.random.default_rng(3).permutation(len(offsets))
    assert tables.vernier_instant(offsets[::-1], polarities[::-1], decisions[::-1]) == expected
    assert tables.vernier_instant(offsets[order], polarities[order], decisions[order]) == expected


def test_vernier_with_swapped_decisions_fails():
    print("decisions that are inverted (a slicer of the wrong sense) flip the wrong way and must fail")
    offsets, polarities, decisions = vernier(-18 * PS)
    with pytest.raises(tables.TableError):
        tables.vernier_instant(offsets, polarities, 1 - decisions)


def test_vernier_that_never_flips_fails():
    print("a sweep that catches every edge has no flip instant")
    offsets, polarities, _ = vernier(-18 * PS)
    with pytest.raises(tables.TableError):
        tables.vernier_instant(offsets, polarities, polarities)


def swap_caught(polarities, decisions, first, second):
    """Decisions with samples FIRST and SECOND caught or missed the other way round."""
    caught = decisions == polarities
    caught[first], caught[second] = caught[second], caught[first]
    return np.where(caught, polarities, 1 - polarities)


def test_vernier_with_two_neighbours_mixed():
    print("a slicer that misses the edge at -20 ps and catches the one at -17 ps flips at -18.5 ps when two "
          "samples may mix, in any order, and fails when none may")
    offsets, polarities, decisions = vernier(-18 * PS)
    mixed = swap_caught(polarities, decisions, 10, 11)
    assert tables.vernier_instant(offsets, polarities, mixed, 2) == pytest.approx(-18.5 * PS, abs=0.01 * PS)
    order = np.random.default_rng(5).permutation(len(offsets))
    assert tables.vernier_instant(offsets[order], polarities[order], mixed[order], 2) == pytest.approx(-18.5 * PS,
                                                                                                        abs=0.01 * PS)
    with pytest.raises(tables.TableError, match="2 samples mix"):
        tables.vernier_instant(offsets, polarities, mixed)


def test_vernier_with_a_wider_mix_fails():
    print("a missed edge three samples before a caught one mixes four samples and fails when two may mix")
    offsets, polarities, decisions = vernier(-18 * PS)
    mixed = swap_caught(polarities, decisions, 8, 11)
    with pytest.raises(tables.TableError, match="4 samples mix"):
        tables.vernier_instant(offsets, polarities, mixed, 2)


def test_vernier_garbled_input_fails():
    print("a decision of 2 or unequal lengths must fail")
    offsets, polarities, decisions = vernier(-18 * PS)
    garbled = decisions.copy()
    garbled[3] = 2
    with pytest.raises(tables.TableError):
        tables.vernier_instant(offsets, polarities, garbled)
    with pytest.raises(tables.TableError):
        tables.vernier_instant(offsets[:-1], polarities, decisions)


def test_nearest_edges_pick_the_edge_near_the_guess():
    print("of data edges 125 ps apart, the one nearest 20 ps before each clock edge")
    edges = 1000 * PS + UI * np.arange(10)
    rising = np.arange(10) % 2
    instants = np.array([1150 * PS, 1400 * PS])
    offsets, polarity = tables.nearest_edges(edges, rising, instants, -20 * PS)
    assert offsets / PS == pytest.approx([-25, -25], abs=1e-6)
    assert list(polarity) == [1, 1]
    offsets, polarity = tables.nearest_edges(edges, rising, instants + UI, -20 * PS)
    assert list(polarity) == [0, 0]


def test_nearest_edges_need_ordered_edges():
    print("edges out of time order must fail")
    with pytest.raises(tables.TableError):
        tables.nearest_edges([2e-9, 1e-9], [1, 0], [1.5e-9], 0.0)


# Interpolation of the fine codes

def test_interpolation_between_measured_codes():
    print("codes 0, 64 and 127 at 300, 430 and 560 ps give 2.03 ps a code up to 64")
    delays = tables.interpolate_codes({0: 300 * PS, 64: 430 * PS, 127: 560 * PS})
    assert len(delays) == 128
    assert delays[32] == pytest.approx(365 * PS, abs=0.001 * PS)
    assert delays[64] == pytest.approx(430 * PS, abs=0.001 * PS)
    assert delays[127] == pytest.approx(560 * PS, abs=0.001 * PS)
    assert delays[100] == pytest.approx((430 + 130 * 36 / 63) * PS, abs=0.001 * PS)


def test_interpolation_needs_both_ends():
    print("a table without code 127 or code 0 must fail")
    with pytest.raises(tables.TableError):
        tables.interpolate_codes({0: 300 * PS, 64: 430 * PS})
    with pytest.raises(tables.TableError):
        tables.interpolate_codes({32: 300 * PS, 127: 430 * PS})


def test_interpolation_of_a_falling_delay_fails():
    print("a delay that falls with the code (swapped bit order) must fail")
    with pytest.raises(tables.TableError):
        tables.interpolate_codes({0: 560 * PS, 64: 430 * PS, 127: 300 * PS})
    with pytest.raises(tables.TableError):
        tables.interpolate_codes({0: 300 * PS, 64: np.nan, 127: 560 * PS})


# Table file

def entries():
    return {
        "corner": "tt", "vdd": 0.7, "ui": UI, "pad_low": 0.342, "pad_high": 0.7, "pulse_step": 1 * PS,
        "response_ui": 2, "pulse_victim": np.linspace(0, 0.3, 250), "pulse_aggressor1": np.zeros(250),
        "pulse_aggressor2": np.ones(250),
        "vref": np.linspace(0.37, 0.63, 64), "trim_even": np.linspace(-0.08, 0.09, 31),
        "trim_odd": np.linspace(-0.1, 0.1, 31), "offset_even": 0.004, "offset_odd": -0.0025, "offset_sigma": 0.011,
        "sample_even": 300 * PS + np.arange(512).reshape(4, 128) * 1.2 * PS,
        "sample_odd": 296 * PS + np.arange(512).reshape(4, 128) * 1.2 * PS, "flip_even": -4.8 * PS,
        "flip_odd": -6.6 * PS, "leg_pu": np.linspace(15000, 150, 128),
        "leg_pd": np.linspace(14000, 140, 128), "zq_resistor": 240.0, "noise": 1.5e-3, "jitter": 1 * PS,
    }


def test_table_round_trip(tmp_path):
    print("a written table reads back to the same values, comments skipped")
    path = tables.write_table(tmp_path / "t.txt", entries(), {None: ["generated"], "noise": ["assumed"]})
    text = path.read_text()
    assert text.startswith("# generated\n")
    assert "\nsample_even 3 " in text and "\nsample_odd 0 " in text and "\npulse_victim 250 " in text
    assert "\nresponse_ui 2\n" in text
    back = tables.read_table(path)
    assert back["corner"] == "tt"
    assert back["sample_even"].shape == (4, 128) and back["sample_odd"].shape == (4, 128)
    assert back["sample_even"][2][5] == pytest.approx((300 + 261 * 1.2) * PS, rel=1e-5)
    assert back["sample_odd"][2][5] == pytest.approx((296 + 261 * 1.2) * PS, rel=1e-5)
    assert back["flip_even"] == pytest.approx(-4.8 * PS) and back["flip_odd"] == pytest.approx(-6.6 * PS)
    assert back["pulse_victim"][-1] == pytest.approx(0.3)
    assert back["response_ui"] == 2
    assert back["trim_odd"][0] == pytest.approx(-0.1)
    assert back["leg_pd"][127] == pytest.approx(140)
    assert "zq_offset" not in back


def test_table_writer_refuses_wrong_sizes():
    print("63 Vref codes, a NaN leg or a 3-tap sample table must fail")
    for key, value in (("vref", np.zeros(63)), ("leg_pu", np.full(128, np.nan)), ("sample_odd", np.zeros((3, 128))),
                       ("flip_even", np.nan), ("pulse_aggressor2", np.ones(249)), ("response_ui", 3),
                       ("response_ui", 2.5)):
        broken = entries()
        broken[key] = value
        with pytest.raises(tables.TableError):
            tables.table_lines(broken)
    with pytest.raises(tables.TableError):
        tables.table_lines({**entries(), "zq_offst": 0.001})


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("pulse_victim 250 ", "pulse_victim 249 "),
    lambda text: text.replace("response_ui 2", "response_ui 3"),
    lambda text: text.replace("response_ui 2", "response_ui 2.5"),
    lambda text: text.replace("response_ui 2\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sample_odd 2 ")),
    lambda text: text.replace("sample_even 1 ", "sample_even 0 "),
    lambda text: text.replace("sample_even 1 ", "sample 1 "),
    lambda text: text.replace("offset_even 0.004", "offset_even 0.004 0.005"),
    lambda text: text.replace("jitter 1e-12", "jitter one"),
    lambda text: text + "vdd 0.7\n",
    lambda text: text + "pad_middle 0.5\n",
])
def test_garbled_table_fails(tmp_path, garble):
    print("a wrong count or length, a missing tap or length, an extra value, a word, a repeat or an unknown key must fail")
    path = tables.write_table(tmp_path / "t.txt", entries())
    path.write_text(garble(path.read_text()))
    with pytest.raises(tables.TableError):
        tables.read_table(path)


def test_missing_table_fails(tmp_path):
    print("a table file that is not there must fail")
    with pytest.raises(OSError):
        tables.read_table(tmp_path / "none.txt")


# Edge pairing of the delay runs

def clock_from(pad, delay, drop=()):
    """Clock edges DELAY after each pad edge, leaving out the edges whose index is in DROP."""
    return np.array([edge + delay for index, edge in enumerate(pad) if index not in drop])


def test_after_pause_pairs_the_edges_after_a_pause():
    print("a 640 ps line: the clock edge after its pause belongs to the pad edge after the pads' pause")
    from benches.model import tables as bench
    pad = 1e-9 + 250 * PS * np.array([0, 1, 2, 3, 5, 6, 7, 8, 9])
    out = clock_from(pad, 640 * PS, drop=(1,))
    index = bench.after_pause(pad, out, 4)
    assert out[index] - pad[4] == pytest.approx(640 * PS, abs=1e-6 * PS)


def test_after_pause_ignores_a_later_code_change():
    print("a gap from the next code change is not taken for the pause, when the change time is given")
    from benches.model import tables as bench
    pad = 1e-9 + 250 * PS * np.array([0, 1, 3, 4, 5, 6, 7, 8])
    out = np.concatenate([pad[:5] + 300 * PS, pad[5:] + 440 * PS])
    index = bench.after_pause(pad, out, 2, before=pad[5] - 10 * PS)
    assert out[index] - pad[2] == pytest.approx(300 * PS, abs=1e-6 * PS)
    wrong = bench.after_pause(pad, out, 2)
    assert out[wrong] - pad[2] == pytest.approx(1190 * PS, abs=1e-6 * PS)


def strobe_and_clock(bench, launches, delay, stop=6e-9):
    """Pad pair and clock waveforms: a pad edge at each launch and a clock edge DELAY after each."""
    time = np.arange(0.0, stop, 1 * PS)
    dqs = np.full_like(time, -0.1)
    clock = np.zeros_like(time)
    for edge in launches:
        dqs = np.where((time >= edge) & (time < edge + 125 * PS), 0.1, dqs)
        clock = np.where((time >= edge + delay) & (time < edge + delay + 125 * PS), 0.7, clock)
    return time, dqs, clock


def test_swept_edges_pair_a_slower_byte_clock():
    print("a byte clock 8 ps slower than the line alone pairs every swept edge at its own 478 ps")
    from benches.model import tables as bench
    launches = [250 * PS * (k + 1) + bench.DQS_FLIGHT for k in range(20)]
    time, dqs, clock = strobe_and_clock(bench, launches, 478 * PS)
    pad, out = bench.swept_edges(time, dqs, clock, 0.7, 470 * PS)
    assert len(pad) == bench.VERNIER_SAMPLES
    assert pad[0] == pytest.approx(launches[bench.VERNIER_LEAD], abs=1.5 * PS)
    assert (out - pad) / PS == pytest.approx(np.full(len(pad), 478.0), abs=1.5)


def test_swept_edges_take_the_edge_of_their_own_period():
    print("the predicted delay picks the period of the clock edge, and a prediction between two edges fails")
    from benches.model import tables as bench
    launches = [250 * PS * (k + 1) + bench.DQS_FLIGHT for k in range(20)]
    time, dqs, clock = strobe_and_clock(bench, launches, 470 * PS)
    for predicted in (470 * PS - 250 * PS, 470 * PS + 250 * PS):
        pad, out = bench.swept_edges(time, dqs, clock, 0.7, predicted)
        assert (out - pad) / PS == pytest.approx(np.full(len(pad), predicted / PS), abs=1.5)
    with pytest.raises((bench.TablesError, tables.TableError)):
        bench.swept_edges(time, dqs, clock, 0.7, 470 * PS + 125 * PS)


def test_swept_edges_need_the_sweep_and_its_clock():
    print("a strobe that stops before the sweep, or a clock that never rises, must fail")
    from benches.model import tables as bench
    launches = [250 * PS * (k + 1) + bench.DQS_FLIGHT for k in range(bench.VERNIER_LEAD + 4)]
    time, dqs, clock = strobe_and_clock(bench, launches, 470 * PS)
    with pytest.raises(bench.TablesError):
        bench.swept_edges(time, dqs, clock, 0.7, 470 * PS)
    launches = [250 * PS * (k + 1) + bench.DQS_FLIGHT for k in range(20)]
    time, dqs, clock = strobe_and_clock(bench, launches, 470 * PS)
    with pytest.raises((bench.TablesError, tables.TableError)):
        bench.swept_edges(time, dqs, np.zeros_like(clock), 0.7, 470 * PS)


def test_case_table_for_the_logic_bench():
    print("the tt table in tests/cases reads back whole, with levels, codes and delays in order")
    from pathlib import Path
    table = tables.read_table(Path(__file__).parent / "cases" / "model_tables_tt.txt")
    missing = [key for key in tables.ORDER if key not in table]
    assert missing == []
    assert table["corner"] == "tt"
    assert 0 < table["pad_low"] < table["pad_high"] <= table["vdd"] + 1e-3
    assert np.all(np.diff(table["vref"]) > 0)
    assert table["trim_even"][15] == 0 and table["trim_odd"][15] == 0
    assert np.all(np.diff(table["sample_even"], axis=1) > 0) and np.all(np.diff(table["sample_odd"], axis=1) > 0)
    assert abs(table["flip_even"]) < 30 * PS and abs(table["flip_odd"]) < 30 * PS
    assert np.all(np.diff(table["leg_pu"]) < 0) and np.all(np.diff(table["leg_pd"]) < 0)
    assert table["pulse_victim"].max() > 0.5 * (table["pad_high"] - table["pad_low"])
    assert len(table["pulse_victim"]) == round(table["response_ui"] * table["ui"] / table["pulse_step"])


def test_case_table_trims_rise_with_the_code():
    print("the tt table in tests/cases has trim thresholds that rise with the code on both slicers")
    from pathlib import Path
    table = tables.read_table(Path(__file__).parent / "cases" / "model_tables_tt.txt")
    assert np.all(np.diff(table["trim_even"]) > 0)
    assert np.all(np.diff(table["trim_odd"]) > 0)


# Pairing by a predicted delay

def test_delays_near_a_prediction():
    print("a 470 ps line read with predictions 30 ps short and 40 ps long gives 470 ps at every edge")
    pad = 1e-9 + 250 * PS * np.arange(6)
    clock = pad + 470 * PS
    for predicted in (440 * PS, 510 * PS):
        found = tables.delays_near(pad[1:4], clock, predicted, 250 * PS)
        assert found / PS == pytest.approx([470, 470, 470], abs=1e-6)


def test_delays_near_take_the_period_that_is_predicted():
    print("a prediction one period longer pairs each edge with the clock edge of the next pad edge")
    pad = 1e-9 + 250 * PS * np.arange(6)
    clock = pad + 470 * PS
    found = tables.delays_near(pad[:3], clock, 720 * PS, 250 * PS)
    assert found / PS == pytest.approx([720, 720, 720], abs=1e-6)


def test_delays_near_fail_far_from_the_prediction():
    print("a prediction 100 ps off, a lost clock edge or garbled times must fail")
    pad = 1e-9 + 250 * PS * np.arange(6)
    clock = pad + 470 * PS
    with pytest.raises(tables.TableError):
        tables.delays_near(pad[:3], clock, 570 * PS, 250 * PS)
    with pytest.raises(tables.TableError):
        tables.delays_near(pad[:3], np.delete(clock, 1), 470 * PS, 250 * PS)
    with pytest.raises(tables.TableError):
        tables.delays_near(pad[:3], clock[::-1], 470 * PS, 250 * PS)
    with pytest.raises(tables.TableError):
        tables.delays_near(pad[:3], np.where(clock > 1.6e-9, np.nan, clock), 470 * PS, 250 * PS)
    with pytest.raises(tables.TableError):
        tables.delays_near(pad[:3], [], 470 * PS, 250 * PS)


# Delay run schedule and read-out

def delay_waves(bench, corner, scale, pause=None, codes=None):
    """Pad and clock waveforms of a line whose delay at each code is SCALE times the nominal, switching when
    each code reaches the line."""
    segments, periods, paused = bench.delay_schedule(corner, codes or bench.DELAY_CODES)
    paused = paused if pause is None else pause
    period = bench.DQS_PERIOD
    time = np.arange(0.0, (periods + 2) * period + bench.DQS_FLIGHT + 1.5e-9, 1 * PS)
    dqs = np.full_like(time, -0.1)
    clock = np.zeros_like(time)
    for index in range(periods + 1):
        if index == paused:
            continue
        edge = (index + 1) * period + bench.DQS_FLIGHT
        dqs = np.where((time >= edge) & (time < edge + 125 * PS), 0.1, dqs)
        active = [segment for segment in segments if segment[2] <= edge] or segments[:1]
        late = scale * bench.NOMINAL_DELAY[active[-1][:2]]
        clock = np.where((time >= edge + late) & (time < edge + late + 125 * PS), 0.7, clock)
    return time, dqs, clock, segments, periods, paused


def test_segment_delays_of_a_slow_line():
    print("a line 4 % slower than nominal reads back each code's delay within 1 ps")
    from benches.model import tables as bench
    time, dqs, clock, segments, periods, pause = delay_waves(bench, "ss", 1.04)
    found = bench.segment_delays(time, dqs, clock, 0.7, segments, periods, pause, "ss")
    expected = [1.04 * bench.NOMINAL_DELAY[code] for code in bench.DELAY_CODES]
    assert np.array(found) / PS == pytest.approx(np.array(expected) / PS, abs=1.0)


def test_segment_delays_of_a_fast_line():
    print("a line 15 % faster than nominal reads back each code's delay within 1 ps")
    from benches.model import tables as bench
    time, dqs, clock, segments, periods, pause = delay_waves(bench, "ff", 0.85)
    found = bench.segment_delays(time, dqs, clock, 0.7, segments, periods, pause, "ff")
    expected = [0.85 * bench.NOMINAL_DELAY[code] for code in bench.DELAY_CODES]
    assert np.array(found) / PS == pytest.approx(np.array(expected) / PS, abs=1.0)


def test_vernier_code_is_a_delay_code():
    print("the vernier is placed from a code of the delay run, and the delay table is anchored there")
    from benches.model import tables as bench
    assert bench.VERNIER_CODE in bench.DELAY_CODES
    assert bench.VERNIER_CODE in bench.NOMINAL_DELAY


def test_segment_delays_need_the_pause():
    print("a strobe without its pause cannot anchor the first code and must fail")
    from benches.model import tables as bench
    time, dqs, clock, segments, periods, pause = delay_waves(bench, "tt", 1.0, pause=-1)
    with pytest.raises(bench.TablesError):
        bench.segment_delays(time, dqs, clock, 0.7, segments, periods, pause, "tt")


def test_delay_schedule_pauses_once():
    print("the strobe pauses before the first code only, and each code is measured after its change")
    from benches.model import tables as bench
    for corner in ("tt", "ss", "ff"):
        segments, periods, pause = bench.delay_schedule(corner)
        assert [segment[:2] for segment in segments] == bench.DELAY_CODES
        assert pause < segments[0][3] and all(pause < segment[2] / bench.DQS_PERIOD for segment in segments[1:])
        for coarse, fine, change, first in segments:
            assert (first + 1) * bench.DQS_PERIOD + bench.DQS_FLIGHT > change
        assert periods > segments[-1][3] + bench.MEASURED_EDGES


# Trim and sigma transients that end once the even slicer has settled

def test_early_end_pauses_on_either_settled_decision():
    print("the breakpoints pair a falling xp with q high and a falling xm with q low, at 0.9 and 0.1 VDD")
    from benches.model import tables as bench
    lines = bench.early_end(0.7, "_s3").splitlines()
    assert len(lines) == 2
    one = ("stop when time > 292p when v(xslicer_even_s3.xp) < 0.07 when v(xslicer_even_s3.xm) > 0.63 "
           "when v(q_even_s3) > 0.63 when v(qb_even_s3) < 0.07")
    zero = ("stop when time > 292p when v(xslicer_even_s3.xm) < 0.07 when v(xslicer_even_s3.xp) > 0.63 "
            "when v(qb_even_s3) > 0.63 when v(q_even_s3) < 0.07")
    assert lines == [one, zero]
    assert "0.5985" in bench.early_end(0.665)


def test_early_end_comes_after_the_odd_reading():
    print("no breakpoint can pause a run before the odd slicer is read")
    from benches.model import tables as bench
    from benches.offset import run as offset_bench

    instants = [bench.EARLIEST_END, offset_bench.ODD_SAMPLE, offset_bench.EVEN_SAMPLE]
    assert all(instant.endswith("p") for instant in instants)
    end, odd, even = (float(instant[:-1]) for instant in instants)
    assert odd < end < even


def test_sample_reads_the_even_slicer_where_the_run_ended():
    print("a paused run reads the even slicer at its last point, a full run at the offset bench's instant")
    from benches.model import tables as bench
    text = bench.sample("_s4")
    assert "  tran 2p 412p\n" in text
    assert "meas tran q_odd_at_s4 find v(q_odd_s4) at=290p" in text
    assert "if ended < 410p\n    let q_even_at_s4 = v(q_even_s4)[last]" in text
    assert "else\n    meas tran q_even_at_s4 find v(q_even_s4) at=410p" in text
    assert 'set outputs = ( "$&q_even_at_s4" "$&qb_even_at_s4" "$&q_odd_at_s4" "$&qb_odd_at_s4" )' in text
    assert "let qb_odd_at_s4 = $outputs[4]" in text


def test_bisect_keeps_the_offset_bench_search():
    print("the trim bisection is the offset bench's with only its transient replaced")
    from benches.model import tables as bench
    from benches.offset import run as offset_bench
    ours, theirs = bench.bisect("trim", 5), offset_bench.bisect("trim", 5)
    assert offset_bench.SAMPLE not in ours
    assert ours.replace(bench.sample(), offset_bench.SAMPLE) == theirs


def test_bisect_fails_without_the_sample_lines(monkeypatch):
    print("an offset bench whose bisection no longer holds its sample lines must fail")
    from benches.model import tables as bench
    from benches.offset import run as offset_bench
    monkeypatch.setattr(offset_bench, "bisect", lambda search, steps: "while step < 5\n  tran 2p 500p\nend\n")
    with pytest.raises(bench.TablesError):
        bench.bisect("trim", 5)


def sigma_log(seed, even, odd, reference=0.518, steps=4, window=0.032):
    """A sigma run's log for one seed whose slicers switch at EVEN and ODD volts."""
    lines = [f"vref {reference}"]
    bounds = {"even": [reference - window, reference + window], "odd": [reference - window, reference + window]}
    for _ in range(steps):
        for slicer, threshold in (("even", even), ("odd", odd)):
            low, high = bounds[slicer]
            middle = (low + high) / 2
            one = middle > threshold
            if slicer == "even":
                lines.append("even read at 3.1E-10")
            lines.append(f"decision sigma {slicer}_s{seed} 0 {middle:.6g} {0.7 if one else 0.0} {0.0 if one else 0.7}")
            bounds[slicer] = [low, middle] if one else [middle, high]
    return "\n".join(lines) + "\n"


def test_seed_offsets_of_known_thresholds():
    print("offsets of +9 and -13 mV come back within the 4 mV step of the bisection, each with its sign")
    from benches.model import tables as bench
    logs = [sigma_log(seed, 0.518 + 0.009 * (seed % 2 * 2 - 1), 0.518 - 0.013) for seed in bench.SIGMA_SEEDS]
    offsets = bench.seed_offsets(logs, 0.7)
    assert len(offsets) == 2 * len(bench.SIGMA_SEEDS)
    assert offsets["even_s3"] == pytest.approx(0.010, abs=1e-6)
    assert offsets["even_s2"] == pytest.approx(-0.010, abs=1e-6)
    assert offsets["odd_s9"] == pytest.approx(-0.014, abs=1e-6)


def test_seed_offsets_outside_the_window_fail():
    print("a slicer beyond the 32 mV window decides the same way every time and must fail")
    from measure import offset
    from benches.model import tables as bench
    logs = [sigma_log(seed, 0.518, 0.518) for seed in bench.SIGMA_SEEDS]
    logs[3] = sigma_log(5, 0.518 + 0.040, 0.518)
    with pytest.raises(offset.DecisionError):
        bench.seed_offsets(logs, 0.7)


def test_seed_offsets_of_missing_repeated_or_garbled_logs_fail():
    print("a missing seed, a seed read twice, a garbled decision or a log without Vref must fail")
    from measure import offset, spice
    from benches.model import tables as bench
    logs = [sigma_log(seed, 0.518, 0.518) for seed in bench.SIGMA_SEEDS]
    with pytest.raises(bench.TablesError):
        bench.seed_offsets(logs[:-1], 0.7)
    with pytest.raises(bench.TablesError):
        bench.seed_offsets(logs + logs[:1], 0.7)
    with pytest.raises(offset.DecisionError):
        bench.seed_offsets(logs[:-1] + [logs[-1].replace("decision sigma odd_s9 0 0.518", "decision sigma odd_s9 0 x")], 0.7)
    with pytest.raises(offset.DecisionError):
        bench.seed_offsets(logs[:-1] + [logs[-1].replace(" 0.7 0.0", " 0.36 0.34")], 0.7)
    with pytest.raises(spice.SimulationError):
        bench.seed_offsets(logs[:-1] + [logs[-1].replace("vref 0.518", "")], 0.7)


# Trims that null the offsets, for the vernier

def trim_thresholds(offset, first_step=10e-3, step=5.5e-3):
    """{code: threshold - Vref} of a slicer with OFFSET at trim 0, a first step of FIRST_STEP and STEP after it."""
    from benches.model import tables as bench
    return {code: offset + np.sign(code) * (first_step + (abs(code) - 1) * step) if code else offset
            for code in bench.TRIMS}


@pytest.mark.parametrize("even, odd, codes", [(13.3e-3, 19.3e-3, (-2, -3)), (19.3e-3, 13.3e-3, (-3, -2)),
                                              (-13.3e-3, 4.3e-3, (2, 0)), (-60e-3, 70e-3, (10, -12))])
def test_null_trims_of_known_offsets(even, odd, codes):
    print(f"offsets {even * 1e3:+.1f} and {odd * 1e3:+.1f} mV null at trims {codes[0]:+d} and {codes[1]:+d}")
    from benches.model import tables as bench
    nulled = bench.null_trims({"even": trim_thresholds(even), "odd": trim_thresholds(odd)})
    assert (nulled["even"][0], nulled["odd"][0]) == codes
    for slicer, offset in (("even", even), ("odd", odd)):
        code, residual = nulled[slicer]
        assert residual == pytest.approx(trim_thresholds(offset)[code], abs=1e-12)
        assert abs(residual) <= 10e-3 / 2 + 1e-12


@pytest.mark.parametrize("offset", [95e-3, -95e-3])
def test_null_trims_beyond_the_reach_fail(offset):
    print(f"an offset of {offset * 1e3:+.0f} mV lies beyond a reach of 87 mV and must fail")
    from benches.model import tables as bench
    with pytest.raises(bench.TablesError, match="beyond the trim reach"):
        bench.null_trims({"even": trim_thresholds(0.0), "odd": trim_thresholds(offset)})


def test_null_trims_of_missing_or_garbled_thresholds_fail():
    print("a missing code, a missing slicer or a NaN threshold must fail")
    from benches.model import tables as bench
    short = trim_thresholds(0.0)
    del short[7]
    garbled = trim_thresholds(0.0)
    garbled[-3] = float("nan")
    for thresholds in ({"even": short, "odd": trim_thresholds(0.0)}, {"even": trim_thresholds(0.0)},
                       {"even": trim_thresholds(0.0), "odd": garbled}):
        with pytest.raises(bench.TablesError):
            bench.null_trims(thresholds)


# Vernier on each slicer's own threshold

VERNIER_DELAY = 470 * PS
VERNIER_LEVELS = (0.34, 0.70)
VERNIER_EDGE = 40 * PS
VERNIER_SLOPE = (VERNIER_LEVELS[1] - VERNIER_LEVELS[0]) / VERNIER_EDGE
DQ_FLIGHT = 815 * PS


def placements(residuals, delays=None, flight=None):
    """Sweep placements on the synthetic pad's 9 mV/ps edges, each slicer at its own residual, line delay and
    strobe flight."""
    from benches.model import tables as bench
    delays = delays or {"even": VERNIER_DELAY, "odd": VERNIER_DELAY}
    flight = flight or {"even": bench.DQS_FLIGHT, "odd": bench.DQS_FLIGHT}
    return {slicer: {"flight": flight[slicer], "delay": delays[slicer], "dq": DQ_FLIGHT,
                     "shift": residuals[slicer] / (VERNIER_SLOPE if slicer == "even" else -VERNIER_SLOPE),
                     "low": -10 * PS} for slicer in ("even", "odd")}


def vernier_run(folder, flips, residuals, where, name="vernier", vref=0.52, delays=None, flight=None):
    """A vernier run of the deck's timing: slicers with apertures FLIPS that decide the pad at their own threshold,
    Vref plus RESIDUALS, on a DQ with linear 40 ps edges centred where they cross the middle level, launched as
    the bench launches them for placements WHERE. The clocks follow DELAYS and the strobe FLIGHT when given, else
    the placements' own."""
    from benches.model import tables as bench
    delays = delays or {slicer: where[slicer]["delay"] for slicer in where}
    flight = flight or {slicer: where[slicer]["flight"] for slicer in where}
    time = np.arange(0.0, bench.vernier_stop(where) + 100 * PS, 0.5 * PS)
    periods = int(time[-1] / (250 * PS)) + 1
    launches = np.array([(k + 1) * 250 * PS for k in range(periods)])
    rising, falling = launches + flight["even"], launches + UI + flight["odd"]
    dqs = np.full_like(time, -0.1)
    for edge, fall in zip(rising, falling):
        dqs = np.where((time >= edge) & (time < fall), 0.1, dqs)

    # Slide the data edges as the deck does, at the pad
    centres = np.array(bench.sweep_launches(where)) + DQ_FLIGHT
    low, high = VERNIER_LEVELS
    level = np.zeros_like(time)
    for index, centre in enumerate(centres):
        rise = index % 2 == 0
        ramp = np.clip((time - centre) / VERNIER_EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= centre - VERNIER_EDGE / 2, ramp if rise else 1.0 - ramp, level)
    pad = low + (high - low) * level

    # Clock each slicer and hold its decision from 20 ps after its edge
    waves = {"pad": pad, "vref": np.full_like(time, vref), "dqs_t": dqs, "dqs_c": -dqs}
    for slicer, edges in (("even", rising), ("odd", falling)):
        clock = np.zeros_like(time)
        output = np.zeros_like(time)
        for edge in edges + delays[slicer]:
            clock = np.where((time >= edge) & (time < edge + 125 * PS), 0.7, clock)
            decided = np.interp(edge + flips[slicer], time, pad) > vref + residuals[slicer]
            output = np.where(time >= edge + 20 * PS, 0.7 * decided, output)
        waves[f"clk_{slicer}"], waves[f"d_{slicer}"] = clock, output
    columns = []
    for column in bench.VERNIER_COLUMNS:
        columns += [time, waves[column]]
    np.savetxt(Path(folder) / f"{name}.dat", np.column_stack(columns), fmt="%.9e")


def swept(folder, flips, residuals, read_at=None, **clocks):
    """Flips and the runs' log of a sweep on synthetic runs, read at READ_AT residuals (default RESIDUALS)."""
    from benches.model import tables as bench
    runs, lines = [], []

    def simulate(where, name):
        runs.append({slicer: dict(place) for slicer, place in where.items()})
        vernier_run(folder, flips, residuals, where, name, **clocks)
        return 1.0

    def read_run(where, name):
        return bench.vernier_result(folder, 0.7, where, read_at or residuals, name)

    found, cpu = bench.sweep_vernier(simulate, read_run, placements(read_at or residuals), lines.append)
    assert cpu == len(runs)
    return found, runs, lines


@pytest.mark.parametrize("residuals", [{"even": 0.03, "odd": -0.03}, {"even": -0.03, "odd": 0.03}])
def test_vernier_reads_each_slicer_at_its_own_threshold(tmp_path, residuals):
    print("slicers 30 mV either side of Vref with apertures of -5 and -8 ps give their own flips within 1 ps")
    from benches.model import tables as bench
    flips = {"even": -5 * PS, "odd": -8 * PS}
    result, runs, _ = swept(tmp_path, flips, residuals)
    assert len(runs) == 1
    for slicer in ("even", "odd"):
        assert result[slicer]["flip"] == pytest.approx(flips[slicer], abs=1.01 * PS)
        assert result[slicer]["clock"] == pytest.approx(VERNIER_DELAY, abs=1 * PS)
        assert result[slicer]["flight"] == pytest.approx(bench.DQS_FLIGHT, abs=1 * PS)
        assert result[slicer]["level"] == pytest.approx(0.52 + residuals[slicer])
        assert result[slicer]["samples"] == bench.VERNIER_SAMPLES
        assert result[slicer]["span"][0] == pytest.approx(-10 * PS, abs=0.5 * PS)
        assert result[slicer]["span"][1] == pytest.approx(10 * PS, abs=0.5 * PS)
        assert result[slicer]["miss"] == pytest.approx(0.0, abs=0.5 * PS)


def test_vernier_at_swapped_thresholds_moves_the_flips(tmp_path):
    print("read at the other slicer's threshold 60 mV away, on edges of 9 mV/ps, each flip moves by 6.7 ps")
    flips = {"even": -5 * PS, "odd": -8 * PS}
    result, _, _ = swept(tmp_path, flips, {"even": 0.03, "odd": -0.03}, read_at={"even": -0.03, "odd": 0.03})
    for slicer in ("even", "odd"):
        assert abs(result[slicer]["flip"] - flips[slicer]) == pytest.approx(6.67 * PS, abs=1.1 * PS)


@pytest.mark.parametrize("flips, sides", [({"even": -17 * PS, "odd": -5 * PS}, ("even", "earlier")),
                                          ({"even": -5 * PS, "odd": 14 * PS}, ("odd", "later"))])
def test_vernier_widens_the_sweep_that_misses(tmp_path, flips, sides):
    print(f"the {sides[0]} slicer's flip lies {sides[1]} than its first sweep, which is widened once to find it")
    residuals = {"even": 0.0, "odd": 0.0}
    result, runs, lines = swept(tmp_path, flips, residuals)
    assert len(runs) == 2 and len(lines) == 1 and lines[0].startswith(f"the {sides[0]} slicer caught")
    for slicer in ("even", "odd"):
        assert result[slicer]["flip"] == pytest.approx(flips[slicer], abs=1.01 * PS)
    other = "odd" if sides[0] == "even" else "even"
    assert runs[1][other] == runs[0][other]
    moved = runs[1][sides[0]]["low"] - runs[0][sides[0]]["low"]
    assert moved == pytest.approx(22 * PS if sides[1] == "later" else -22 * PS, abs=0.5 * PS)


def test_vernier_widening_corrects_for_a_slower_clock(tmp_path):
    print("a byte clock 6 ps slower than the line alone lands the first sweep 6 ps early, and the next is aimed "
          "6 ps later to make up for it")
    flips = {"even": 7 * PS, "odd": -5 * PS}
    delays = {"even": VERNIER_DELAY + 6 * PS, "odd": VERNIER_DELAY + 6 * PS}
    result, runs, _ = swept(tmp_path, flips, {"even": 0.0, "odd": 0.0}, delays=delays)
    assert len(runs) == 2
    assert result["odd"]["miss"] == pytest.approx(-6 * PS, abs=0.5 * PS)
    assert result["even"]["flip"] == pytest.approx(7 * PS, abs=1.01 * PS)
    assert result["odd"]["flip"] == pytest.approx(-5 * PS, abs=1.01 * PS)
    assert runs[1]["even"]["low"] == pytest.approx((4 + 2 + 6) * PS, abs=0.6 * PS)


def test_vernier_places_each_slicer_from_its_own_line(tmp_path):
    print("an odd line 25 ps faster than the even moves only the odd sweep, which still centres on its clock")
    flips = {"even": -5 * PS, "odd": -8 * PS}
    delays = {"even": VERNIER_DELAY, "odd": VERNIER_DELAY - 25 * PS}
    residuals = {"even": 0.0, "odd": 0.0}
    from benches.model import tables as bench
    where = placements(residuals, delays=delays)
    vernier_run(tmp_path, flips, residuals, where)
    result = bench.vernier_result(tmp_path, 0.7, where, residuals)
    for slicer in ("even", "odd"):
        assert result[slicer]["clock"] == pytest.approx(delays[slicer], abs=1 * PS)
        assert np.mean(result[slicer]["offsets"] - result[slicer]["aimed"]) == pytest.approx(0.0, abs=0.5 * PS)


def test_vernier_beyond_its_widenings_fails(tmp_path):
    print("an aperture of -60 ps lies beyond two widenings of 22 ps, so the vernier fails plainly")
    with pytest.raises(RuntimeError, match="even slicer's vernier caught no data edge.*after 2 widenings"):
        swept(tmp_path, {"even": -60 * PS, "odd": -5 * PS}, {"even": 0.0, "odd": 0.0})


def test_vernier_without_its_data_fails(tmp_path):
    print("a missing or garbled vernier.dat must fail")
    from benches.model import tables as bench
    from measure import spice
    where = placements({"even": 0.0, "odd": 0.0})
    with pytest.raises(spice.SimulationError):
        bench.vernier_result(tmp_path, 0.7, where, {"even": 0.0, "odd": 0.0})
    (tmp_path / "vernier.dat").write_text("0 0.5 0 0.5\n1e-12 0.5 1e-12 0.5\n")
    with pytest.raises(spice.SimulationError):
        bench.vernier_result(tmp_path, 0.7, where, {"even": 0.0, "odd": 0.0})


# Sweep placement

def test_sweep_launches_of_known_placements():
    print("even sample 0 leaves the DRAM at the fifth strobe edge plus flight, delay and offset, less the shift and "
          "the DQ's flight; the odd one a UI later; each sample 2 ps after the one before")
    from benches.model import tables as bench
    where = {"even": {"flight": 810 * PS, "delay": 470 * PS, "dq": 815 * PS, "shift": 3 * PS, "low": -10 * PS},
             "odd": {"flight": 812 * PS, "delay": 470 * PS, "dq": 816 * PS, "shift": -2 * PS, "low": -10 * PS}}
    launches = np.array(bench.sweep_launches(where))
    prelude = bench.VERNIER_PRELUDE // 2
    assert len(launches) == 2 * (prelude + bench.VERNIER_SAMPLES + 1)
    even, odd = launches[0::2][prelude:], launches[1::2][prelude:]
    first = (bench.VERNIER_LEAD + 1) * 250 * PS + 810 * PS + 470 * PS - 10 * PS - 3 * PS - 815 * PS
    assert even[0] == pytest.approx(first, abs=1e-3 * PS)
    assert odd[0] - even[0] == pytest.approx(UI + 2 * PS + 5 * PS - 1 * PS, abs=1e-3 * PS)
    assert np.diff(even) == pytest.approx(np.full(len(even) - 1, 252 * PS), abs=1e-3 * PS)


def test_sweep_launches_follow_each_slicer_and_sign():
    print("a 25 ps faster odd line moves the odd edges alone, and a later threshold on a rising edge launches earlier")
    from benches.model import tables as bench
    base = {slicer: {"flight": 800 * PS, "delay": 470 * PS, "dq": 800 * PS, "shift": 0.0, "low": -10 * PS}
            for slicer in ("even", "odd")}
    reference = np.array(bench.sweep_launches(base))
    faster = dict(base, odd=dict(base["odd"], delay=445 * PS))
    moved = np.array(bench.sweep_launches(faster)) - reference
    assert moved[0::2] == pytest.approx(np.zeros(len(moved) // 2), abs=1e-6 * PS)
    assert moved[1::2] == pytest.approx(np.full(len(moved) // 2, -25 * PS), abs=1e-6 * PS)
    later = dict(base, even=dict(base["even"], shift=4 * PS))
    moved = np.array(bench.sweep_launches(later)) - reference
    assert moved[0::2] == pytest.approx(np.full(len(moved) // 2, -4 * PS), abs=1e-6 * PS)


def test_sweep_launches_garbled_or_colliding_fail():
    print("a NaN placement, a missing key or an odd sweep on top of the even one must fail")
    from benches.model import tables as bench
    base = {slicer: {"flight": 800 * PS, "delay": 470 * PS, "dq": 800 * PS, "shift": 0.0, "low": -10 * PS}
            for slicer in ("even", "odd")}
    for broken in (dict(base, odd=dict(base["odd"], shift=np.nan)), dict(base, even={"flight": 800 * PS}),
                   dict(base, odd=dict(base["odd"], delay=470 * PS - UI + 20 * PS))):
        with pytest.raises((bench.TablesError, KeyError)):
            bench.sweep_launches(broken)


def test_vernier_placements_from_the_toggling_pad():
    print("a triangle toggle 745 ps late gives a DQ flight of 807.5 ps for either edge, and a slicer 6 mV above its "
          "middle at 2.88 mV/ps meets its rising edge 2.08 ps later and its falling edge 2.08 ps sooner")
    from benches.model import tables as bench
    responses = {"victim": np.concatenate([np.zeros(745), triangle(0.36)]), "pad_low": 0.34, "pad_delay": 813 * PS}
    where = bench.vernier_placements(responses, 0.52, {"even": 6e-3, "odd": 6e-3},
                                     {"even": 470 * PS, "odd": 450 * PS}, {"even": 810 * PS, "odd": 812 * PS})
    for slicer, sign in (("even", 1), ("odd", -1)):
        assert where[slicer]["dq"] == pytest.approx(807.5 * PS, abs=1e-3 * PS)
        assert where[slicer]["shift"] == pytest.approx(sign * 6e-3 / (0.36 / UI), rel=1e-6)
    assert where["odd"]["delay"] == 450 * PS and where["even"]["flight"] == 810 * PS
    with pytest.raises(tables.TableError):
        bench.vernier_placements(responses, 0.75, {"even": 0.0, "odd": 0.0}, {"even": 470 * PS, "odd": 470 * PS},
                                 {"even": 810 * PS, "odd": 810 * PS})


# Channel run that stops once settled

SETTLE_DECK = """* settle test
Vvictim s_victim 0 PWL(0 0.3 {at:.6g} 0.3 {edge:.6g} {high})
Rvictim s_victim pad_victim 1k
Cvictim pad_victim 0 100f
Vaggressor1 pad_aggressor1 0 {aggressor}
Vaggressor2 pad_aggressor2 0 0.3
Vquiet pad_quiet 0 0.3
.tran 1p {stop:.6g} 0 1p
.control
save v(pad_victim) v(pad_aggressor1) v(pad_aggressor2) v(pad_quiet)
{control}
wrdata channel.dat v(pad_victim) v(pad_aggressor1) v(pad_aggressor2) v(pad_quiet)
.endc
.end
"""


def settle_deck(bench, flight=300 * PS, aggressor="0.3"):
    at = bench.STEP_AT + flight
    return SETTLE_DECK.format(at=at, edge=at + 1 * PS, high=0.66, aggressor=aggressor, control="\n".join(
        bench.settle_control()), stop=bench.STEP_AT + (bench.SETTLE_BOUND + bench.SETTLED_CHECKS) * UI + 20 * PS)


def test_channel_run_ends_one_ui_after_it_settles(tmp_path):
    print("an RC pad of 100 ps behind a 300 ps flight settles at 11 UI, and the run ends at its last check")
    from benches.model import tables as bench
    from measure import spice
    spice.run(settle_deck(bench), tmp_path, "channel")
    time, _ = spice.read_wrdata(tmp_path / "channel.dat", list(bench.CHANNEL_COPIES))
    expected = int(np.ceil((300 * PS + rc_length(100 * PS)) / UI))
    assert expected == 11
    assert time[-1] == pytest.approx(bench.STEP_AT + (expected + bench.SETTLED_CHECKS - 1) * UI, abs=2 * PS)
    result = bench.channel_tables(tmp_path)
    assert result["length"] == expected
    assert len(result["victim"]) == expected * 125
    assert result["pad_low"] == pytest.approx(0.3, abs=1e-6) and result["pad_high"] == pytest.approx(0.66, abs=1e-4)


def test_channel_run_that_never_settles_fails(tmp_path):
    print("an aggressor pad that ramps 1 mV every 0.3 ns runs to the bound, and the tables fail plainly")
    from benches.model import tables as bench
    from measure import spice
    ramp = f"PWL(0 0.3 {bench.STEP_AT:.6g} 0.3 20n 0.36)"
    spice.run(settle_deck(bench, aggressor=ramp), tmp_path, "channel")
    time, _ = spice.read_wrdata(tmp_path / "channel.dat", list(bench.CHANNEL_COPIES))
    assert time[-1] == pytest.approx(bench.STEP_AT + (bench.SETTLE_BOUND + bench.SETTLED_CHECKS - 1) * UI,
                                     abs=2 * PS)
    with pytest.raises(tables.TableError, match=f"within {bench.SETTLE_BOUND} UI"):
        bench.channel_tables(tmp_path)
