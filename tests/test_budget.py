"""Statistical read budget tests"""

import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from measure import tables as table_file
from model import budget

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
UI = 125 * PS
STEP = 1 * PS
VDD, PAD_LOW, SWING = 0.7, 0.30, 0.40
MIDDLE = PAD_LOW + SWING / 2


def rate_point(share=0.5):
    """Q at which SHARE times the Gaussian tail equals 1e-12."""
    low, high = 0.0, 20.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if share * 0.5 * math.erfc(middle / math.sqrt(2)) > budget.TARGET_BER:
            low = middle
        else:
            high = middle
    return low


# Ones and zeros carry half the weight each, so an edge where only one of them errs sits at Q = 6.93
Q_EDGE = rate_point()


def shape(corners, points=625):
    """A pulse response through (ps, V) corners, linear between them and zero outside."""
    times, volts = zip(*corners)
    return np.interp(np.arange(points), times, volts, left=0.0, right=0.0)


def flat_top(ramp=10, flat=60, start=100):
    """A single cursor of the swing with linear edges of RAMP ps, and no ISI."""
    return shape([(start, 0), (start + ramp, SWING), (start + ramp + flat, SWING), (start + 2 * ramp + flat, 0)])


def table(victim, noise=0.0, jitter=0.0, offsets=(0.0, 0.0), aggressor=None):
    quiet = np.zeros(625) if aggressor is None else aggressor
    leg = np.full(128, 480.0)
    leg[65] = 240.0
    return {
        "corner": "tt", "vdd": VDD, "ui": UI, "pad_low": PAD_LOW, "pad_high": PAD_LOW + SWING, "pulse_step": STEP,
        "response_ui": 5, "pulse_victim": victim, "pulse_aggressor1": quiet, "pulse_aggressor2": quiet,
        "vref": np.linspace(0.40, 0.65, 64),
        "trim_even": np.linspace(-0.06, 0.06, 31), "trim_odd": np.linspace(-0.09, 0.09, 31),
        "offset_even": offsets[0], "offset_odd": offsets[1], "offset_sigma": 0.01,
        "sample_even": 300 * PS + np.arange(4)[:, None] * 120 * PS + np.arange(128)[None, :] * 2 * PS,
        "sample_odd": 312 * PS + np.arange(4)[:, None] * 120 * PS + np.arange(128)[None, :] * 2 * PS,
        "flip_even": -5 * PS, "flip_odd": -6 * PS, "leg_pu": leg, "leg_pd": leg, "zq_resistor": 240.0, "zq_offset": 0.0, "noise": noise, "jitter": jitter,
    }


def run(entries, level=MIDDLE, instant=30.1 * PS, **grids):
    return budget.read_budget(entries, level, instant, **grids)


# Known answers

def test_bit_start_is_the_step_crossing():
    print("the step of a pulse ramping over 10 ps from 100 ps crosses half the swing at 105 ps")
    assert budget.bit_start(flat_top(), STEP, UI, SWING) == pytest.approx(105 * PS, abs=1e-15)


def test_single_cursor_gives_the_width_above_the_threshold():
    print("a 60 ps flat top with 10 ps edges is 70 ps wide at half the swing, and the eye is the whole swing")
    result = run(table(flat_top()))
    for slicer in result.slicers:
        assert slicer.width == pytest.approx(70 / 125, abs=0.25 / 125)
        assert slicer.height == pytest.approx(SWING, abs=1e-6)
    assert result.timing_margin == pytest.approx(70 / 125, abs=0.25 / 125)


