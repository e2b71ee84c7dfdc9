import pytest

from benches.wires import table

HEADER = ".include /opt/pdk/asap7/models/ngspice/7nm_{models}.pm\n.temp 25\n.param vdd=0.7\n"
OFFSET = "raw_mv = 17.6\ntrimmed_mv = 4.1\nreach_up_mv = 55.4\nreach_down_mv = 54.0\ncodes_outside_pad = 0\n"
DELAY = "step_max_ps = 3.55\nrange_ps = 919.4\n"
LANE = ("read_errors = 0\nread_bits = 264\nwrite_errors = 0\nwrite_bits = 256\neye_height_mv = 224.4\n"
        "eye_width_ui = 0.891\nread_energy_pj = 0.544\nwrite_energy_pj = 0.464\n")
FIGURES = {"offset": OFFSET, "dqs_delay": DELAY, "lane": LANE}


def write_two(runs, bench, corner, figures):
    """One 2x run laid out as make wire-study and signoff sim leave it."""
    name = table.run_name(bench, corner)
    folder = runs / name / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER.format(models=corner.upper()))
    (folder / "command.log").write_text(figures)
    summary = ", ".join(line.replace(" = ", "=") for line in figures.strip().split("\n"))
    (runs / name / f"{bench}.log").write_text(f"{bench} {corner}: {summary}\nsignoff sim exit status 0\n")
    (runs / name / f"{bench}.time").write_text("wall=600 user=590 system=10\n")


def write_one(base, bench, corner, figures):
    folder = base / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(figures)


def lay_out(tmp_path, two=FIGURES, one=FIGURES, skip=()):
    runs, base = tmp_path / "runs", tmp_path / "base"
    for bench, corner in table.RUNS:
        if ("2x", bench, corner) not in skip:
            write_two(runs, bench, corner, two[bench])
        if ("1x", bench, corner) not in skip:
            write_one(base, bench, corner, one[bench])
    return runs, base


def test_known_runs_give_their_differences(tmp_path):
    print("2x reach of 49.86 mV against 55.4 mV at 1x reads -5.54 (-10.0 %), and the CPU time adds up")
    two = dict(FIGURES, offset=OFFSET.replace("reach_up_mv = 55.4", "reach_up_mv = 49.86"))
    runs, base = lay_out(tmp_path, two=two)
    text, failures = table.render(runs, base, "make wire-study", "now")
    assert failures == []
    lines = [line for line in text.split("\n") if line.startswith("| offset | tt | Trim reach up")]
    assert lines == ["| offset | tt | Trim reach up, worst of 20 seeds (mV) | 55.4 | 49.86 | -5.54 (-10.0 %) |"]
    assert "| lane | ss | Read errors | 0 | 0 | +0 |" in text
    assert "| dqs_delay | ss | DQS delay range (ps) | 919.4 | 919.4 | +0 (+0.0 %) |" in text
    assert "The 2x runs took 60.0 CPU minutes in all." in text


def test_a_rise_reads_positive(tmp_path):
    print("a 2x step larger than at 1x reads as a rise, so the sign is not swapped")
    two = dict(FIGURES, dqs_delay=DELAY.replace("step_max_ps = 3.55", "step_max_ps = 7.1"))
    runs, base = lay_out(tmp_path, two=two)
    text, _ = table.render(runs, base, "make wire-study", "now")
    assert "| dqs_delay | ss | DQS delay largest step (ps) | 3.55 | 7.1 | +3.55 (+100.0 %) |" in text


def test_missing_or_garbled_runs_are_failures(tmp_path):
    print("a missing 2x run, a missing 1x log and an unprinted figure are listed as failures and fail the script")
    two = dict(FIGURES, lane=LANE.replace("eye_height_mv = 224.4", "eye_height_mv = x"))
    runs, base = lay_out(tmp_path, two=two, skip={("2x", "offset", "ff"), ("1x", "dqs_delay", "ss")})
    text, failures = table.render(runs, base, "make wire-study", "now")
    assert any(failure.startswith("2x offset at ff: no log of signoff sim") for failure in failures)
    assert any(failure.startswith("1x dqs_delay at ss: no 1x log") for failure in failures)
    assert "2x lane at tt printed no number for eye_height_mv" in failures
    assert "| offset | ff | Trim reach up, worst of 20 seeds (mV) | 55.4 | FAILED | - |" in text
    out = tmp_path / "wires.md"
    assert table.main(["--runs", str(runs), "--base", str(base), "--out", str(out)]) == 1
    assert "## Failures" in out.read_text()
