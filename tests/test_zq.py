import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.zq import run as bench
from measure import impedance

ROOT = Path(__file__).resolve().parents[1]
TABLE = Path(__file__).parent / "cases" / "leg_table.csv"
HALF = 0.35


def table():
    data = np.loadtxt(TABLE, delimiter=",", comments="#", skiprows=2)
    return data[:, 1]


def strobed(threshold, span=0.01, strobes=40, period=1e-9, delay=100e-12, step=5e-12):
    """A ramp on a clocked comparator that decides at each rising clock edge, after a delay, and holds."""
    stop = (strobes + 1) * period
    time = np.arange(0.0, stop, step)
    sense = HALF - span + 2 * span * time / stop
    phase = np.mod(time, period) / period
    clock = np.clip((phase - 0.5) / 0.02, 0, 1) * 2 * HALF * (phase < 0.98)
    output = np.zeros_like(time)
    edges = np.arange(0.5 * period + 0.01 * period, stop, period)
    for edge in edges:
        level = HALF - span + 2 * span * edge / stop
        output[time >= edge + delay] = 2 * HALF if level > threshold else 0.0
    return time, clock, output, sense, edges, stop


# Decisions of a strobed comparator
def test_decisions_sample_rising_edges():
    print("reading 40 strobes of a ramp that trips at +1.3 mV")
    time, clock, output, sense, edges, stop = strobed(HALF + 0.0013)
    levels, bits = impedance.decisions(time, clock, output, sense, HALF)
    assert levels.size == edges.size - 1
    assert levels == pytest.approx(HALF - 0.01 + 0.02 * edges[:-1] / stop, abs=2e-6)
    assert bits.tolist() == [int(level > HALF + 0.0013) for level in levels]


def test_trip_point_of_ramp():
    for threshold in (HALF + 0.0013, HALF - 0.0041):
        time, clock, output, sense, _, _ = strobed(threshold)
        found = impedance.trip_point(*impedance.decisions(time, clock, output, sense, HALF))
        print(f"threshold {threshold:.4f} V found at {found:.5f} V")
        assert found == pytest.approx(threshold, abs=0.3e-3)


def test_undecided_output_fails():
    time, clock, output, sense, _, _ = strobed(HALF)
    output[time > 20e-9] = HALF
    with pytest.raises(impedance.ImpedanceError, match="undecided"):
        impedance.decisions(time, clock, output, sense, HALF)


def test_garbled_waveform_fails():
    time, clock, output, sense, _, _ = strobed(HALF)
    with pytest.raises(impedance.ImpedanceError, match="length"):
        impedance.decisions(time, clock, output[:-1], sense, HALF)
    with pytest.raises(impedance.ImpedanceError, match="does not rise"):
        impedance.decisions(time[::-1], clock, output, sense, HALF)
    with pytest.raises(impedance.ImpedanceError, match="fewer than two"):
        impedance.decisions(time, np.zeros_like(clock), output, sense, HALF)
    with pytest.raises(impedance.ImpedanceError):
        impedance.decisions(np.where(time > 1e-9, np.nan, time), clock, output, sense, HALF)