def test_early_and_late_edges_are_not_swapped():
    print("sampled 20 ps into a 70 ps eye, 20 ps are early and 50 ps late")
    slicer = run(table(flat_top()), instant=2 * UI + 20.1 * PS).slicers[0]
    assert slicer.early == pytest.approx(20.1 * PS, abs=0.2 * PS)
    assert slicer.late == pytest.approx(49.9 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("instants", [(20.1, 45.1), (45.1, 20.1)])
def test_each_slicer_at_its_own_instant(instants):
    print(f"even sampled {instants[0]:.1f} ps and odd {instants[1]:.1f} ps into a 70 ps eye")
    result = run(table(flat_top()), instant=tuple(2 * UI + value * PS for value in instants))
    for slicer, value in zip(result.slicers, instants):
        assert slicer.instant == pytest.approx(2 * UI + value * PS)
        assert slicer.early == pytest.approx(value * PS, abs=0.2 * PS)
        assert slicer.late == pytest.approx(70 * PS - value * PS, abs=0.2 * PS)
        assert slicer.width == pytest.approx(70 / 125, abs=0.25 / 125)


def test_instants_must_match_the_slicers():
    print("three instants for two slicers, or an instant that is not a number, fail")
    with pytest.raises(budget.BudgetError):
        run(table(flat_top()), instant=(20 * PS, 30 * PS, 40 * PS))
    with pytest.raises(budget.BudgetError):
        run(table(flat_top()), instant=(20 * PS, float("nan")))


@pytest.mark.parametrize("coarse, fine", [(0, 0), (2, 54), (3, 127)])
def test_sample_instants_come_from_their_own_tables(coarse, fine):
    print(f"at DQS {coarse}/{fine} the even table gives 12 ps less than the odd one")
    even, odd = budget.sample_instants(table(flat_top()), coarse, fine)
    assert even == pytest.approx((300 + 120 * coarse + 2 * fine) * PS)
    assert odd == pytest.approx((312 + 120 * coarse + 2 * fine) * PS)
    with pytest.raises(budget.BudgetError):
        budget.sample_instants(table(flat_top()), 4, 0)


def test_bench_samples_each_slicer_from_its_own_table():
    print("DQS 1/10 puts the even slicer 20 ps and the odd 45 ps into the bit: their early margins follow")
    entries = table(flat_top())
    shift = 1 * 120 * PS + 10 * 2 * PS
    entries["sample_even"] = entries["sample_even"] - (300 * PS + shift) + 2 * UI + 20.1 * PS
    entries["sample_odd"] = entries["sample_odd"] - (312 * PS + shift) + 2 * UI + 45.1 * PS
    codes = {"coarse": [1, 0], "fine": [10, 0], "trim_even": [0] * 16, "trim_odd": [0] * 16, "pu": 65}
    lines = []
    budget.bench_figures(entries, codes, MIDDLE, log=lines.append)
    even = next(line for line in lines if "even slicer at" in line)
    odd = next(line for line in lines if "odd slicer at" in line)
    assert "(20.1 ps early" in even and "(45.1 ps early" in odd


@pytest.mark.parametrize("cursor, side", [(0.05, "post"), (0.08, "post"), (0.05, "pre")])
def test_first_cursor_closes_the_inner_eye(cursor, side):
    print(f"a {side}-cursor of {cursor * 1e3:.0f} mV leaves {(SWING - 2 * cursor) * 1e3:.0f} mV of a {SWING} V swing")
    levels = (SWING - cursor, cursor) if side == "post" else (cursor, SWING - cursor)
    victim = shape([(100, 0), (102, levels[0]), (225, levels[0]), (227, levels[1]), (350, levels[1]), (352, 0)])
    result = run(table(victim), instant=60 * PS)
    for slicer in result.slicers:
        assert slicer.top == pytest.approx(SWING / 2 - cursor, abs=1e-5)
        assert slicer.bottom == pytest.approx(SWING / 2 - cursor, abs=1e-5)
    assert result.height == pytest.approx(SWING - 2 * cursor, abs=2e-5)


@pytest.mark.parametrize("sigma", [2e-3, 5e-3])
def test_noise_takes_q_sigma_off_each_side(sigma):
    print(f"noise of {sigma * 1e3:.0f} mV rms takes 2 x {Q_EDGE:.3f} sigma off the height")
    result = run(table(flat_top(), noise=sigma))
    assert result.height == pytest.approx(SWING - 2 * Q_EDGE * sigma, abs=5e-5)


def test_jitter_takes_q_sigma_off_each_edge():
    print(f"jitter of 3 ps rms takes 2 x {Q_EDGE:.3f} sigma off an 80 ps eye with 1 ps edges")
    victim = flat_top(ramp=1, flat=79)
    clean = run(table(victim)).timing_margin
    jittered = run(table(victim, jitter=3 * PS)).timing_margin
    assert clean == pytest.approx(80 / 125, abs=0.25 / 125)
    assert (clean - jittered) * UI == pytest.approx(2 * Q_EDGE * 3 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("offsets", [(0.03, -0.01), (-0.01, 0.03), (-0.03, 0.01), (0.01, -0.03)])
def test_threshold_moves_the_margins(offsets):
    print(f"slicer offsets {offsets[0] * 1e3:+.0f} and {offsets[1] * 1e3:+.0f} mV on a 10 ps edge")
    result = run(table(flat_top(), offsets=offsets))
    for slicer, offset in zip(result.slicers, offsets):
        share = (SWING / 2 + offset) / SWING
        assert slicer.threshold == pytest.approx(MIDDLE + offset, abs=1e-12)
        assert slicer.top == pytest.approx(SWING / 2 - offset, abs=1e-6)
        assert slicer.bottom == pytest.approx(SWING / 2 + offset, abs=1e-6)
        assert slicer.width * 125 == pytest.approx(60 + 2 * (1 - share) * 10, abs=0.3)

    # A higher threshold narrows the eye, and either side's offset sets the height
    worst = max(offsets, key=lambda offset: offset)
    assert result.timing_margin * 125 == pytest.approx(60 + 2 * (0.5 - worst / SWING) * 10, abs=0.3)
    assert result.height == pytest.approx(SWING - 2 * max(abs(offset) for offset in offsets), abs=2e-6)
    assert result.worst.name == ("even" if worst == offsets[0] else "odd")


def test_trim_and_offset_add_to_the_vref_level():
    print("trims +3 and -2 add their table entries to the Vref level and the offsets")
    entries = table(flat_top(), offsets=(0.004, -0.002))
    even, odd = budget.thresholds(entries, 0.5, 3, -2)
    assert even.threshold == pytest.approx(0.5 + 0.004 + entries["trim_even"][18])
    assert odd.threshold == pytest.approx(0.5 - 0.002 + entries["trim_odd"][13])
    with pytest.raises(budget.BudgetError):
        budget.thresholds(entries, 0.5, 16, 0)


def test_crosstalk_closes_the_eye_by_its_peaks():
    print("two aggressors with cursors of +20 and -10 mV take 20 mV off the top and 40 mV off the bottom")
    aggressor = shape([(120, 0), (121, 0.02), (150, 0.02), (151, 0)]) + shape([(245, 0), (246, -0.01), (275, -0.01),
                                                                               (276, 0)])
    result = run(table(flat_top(), aggressor=aggressor), instant=30 * PS)
    assert result.slicers[0].top == pytest.approx(SWING / 2 - 0.02, abs=1e-5)
    assert result.slicers[0].bottom == pytest.approx(SWING / 2 - 0.04, abs=1e-5)


def test_closed_eye_has_no_width():
    print("a threshold above the ones leaves no timing margin and a negative height")
    result = run(table(flat_top()), level=PAD_LOW + SWING + 0.01)
    assert result.timing_margin == 0.0
    assert result.height == pytest.approx(-0.02, abs=1e-6)


# Pieces

def test_distribution_matches_every_pattern():
    print("five cursors on the grid give the distribution of all 32 patterns")
    cursors = np.array([0.012, -0.004, 0.0006, 0.0, -0.021])
    levels, pmf = budget.isi_distribution(cursors, 20e-6)
    sums = sorted(sum(pattern) for pattern in itertools.product(*[(0.0, c) for c in cursors]))
    expected = {}
    for value in sums:
        expected[round(value, 9)] = expected.get(round(value, 9), 0) + 1 / 32
    assert pmf.sum() == pytest.approx(1.0, abs=1e-15)
    assert {round(level, 9): p for level, p in zip(levels, pmf)} == pytest.approx(expected, abs=1e-15)


def test_distribution_keeps_the_mean_off_the_grid():
    print("cursors off the grid keep their mean and move no pattern by more than a quarter step each")
    cursors = np.array([0.01237, -0.00411, 0.00063])
    levels, pmf = budget.isi_distribution(cursors, 1e-4)
    assert np.sum(levels * pmf) == pytest.approx(0.5 * cursors.sum(), abs=1e-12)
    assert levels.min() == pytest.approx(cursors[cursors < 0].sum(), abs=3 * 0.25e-4)


def test_erfc_holds_in_the_tails():
    print("the erfc fit stays within 2e-7 of the library's out to 1e-40")
    for x in np.linspace(-4, 9.5, 120):
        assert budget.erfc(x) == pytest.approx(math.erfc(x), rel=2e-7)


# Energy

def test_termination_energy_of_prbs7():
    print("40 ohm ODT at 0.7 V with a 0.4 V swing from 0.3 V takes 63/127 of 0.7 x 10 mA x 125 ps")
    rollup = budget.energy_rollup(table(flat_top()), 65)
    term = 0.7 * (63 / 127 * 0.4 + 64 / 127 * 0.0) / 40 * UI * 1e12
    assert rollup["odt_ohms"] == pytest.approx(40.0)
    assert rollup["rows"]["term"]["budget"] == pytest.approx(term, rel=1e-9)
    assert rollup["rows"]["total"]["budget"] == pytest.approx(term + 0.13 + 0.08, rel=1e-9)
    assert all(row["measured"] is None for row in rollup["rows"].values())


def test_lane_figures_sit_beside_the_budget():
    print("the lane's read energy figures go beside the budget, and a missing one fails")
    measured = {"read_energy_pj": 0.5, "read_energy_term_pj": 0.35, "read_energy_rx_pj": 0.03,
                "read_energy_dqs_pj": 0.12}
    rollup = budget.energy_rollup(table(flat_top()), 65, measured)
    assert [rollup["rows"][key]["measured"] for key in ("term", "dqs", "rx", "total")] == [0.35, 0.12, 0.03, 0.5]
    lines = []
    budget.print_energy(rollup, lines.append)
    assert any("0.350" in line for line in lines)
    del measured["read_energy_dqs_pj"]
    with pytest.raises(budget.BudgetError, match="read_energy_dqs_pj"):
        budget.energy_rollup(table(flat_top()), 65, measured)


# Bad input

def test_missing_key_fails(tmp_path):
    print("a table file without its noise line fails")
    entries = table(flat_top())
    del entries["noise"]
    path = table_file.write_table(tmp_path / "tables.txt", entries)
    with pytest.raises(budget.BudgetError, match="noise"):
        budget.load(path)


def test_garbled_table_fails(tmp_path):
    print("a table file with a word for a number fails")
    path = table_file.write_table(tmp_path / "tables.txt", table(flat_top()))
    path.write_text(path.read_text().replace("jitter 0", "jitter zero"))
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.load(path)


def test_not_a_number_fails():
    print("a NaN in the entries fails rather than giving a figure")
    entries = table(flat_top())
    entries["pulse_victim"] = entries["pulse_victim"].copy()
    entries["pulse_victim"][150] = float("nan")
    with pytest.raises(budget.BudgetError):
        run(entries)


def test_bench_fails_without_a_code():
    print("the bench's call fails when a trained code is missing, and prints no figure")
    codes = {"coarse": [0, 0], "fine": [54, 54], "trim_even": [0] * 16, "trim_odd": [0] * 16}
    lines = []
    with pytest.raises(budget.BudgetError, match="pu"):
        budget.bench_figures(table(flat_top()), codes, MIDDLE, log=lines.append)
    assert not any(" = " in line for line in lines)


def test_command_line_fails_on_a_missing_key(tmp_path, capsys):
    print("the command line reports a failure and no figure for a table without jitter")
    entries = table(flat_top())
    del entries["jitter"]
    path = table_file.write_table(tmp_path / "tables.txt", entries)
    assert budget.main([str(path), "--threshold", "0.5", "--dqs", "0", "54"]) == 1
    output = capsys.readouterr().out
    assert "failed" in output and "timing_margin_ui" not in output


# The tt tables

def test_tt_tables_at_the_trained_codes():
    print("the tt tables at Vref code 33, DQS 0/54 and trims 0/0")
    entries = table_file.read_table(ROOT / "tests/cases/model_tables_tt.txt")
    codes = {"coarse": [0, 0], "fine": [54, 54], "trim_even": [0] * 16, "trim_odd": [0] * 16, "pu": 65}
    lines = []
    figures = budget.bench_figures(entries, codes, float(entries["vref"][33]), log=lines.append)
    print("\n".join(lines))

    # The noise-free PRBS7 eye of the model is 227 mV by 0.89 UI, so the 1e-12 eye must be smaller
    assert 0.5 < figures["timing_margin_ui"] < 0.89
    assert 100 < figures["budget_height_mv"] < 227
    assert 0.3 < budget.energy_rollup(entries, 65)["rows"]["term"]["budget"] < 0.5
