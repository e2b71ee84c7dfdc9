"""Trained codes held through the temperature range: header, hold log and hold runs"""

import subprocess
from pathlib import Path

import pytest

from benches.model import drift

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests/cases/model_tables_tt.txt"

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
"""

# Registers that tb_train left after training on the tt case tables
REGISTERS = """# code registers after training: address value
10 2324
11 0036
12 0036
13 4141
14 00ff
20 0000
21 0002
22 0001
23 1200
24 0101
25 1100
26 0100
27 1311
28 0000
29 0011
2a 0201
2b 0011
2c 1101
2d 0002
2e 0000
2f 0200
"""

# One PRBS7 period holds 64 ones and 63 zeros, and 127 words are exactly 16 periods on a DQ
WORDS = 127


# Header rewrite

def test_header_moves_to_each_end():
    assert drift.header_temp(HEADER) == 25.0
    cold = drift.header_at(HEADER, 0.0)
    hot = drift.header_at(HEADER, 100.0)
    assert drift.header_temp(cold) == 0.0
    assert drift.header_temp(hot) == 100.0
    assert ".temp 0\n" in cold and ".temp 25" not in cold
    assert cold.replace(".temp 0", ".temp 25") == HEADER
    assert hot.replace(".temp 100", ".temp 25") == HEADER


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 25\n", ""),
    HEADER + ".temp 25\n",
    HEADER.replace(".temp 25", ".temp hot"),
    HEADER + ".options temp=27\n",
])
def test_header_without_one_clear_temp_line_fails(header):
    with pytest.raises(drift.DriftError):
        drift.header_at(header, 0.0)


# Hold log

def hold_log(errors, phases, words=4096):
    lines = ["phy_model: tt tables from tables_tt.txt",
             "tb_hold: codes from registers.txt, vref 2324, dqs 0036 0036, zq 4141, slip 00ff"]
    lines += [f"tb_hold: dq={n} errors={errors[n]} bits={16 * words} phase={phases[n]}" for n in range(16)]
    lines.append(f"tb_hold: errors={sum(errors)} bits={256 * words} words={words}")
    lines.append("- Verilator: cpu 0.943 s on 1 threads; allocated 9 MB")
    return "\n".join(lines) + "\n"


ERRORS = [0, 3, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 250, 0, 7]
PHASES = [111, 97, 65, 102, 99, 85, 24, 51, 81, 72, 10, 18, 14, 3, 88, 66]


def test_hold_log_gives_counts():
    found = drift.parse_hold(hold_log(ERRORS, PHASES))
    assert found["errors"] == ERRORS
    assert found["phases"] == PHASES
    assert found["total"] == 260
    assert found["bits"] == 256 * 4096
    assert found["words"] == 4096


@pytest.mark.parametrize("change", ["drop_dq", "repeat_dq", "drop_total", "wrong_total", "garbled", "bits",
                                    "phase", "empty"])
def test_garbled_hold_log_fails(change):
    lines = hold_log(ERRORS, PHASES).splitlines()
    if change == "drop_dq":
        lines = [line for line in lines if not line.startswith("tb_hold: dq=7 ")]
    elif change == "repeat_dq":
        lines.insert(5, lines[4])
    elif change == "drop_total":
        lines = [line for line in lines if not line.startswith("tb_hold: errors=")]
    elif change == "wrong_total":
        lines = [line.replace("errors=260", "errors=259") for line in lines]
    elif change == "garbled":
        lines = [line.replace("dq=3 errors=0", "dq=3 errors=O") for line in lines]
    elif change == "bits":
        lines = [line.replace("bits=65536 phase=24", "bits=65535 phase=24") for line in lines]
    elif change == "phase":
        lines = [line.replace("phase=66", "phase=127") for line in lines]
    else:
        lines = []
    with pytest.raises(drift.DriftError):
        drift.parse_hold("\n".join(lines))


# Bit shifts between hold runs

@pytest.mark.parametrize("reference, phase, shift", [
    (40, 40, 0), (40, 41, 1), (41, 40, -1), (40, 42, 2), (42, 40, -2),
    (0, 126, -1), (126, 0, 1),
    (40, 48, 0), (40, 32, 0), (40, 49, 1), (40, 33, 1), (40, 56, 0),
])
def test_bit_shift_leaves_out_whole_bytes(reference, phase, shift):
    assert drift.bit_shift(reference, phase) == shift


# Hold runs of the compiled testbench

@pytest.fixture(scope="module")
def hold_binary():
    if not drift.HOLD_BINARY.is_file():
        pytest.fail(f"no {drift.HOLD_BINARY}; run make model first")
    return drift.HOLD_BINARY


def run_hold(binary, folder, codes, case=None):
    command = [str(binary), f"+tables={TABLES}", f"+codes={codes}", f"+words={WORDS}"]
    if case:
        command.append(f"+case={case}")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


def test_hold_counts_errors_of_stuck_lines_only(hold_binary, tmp_path):
    codes = tmp_path / "registers.txt"
    codes.write_text(REGISTERS)
    case = tmp_path / "stuck.case"
    case.write_text("stuck_low 3\nstuck_high 12\n")
    done = run_hold(hold_binary, tmp_path, codes, case)
    assert done.returncode == 0, done.stdout + done.stderr
    found = drift.parse_hold(done.stdout)
    expected = [0] * 16
    expected[3] = 64 * WORDS * 16 // 127
    expected[12] = 63 * WORDS * 16 // 127
    assert found["errors"] == expected
    assert found["total"] == 1024 + 1008


def test_hold_on_the_trained_codes_is_clean_and_a_later_strobe_moves_byte_0(hold_binary, tmp_path):
    codes = tmp_path / "registers.txt"
    codes.write_text(REGISTERS)
    first = run_hold(hold_binary, tmp_path, codes)
    assert first.returncode == 0, first.stdout + first.stderr
    trained = drift.parse_hold(first.stdout)
    assert trained["total"] == 0

    # About one UI of extra DQS delay on byte 0 samples each of its DQs one bit later
    later = tmp_path / "later.txt"
    later.write_text(REGISTERS.replace("11 0036", "11 0064"))
    second = run_hold(hold_binary, tmp_path, later)
    assert second.returncode == 0, second.stdout + second.stderr
    moved = drift.parse_hold(second.stdout)
    shifts = [drift.bit_shift(before, after) for before, after in zip(trained["phases"], moved["phases"])]
    assert shifts == [1] * 8 + [0] * 8


@pytest.mark.parametrize("change", ["missing", "empty", "short", "garbled", "wide", "twice", "unknown", "extra"])
def test_hold_fails_on_a_missing_or_garbled_codes_file(hold_binary, tmp_path, change):
    codes = tmp_path / "registers.txt"
    lines = REGISTERS.splitlines()
    if change == "empty":
        lines = []
    elif change == "short":
        lines = lines[:-1]
    elif change == "garbled":
        lines = [line.replace("13 4141", "13 41x1") for line in lines]
    elif change == "wide":
        lines = [line.replace("14 00ff", "14 0cff") for line in lines]
    elif change == "twice":
        lines.append("20 0000")
    elif change == "unknown":
        lines.append("40 0000")
    elif change == "extra":
        lines = [line.replace("10 2324", "10 2324 2324") for line in lines]
    if change != "missing":
        codes.write_text("\n".join(lines) + "\n")
    done = run_hold(hold_binary, tmp_path, codes)
    assert done.returncode != 0
    assert "tb_hold:" in done.stdout + done.stderr


def test_stage_waits_for_trained_codes(tmp_path, capsys):
    print("a corner whose training failed has no codes to hold, so the drift stage says so and makes nothing")
    from benches.model import drift
    assert drift.stage(tmp_path, {"figures": {"train_failures": 3}}) is None
    assert "training at the corner failed" in capsys.readouterr().out
    assert not (tmp_path / "drift").exists()


def test_stage_skips_tables_set_by_hand(tmp_path, capsys, monkeypatch):
    print("with the tables set by hand (MODEL_TABLES) the stage says why it is not run and makes nothing")
    from benches.model import drift
    monkeypatch.setattr(drift.model_bench, "TABLES_FILE", str(tmp_path / "tables.txt"))
    assert drift.stage(tmp_path, {"figures": {"train_failures": 0}, "tables": str(tmp_path / "tables.txt")}) is None
    assert "MODEL_TABLES" in capsys.readouterr().out
    assert not (tmp_path / "drift").exists()
