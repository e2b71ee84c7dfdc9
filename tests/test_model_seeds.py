from benches.model import seeds

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
"""
FIGURES = {"train_failures": "0", "train_flagged": "0", "windows_clipped": "0", "trim_even0": "-3", "trim_odd0": "2",
           "threshold_error_mv": "6.06", "eye_height_mv": "227.1", "timing_margin_ui": "0.771"}
TABLES = "tables tt: even slicer offset +15.44 mV, trim +0.0 to +85.1 mV\ntables tt: odd slicer offset -20.94 mV, trim\n"


def write_run(runs, seed=37, corner="tt", figures=None, tables=TABLES, header=HEADER, status=0):
    """Lay out one run as the make target and signoff sim leave it."""
    figures = dict(FIGURES, **(figures or {}))
    crossing = runs / f"seed{seed}_{corner}"
    folder = crossing / "model" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    lines = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "command.log").write_text("model: building tb_train\n" + tables + lines)
    summary = ", ".join(f"{name}={value}" for name, value in figures.items())
    (crossing / "model.log").write_text(f"model {corner}: {summary}\nNot a sign-off.\nsignoff sim exit status {status}\n")
    (crossing / "model.time").write_text("wall=900 user=880 system=5\n")


def test_known_run(tmp_path):
    write_run(tmp_path)
    run, offsets = seeds.read_seed(tmp_path, 37, "tt")
    assert run.fault == ""
    assert offsets == {"even": 15.44, "odd": -20.94}
    assert run.figures["trim_even0"] == [-3.0] and run.figures["trim_odd0"] == [2.0]
    text, failed = seeds.render({(37, "tt"): (run, offsets)}, "make model-seeds", "today")
    assert failed == 0
    assert "| 37 | tt | +15.4 / -20.9 | -3 / +2 | 0 | 0 | 0 | 6.06 | 227.1 | 0.771 | trained |" in text


def test_untrained_and_clipped_runs_count_as_failed(tmp_path):
    write_run(tmp_path, seed=21, figures={"train_failures": "2"})
    write_run(tmp_path, seed=22, figures={"windows_clipped": "1"})
    results = {(seed, "tt"): seeds.read_seed(tmp_path, seed, "tt") for seed in (21, 22)}
    text, failed = seeds.render(results, "make model-seeds", "today")
    assert failed == 2
    assert text.count("not trained") == 2


def test_wrong_corner_fails(tmp_path):
    write_run(tmp_path, header=HEADER.replace("7nm_TT", "7nm_SS"))
    run, _ = seeds.read_seed(tmp_path, 37, "tt")
    assert "models" in run.fault


def test_missing_log_fails(tmp_path):
    run, offsets = seeds.read_seed(tmp_path, 37, "tt")
    assert "no log" in run.fault and offsets == {}
    text, failed = seeds.render({(37, "tt"): (run, offsets)}, "make model-seeds", "today")
    assert failed == 1 and "failed: no log" in text


def test_missing_or_doubled_offset_fails(tmp_path):
    write_run(tmp_path, seed=21, tables=TABLES.split("\n")[0] + "\n")
    write_run(tmp_path, seed=22, tables=TABLES + TABLES)
    assert "odd" in seeds.read_seed(tmp_path, 21, "tt")[0].fault
    assert "twice" in seeds.read_seed(tmp_path, 22, "tt")[0].fault


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, figures={"trim_odd0": "nan"})
    run, _ = seeds.read_seed(tmp_path, 37, "tt")
    assert "trim_odd0" in run.fault


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "seed37_tt" / "model.log"
    log.write_text(log.read_text().replace("signoff sim exit status 0\n", ""))
    run, _ = seeds.read_seed(tmp_path, 37, "tt")
    assert "did not finish" in run.fault
