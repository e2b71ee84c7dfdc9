import math

import pytest

from benches.crossed import table

OPTIONS = "--corner ss --at=vdd=0.665 --at=temp=0 --at=rscale=1.15 --at=cscale=1.15"
HEADER = """* ss cscale=1.15 rscale=1.15 temp=0.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 0.0
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
"""
LIMITS = """
[[spec]]
name = "driver_pull_up"
figure = "zq.pu_ohm"
min = 30.6
max = 37.4
unit = "ohm"

[[spec]]
name = "reach"
figure = "zq.reach_mv"
min = 40
unit = "mV"

[[spec]]
name = "step"
figure = "zq.step_mv"
max = 5
unit = "mV"
"""


def write_run(runs, bench="zq", figures="pu_ohm = 34.81\nreach_mv = 68\nstep_mv = 4.1\n", summary=None,
              header=HEADER, deck=False, status=1, crossing="slow_cold"):
    """Lay out one run as the make target and signoff sim leave it."""
    folder = runs / crossing / bench / "spec" / bench / "ss_cscale_1.15_rscale_1.15_temp_0.0_vdd_0.665"
    folder.mkdir(parents=True)
    (folder / ("run.sp" if deck else "header.spice")).write_text(header)
    (folder / ("run.log" if deck else "command.log")).write_text("running the bench\n" + figures)
    if summary is None:
        summary = ", ".join(line.replace(" = ", "=") for line in figures.strip().split("\n"))
    label = f"{bench} ss cscale=1.15 rscale=1.15 temp=0.0 vdd=0.665"
    (runs / crossing / f"{bench}.log").write_text(f"{label}: {summary}\nNot a sign-off.\nsignoff sim exit status {status}\n")
    (runs / crossing / f"{bench}.time").write_text("wall=60.5 user=58.0 system=2.0\n")
    return folder


