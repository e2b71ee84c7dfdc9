"""Split runs of the DQS delay bench"""

import itertools

import pytest

from benches.dqs_delay import run
from measure import delay, spice

LEAD_IN = (0, 0, run.LEAD_IN, "lead-in")


def single_run(corner):
    """The segments of the one transient that held every code, in time order."""
    hold = run.FINE_HOLD[corner]
    segments = [LEAD_IN] + [(0, code, hold, "fine") for code in run.fine_codes()]
    segments += [(tap, 0, run.TAP_HOLD[corner], "tap") for tap in run.TAP_ORDER]
    return segments + [(3, 127, hold + 1, "corner")]


def changes(segments):
    return [(old[0], new[0]) for old, new in zip(segments, segments[1:]) if old[0] != new[0]]


@pytest.mark.parametrize("corner", sorted(run.FINE_HOLD))
def test_each_run_starts_with_the_lead_in(corner):
    print(f"split schedule at {corner}: lead-in first in both runs")
    for name, part in run.schedule(corner).items():
        assert part[0] == LEAD_IN, name
        assert [s[3] for s in part].count("lead-in") == 1, name


@pytest.mark.parametrize("corner", sorted(run.FINE_HOLD))
def test_fine_run_holds_every_fine_code_once(corner):
    print(f"split schedule at {corner}: fine run")
    part = run.schedule(corner)["fine"][1:]
    codes = [s[1] for s in part]
    assert {s[3] for s in part} == {"fine"}
    assert len(codes) == len(set(codes)) == 44
    assert {0, 127} <= set(codes)
    assert changes(run.schedule(corner)["fine"]) == []


@pytest.mark.parametrize("corner", sorted(run.FINE_HOLD))
def test_tap_run_holds_every_tap_change_and_the_corner(corner):
    print(f"split schedule at {corner}: tap run")
    part = run.schedule(corner)["taps"]
    wanted = [(a, b) for a, b in zip(run.TAP_ORDER, run.TAP_ORDER[1:]) if a != b]
    assert changes(part) == wanted
    assert set(wanted) == set(itertools.permutations(range(4), 2))
    assert [s[0] for s in part if s[3] == "tap"] == run.TAP_ORDER
    assert part[-1] == (3, 127, run.FINE_HOLD[corner] + 1, "corner")


@pytest.mark.parametrize("corner", sorted(run.FINE_HOLD))
def test_runs_together_hold_the_single_run(corner):
    print(f"split schedule at {corner}: both runs against the single run")
    split = run.schedule(corner)
    assert split["fine"][1:] + split["taps"][1:] == single_run(corner)[1:]


def test_code_sources_start_at_tap_0_fine_0():
    print("split schedule: every code source of both runs starts low, the lead-in spans its cycles")
    for name, part in run.schedule("tt").items():
        lines, times, _ = run.code_sources(part)
        assert len(lines) == 9
        for line in lines:
            assert " pwl(0 {0*vdd}" in line, (name, line)
        assert times[0] == pytest.approx(run.START - run.LEAD)
        assert times[1] == pytest.approx(run.START + run.LEAD_IN * run.PERIOD - run.LEAD)


def test_each_run_writes_its_own_waves(monkeypatch):
    print("split schedule: each deck writes its own waveform file")
    monkeypatch.setattr(run.spice, "header", lambda: "")
    for name, part in run.schedule("tt").items():
        text, _, _ = run.deck(part, f"waves_{name}.txt")
        assert f"\nwrdata waves_{name}.txt " in text


def test_missing_waves_fail(tmp_path):
    print("split runs: a missing waveform file fails")
    with pytest.raises(spice.SimulationError):
        run.Waves(tmp_path / "waves_fine.txt", 0.7)


@pytest.mark.parametrize("failing", ["fine", "taps"])
def test_a_failed_run_fails_the_bench(monkeypatch, tmp_path, failing):
    print(f"split runs: the {failing} run fails")
    started = []

    def fake_run(text, folder, name):
        started.append(name)
        if name == f"dqs_delay_{failing}":
            raise spice.SimulationError(f"ngspice failed on {name}")
        return ""

    monkeypatch.setattr(run.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match=failing):
        run.simulate({"fine": "", "taps": ""}, tmp_path)
    assert sorted(started) == ["dqs_delay_fine", "dqs_delay_taps"]


class Lost:
    def __init__(self, lost):
        self.lost = lost


def test_lost_edges_add_over_the_runs():
    print("split runs: lost edges are added over both runs, in both orders")
    run.check_lost([Lost([12, 0, 3, 0]), Lost([8, 0, 0, 4])])
    for tap in range(4):
        many, few = [0] * 4, [0] * 4
        many[tap], few[tap] = 15, 6
        for order in ([many, few], [few, many]):
            with pytest.raises(delay.DelayError, match=f"tap {tap} lost 21"):
                run.check_lost([Lost(lost) for lost in order])