# Trip point from decisions
def test_trip_point_known_answer():
    levels = np.arange(10) * 1e-3
    assert impedance.trip_point(levels, [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(3.5e-3)


@pytest.mark.parametrize("bits, why", [
    ([1, 1, 1, 1, 1, 0, 0, 0, 0, 0], "start at 0"),
    ([0, 0, 0, 0, 0, 0, 0, 0, 0, 0], "start at 0"),
    ([0, 0, 1, 0, 1, 1, 1, 1, 1, 1], "turn 3 times"),
    ([0, 0, 0, 0, 2, 1, 1, 1, 1, 1], "neither"),
])
def test_trip_point_bad_decisions_fail(bits, why):
    with pytest.raises(impedance.ImpedanceError, match=why):
        impedance.trip_point(np.arange(10) * 1e-3, bits)


def test_trip_point_garbled_fails():
    with pytest.raises(impedance.ImpedanceError, match="do not rise"):
        impedance.trip_point(np.arange(10)[::-1] * 1e-3, [0] * 5 + [1] * 5)
    with pytest.raises(impedance.ImpedanceError):
        impedance.trip_point(np.arange(9) * 1e-3, [0] * 5 + [1] * 5)
    with pytest.raises(impedance.ImpedanceError):
        impedance.trip_point(["a"] * 10, [0] * 5 + [1] * 5)
    with pytest.raises(impedance.ImpedanceError):
        impedance.trip_point([], [])


# Trip ramp
def ramp_of(deck):
    """The ramp's ends about VDDQ/2 and its stop time, from a trip deck's PWL."""
    found = re.search(r"pwl\(0 \{vdd/2([-+][0-9.e-]+)\} (\S+) \{vdd/2([-+][0-9.e-]+)\}\)", deck)
    return float(found.group(1)), float(found.group(3)), float(found.group(2))


def test_trip_deck_keeps_the_bench_ramp(monkeypatch):
    print("the bench's ramp runs 80 strobes from -8 to +8 mV, and a shorter one keeps its 0.2 mV a strobe")
    monkeypatch.setattr(bench.spice, "header", lambda: "")
    assert ramp_of(bench.trip_deck()) == pytest.approx((-8e-3, 8e-3, 81e-9))
    assert ramp_of(bench.trip_deck(-5e-3, 3e-3)) == pytest.approx((-5e-3, 3e-3, 41e-9))
    assert ramp_of(bench.trip_deck(-1e-3, 2e-3)) == pytest.approx((-1e-3, 2e-3, 16e-9))
    assert "tran 5p 8.1e-08 0 5p" in bench.trip_deck()


def test_trip_deck_without_strobes_fails(monkeypatch):
    monkeypatch.setattr(bench.spice, "header", lambda: "")
    with pytest.raises(bench.BenchError, match="fewer than two"):
        bench.trip_deck(1e-3, 1e-3)
    with pytest.raises(bench.BenchError, match="fewer than two"):
        bench.trip_deck(3e-3, -5e-3)


# Impedance at a code
def test_ohms_at_code_known_table():
    print("seven legs of the known table at code 64")
    assert impedance.ohms_at_code(table(), 64) == pytest.approx(240.0)
    assert impedance.ohms_at_code(table(), 64, legs=7) == pytest.approx(240.0 / 7)
    assert impedance.ohms_at_code(table(), np.int64(28)) == pytest.approx(table()[28])


@pytest.mark.parametrize("code, legs", [(128, 1), (-1, 1), (64.0, 1), (True, 1), (64, 0), (64, 2.5)])
def test_ohms_at_code_bad_arguments_fail(code, legs):
    with pytest.raises(impedance.ImpedanceError):
        impedance.ohms_at_code(table(), code, legs)


def test_ohms_at_code_garbled_table_fails():
    with pytest.raises(impedance.ImpedanceError):
        impedance.ohms_at_code(table()[:100], 64)
    with pytest.raises(impedance.ImpedanceError):
        impedance.ohms_at_code(table()[::-1], 64)


# Worst of the two resistor ends
@pytest.mark.parametrize("flip", [False, True])
def test_furthest_in_both_orders(flip):
    values = {"low": 33.4, "high": 35.1}
    if flip:
        values = dict(reversed(list(values.items())))
    assert impedance.furthest(values, 34.0) == ("high", pytest.approx(35.1))
    assert impedance.furthest(values, 35.0) == ("low", pytest.approx(33.4))


def test_furthest_below_target():
    assert impedance.furthest({"low": 39.9, "high": 37.0}, 40.0) == ("high", pytest.approx(37.0))


def test_furthest_bad_input_fails():
    with pytest.raises(impedance.ImpedanceError):
        impedance.furthest({}, 34.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.furthest({"low": float("nan"), "high": 34.0}, 34.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.furthest({"low": "ohm", "high": 34.0}, 34.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.furthest({"low": 33.0}, 0.0)


# Reading the logic testbench
GOOD_LOG = """search pu off = 32
search pu on = 33
search pd off = 31
search pd on = 32
cycles = 433
strobes = 24
fail = 0
pu_code = 65
pd_code = 63
"""


def test_logic_result_known_log():
    found = bench.logic_result(GOOD_LOG)
    assert (found["pu_code"], found["pd_code"]) == (65, 63)
    assert (found["pu_off"], found["pu_on"], found["pd_off"], found["pd_on"]) == (32, 33, 31, 32)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("pu_code = 65\n", ""),
    lambda text: text.replace("pd_code = 63", "pd_code = x"),
    lambda text: text.replace("fail = 0", "fail = 1"),
    lambda text: text.replace("search pd on = 32\n", ""),
    lambda text: text + "FATAL: tb_zq_cal.sv:90: an output is unknown after reset\n",
])
def test_logic_result_bad_log_fails(change):
    with pytest.raises(bench.BenchError):
        bench.logic_result(change(GOOD_LOG))


# zq_cal in Icarus, on tables with a known answer
def linear_tables(path, resistor):
    """Legs whose conductance rises by exactly one unit a code: 240 ohm at code 65.3 (PU) and 64.6 (PD)."""
    pu = [1e9] + [240.0 * 65.3 / code for code in range(1, 128)]
    pd = [1e9] + [240.0 * 64.6 / code for code in range(1, 128)]
    path.write_text(bench.table_text(0.7, resistor, {"off": 0.3502, "on": 0.3498}, pu, pd))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("zq_cal")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(ROOT / "rtl/zq_cal.sv"),
                    str(ROOT / "benches/zq/tb_zq_cal.sv")], check=True)
    return folder


def test_zq_cal_icarus_known_codes(compiled):
    print("calibrating rtl/zq_cal.sv in Icarus on linear legs against 240 ohm")
    linear_tables(compiled / "tables.txt", 240.0)
    done = subprocess.run(["vvp", "-n", str(compiled / "tb.vvp"), f"+tables={compiled / 'tables.txt'}"],
                          capture_output=True, text=True, check=True)
    found = bench.logic_result(done.stdout)

    # PU lands on 65 of 65.3, and PD then on 65 of 64.3 against the PU replica at code 65
    assert (found["pu_off"], found["pu_on"], found["pu_code"]) == (32, 33, 65)
    assert found["pd_code"] == 65
    assert found["strobes"] == 24


def test_zq_cal_icarus_rail_fails(compiled):
    print("calibrating against 60 ohm, beyond the strongest code")
    linear_tables(compiled / "tables.txt", 60.0)
    done = subprocess.run(["vvp", "-n", str(compiled / "tb.vvp"), f"+tables={compiled / 'tables.txt'}"],
                          capture_output=True, text=True, check=True)
    assert "fail = 1" in done.stdout
    with pytest.raises(bench.BenchError, match="calibration failed"):
        bench.logic_result(done.stdout)