def rows(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n')
    return table.read_rows(tmp_path / "config.toml", tmp_path)


def one_run(tmp_path, **settings):
    write_run(tmp_path / "runs", **settings)
    return table.read_run(tmp_path / "runs", "slow_cold", settings.get("bench", "zq"), table.expected_conditions(OPTIONS))


def render(tmp_path, run):
    crossings = {"slow_cold": (OPTIONS, table.expected_conditions(OPTIONS))}
    return table.render([run], rows(tmp_path), crossings, [run.bench], "make crossed", "today", "abc1234-dirty")


# Rows and limits

def test_rows_come_through_the_include(tmp_path):
    print("the rows of an included limits file are read with their figures and limits")
    found = {row.name: row for row in rows(tmp_path)}
    assert set(found) == {"driver_pull_up", "reach", "step"}
    assert (found["driver_pull_up"].bench, found["driver_pull_up"].quantity) == ("zq", "pu_ohm")
    assert found["driver_pull_up"].limit == "30.6 to 37.4 ohm"
    assert found["reach"].limit == "at least 40 mV"
    assert found["step"].limit == "at most 5 mV"


def test_figure_against_a_min_and_max_row(tmp_path):
    print("34.81 ohm meets 30.6 to 37.4 ohm; half and twice that miss, each by its distance to the bar")
    row = {row.name: row for row in rows(tmp_path)}["driver_pull_up"]
    assert table.judge(row, [34.81]) == ("met", 0.0)
    verdict, short = table.judge(row, [17.405])
    assert verdict == "missed" and short == pytest.approx(13.195)
    verdict, short = table.judge(row, [69.62])
    assert verdict == "missed" and short == pytest.approx(32.22)


def test_one_sided_rows(tmp_path):
    print("a min row misses below its bar and a max row above it, never the other way round")
    found = {row.name: row for row in rows(tmp_path)}
    assert table.judge(found["reach"], [68.0])[0] == "met"
    assert table.judge(found["reach"], [34.0]) == ("missed", pytest.approx(6.0))
    assert table.judge(found["step"], [4.1])[0] == "met"
    assert table.judge(found["step"], [8.2]) == ("missed", pytest.approx(3.2))
    assert table.judge(found["step"], [-8.2])[0] == "met"


def test_worst_of_repeated_values_in_both_orders(tmp_path):
    print("a figure printed twice is judged on its worse value, whichever comes first")
    row = {row.name: row for row in rows(tmp_path)}["driver_pull_up"]
    assert table.judge(row, [34.0, 38.0]) == ("missed", pytest.approx(0.6))
    assert table.judge(row, [38.0, 34.0]) == ("missed", pytest.approx(0.6))


def test_met_and_missed_rows_in_the_table(tmp_path):
    print("the table gives each figure with its row's limit and verdict, and lists the miss with its distance")
    run = one_run(tmp_path, figures="pu_ohm = 34.81\nreach_mv = 34\nstep_mv = 4.1\nsettle_ns = 1.2\n")
    text, failed, missed = render(tmp_path, run)
    assert (failed, missed) == (0, 1)
    assert "| pu_ohm | driver_pull_up | 30.6 to 37.4 ohm | 34.81, met |" in text
    assert "| reach_mv | reach | at least 40 mV | 34, missed |" in text
    assert "| settle_ns |  | no row | 1.2 |" in text
    assert "| slow_cold | zq | reach | 34 | at least 40 mV | 6 mV |" in text
    assert "abc1234-dirty" in text and "`make crossed`" in text


# Failed and missing runs

def test_failed_run(tmp_path):
    print("a run that signoff reports as failed is FAILED with signoff's reason, and none of its figures is judged")
    reason = "the command of bench zq exited with 1: zq bench failed: no trip; see build/x/command.log"
    run = one_run(tmp_path, summary=reason)
    assert run.fault == reason
    text, failed, missed = render(tmp_path, run)
    assert failed == 1
    assert f"| slow_cold | zq | FAILED: {reason} |" in text
    assert "| pu_ohm | driver_pull_up | 30.6 to 37.4 ohm | FAILED |" in text


def test_missing_log(tmp_path):
    print("a run without a log is FAILED, never a blank")
    (tmp_path / "runs" / "slow_cold").mkdir(parents=True)
    run = table.read_run(tmp_path / "runs", "slow_cold", "zq", table.expected_conditions(OPTIONS))
    assert run.fault.startswith("no log of signoff sim")
    text, failed, _ = render(tmp_path, run)
    assert failed == 1 and "FAILED: no log of signoff sim" in text


def test_unfinished_and_refused_runs(tmp_path):
    print("a log without signoff's exit status, or with a SIGNOFF ERROR, is a failed run")
    write_run(tmp_path / "runs")
    log = tmp_path / "runs" / "slow_cold" / "zq.log"
    expected = table.expected_conditions(OPTIONS)
    log.write_text("zq ss: pu_ohm=34.81\n")
    assert "did not finish" in table.read_run(tmp_path / "runs", "slow_cold", "zq", expected).fault
    log.write_text("SIGNOFF ERROR: the deck of bench zq never uses {rscale}\nsignoff sim exit status 2\n")
    assert table.read_run(tmp_path / "runs", "slow_cold", "zq", expected).fault.startswith("SIGNOFF ERROR: the deck")


def test_garbled_figure_misses(tmp_path):
    print("a row's figure that is not a number, or not printed, misses")
    run = one_run(tmp_path, figures="pu_ohm = 3x4\nstep_mv = 4.1\n", summary="pu_ohm=none, step_mv=4.1")
    assert math.isnan(run.figures["pu_ohm"][0])
    text, failed, missed = render(tmp_path, run)
    assert (failed, missed) == (0, 2)
    assert "| pu_ohm | driver_pull_up | 30.6 to 37.4 ohm | none, missed |" in text
    assert "| reach_mv | reach | at least 40 mV | not printed, missed |" in text


def test_run_without_figures_fails(tmp_path):
    print("a run folder whose log holds no 'name = number' line is a failed run")
    run = one_run(tmp_path, figures="nothing measured\n", summary="pu_ohm=34.81")
    assert "holds no line" in run.fault


# Conditions of each run

def test_wrong_temperature_fails(tmp_path):
    print("a run whose header sets another temperature than its crossing's fails")
    run = one_run(tmp_path, header=HEADER.replace(".temp 0.0", ".temp 25"))
    assert run.fault.endswith("gives temp = 25.0, not 0.0")


def test_wrong_models_fail(tmp_path):
    print("a run on the fast models where the crossing asks for the slow ones fails")
    run = one_run(tmp_path, header=HEADER.replace("7nm_SS.pm", "7nm_FF.pm"))
    assert "gives models = ff, not ss" in run.fault


def test_unread_parameter_is_noted(tmp_path):
    print("a deck that keeps another rscale is noted when nothing reads it, and failed when something does")
    header = HEADER.replace("rscale=1.15", "rscale=0.85")
    run = one_run(tmp_path, bench="clocks_rx", deck=True, header=header + "C1 a 0 {1f*cscale}\n",
                  figures="rx_word_errors = 0\n")
    assert not run.fault
    assert run.notes == ["rscale is 0.85, not 1.15, and no line of the run's deck or cells reads it"]
    run = one_run(tmp_path / "read", bench="clocks_rx", deck=True, header=header + "R1 a 0 {1k*rscale}\n",
                  figures="rx_word_errors = 0\n")
    assert run.fault.endswith("gives rscale = 0.85, not 1.15")


def test_options_must_set_every_condition():
    print("options that leave the temperature out can't define a crossing")
    assert table.expected_conditions(OPTIONS) == {"models": "ss", "vdd": 0.665, "temp": 0.0, "rscale": 1.15, "cscale": 1.15}
    with pytest.raises(table.TableError):
        table.expected_conditions("--corner ss --at=vdd=0.665 --at=rscale=1.15 --at=cscale=1.15")
    with pytest.raises(table.TableError):
        table.expected_conditions("--corner ss --at=vdd=low --at=temp=0 --at=rscale=1.15 --at=cscale=1.15")


def test_figures_of_a_log():
    print("figure lines are read as signoff's benches print them, and other lines are skipped")
    figures = table.read_figures("progress: 3 of 4\nedge_ps = 22.8\n  vsupply   =  6.650000e-01 from= 1e-09\n"
                                 "swing = failed\nmemory = 1024 bytes.\n")
    assert figures["edge_ps"] == [22.8] and figures["vsupply"] == [0.665]
    assert math.isnan(figures["swing"][0]) and "memory" not in figures and "progress" not in figures
