"""Real-number model: table reader, eye functions, and the model bench's log and eye"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.model import run
from measure import prbs
from measure import tables as table_file

ROOT = Path(__file__).resolve().parents[1]
UI = 125e-12
STEP = 1e-12
PAD_LOW, PAD_HIGH = 0.32, 0.70

# The victim's step ramps linearly from 200 to 300 ps, so it crosses half the swing at 250 ps
RAMP_START, RAMP = 200e-12, 100e-12
SAMPLE_AFTER = 60e-12

# Responses run for 7 UIs
RESPONSE_UI = 7
RESPONSE_POINTS = 875

# The odd slicer samples 7 ps after the even one, and the line adds 1 ps a fine code and 100 ps a tap
ODD_LATER = 7e-12


def sample_table(at_zero):
    return at_zero + np.arange(4)[:, None] * 100e-12 + np.arange(128)[None, :] * 1e-12

TOP = """`timescale 1ps/1ps
module reader_top;
  logic clk_1g, zq_comp_pu, zq_comp_pd;
  logic [1:0] rclk;
  logic [15:0][7:0] rd_data;
  phy_model model (
    .clk_1g, .rclk, .rd_data, .wr_data('0), .drv_en(1'b0), .odt_en(1'b1), .vref_code('0), .trim_even('0),
    .trim_odd('0), .dqs_coarse('0), .dqs_fine('0), .pu_code(7'd64), .pd_code(7'd64), .zq_clk(1'b0),
    .zq_swap(1'b0), .zq_pu_code(7'd64), .zq_pd_code(7'd64), .zq_comp_pu, .zq_comp_pd, .phy_rst_n(1'b0),
    .dram_pattern(2'd0), .dram_user_word('0)
  );
  initial begin
    wait (model.loaded);
    $display("reader: delay_ps=%.3f middle=%.6f top=%.6f top_odd=%.6f even_ps=%.3f odd_ps=%.3f taps=%0d", model.delay_ps,
             model.eye_middle(0, 0), model.eye_top(0, 0), model.eye_top(0, 1), model.sample_instant(0, 0), model.sample_instant(0, 1),
             model.taps);
    $finish;
  end
endmodule
"""


# A top that runs byte 0's read path with noise and jitter off and prints DQ0's words
DECISIONS_TOP = """`timescale 1ps/1ps
module decisions_top;
  logic clk_1g, zq_comp_pu, zq_comp_pd, phy_rst_n;
  logic [1:0] rclk;
  logic [15:0][7:0] rd_data;
  phy_model model (
    .clk_1g, .rclk, .rd_data, .wr_data('0), .drv_en(1'b0), .odt_en(1'b1), .vref_code({2{6'd34}}), .trim_even('0),
    .trim_odd('0), .dqs_coarse('0), .dqs_fine('0), .pu_code(7'd64), .pd_code(7'd64), .zq_clk(1'b0),
    .zq_swap(1'b0), .zq_pu_code(7'd64), .zq_pd_code(7'd64), .zq_comp_pu, .zq_comp_pd, .phy_rst_n,
    .dram_pattern(2'd0), .dram_user_word('0)
  );
  initial begin
    phy_rst_n = 1'b0;
    wait (model.loaded);
    #1000 phy_rst_n = 1'b1;
    repeat (40) begin
      @(negedge rclk[0]);
      $display("word %b", rd_data[0]);
    end
    $finish;
  end
endmodule
"""


def entries():
    time = np.arange(RESPONSE_POINTS) * STEP
    step = (PAD_HIGH - PAD_LOW) * np.clip((time - RAMP_START) / RAMP, 0.0, 1.0)
    late = (PAD_HIGH - PAD_LOW) * np.clip((time - RAMP_START - UI) / RAMP, 0.0, 1.0)
    return {
        "corner": "tt", "vdd": 0.7, "ui": UI, "pad_low": PAD_LOW, "pad_high": PAD_HIGH, "pulse_step": STEP,
        "response_ui": RESPONSE_UI, "pulse_victim": step - late, "pulse_aggressor1": np.zeros(RESPONSE_POINTS),
        "pulse_aggressor2": np.zeros(RESPONSE_POINTS),
        "vref": np.linspace(0.371, 0.63, 64), "trim_even": np.arange(-15, 16) * 3e-3,
        "trim_odd": np.arange(-15, 16) * 3e-3, "offset_even": 0.004, "offset_odd": -0.002, "offset_sigma": 0.01,
        "sample_even": sample_table(SAMPLE_AFTER), "sample_odd": sample_table(SAMPLE_AFTER + ODD_LATER),
        "flip_even": -5e-12, "flip_odd": -6e-12, "leg_pu": np.full(128, 240.0), "leg_pd": np.full(128, 250.0),
        "zq_resistor": 240.0, "zq_offset": 0.002, "noise": 1.5e-3, "jitter": 1e-12,
    }


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    """The model compiled in Icarus under a top that loads the tables and prints what it derived."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("reader")
    (folder / "reader_top.sv").write_text(TOP)
    program = folder / "reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/phy_pkg.sv"),
                    str(ROOT / "model/phy_model.sv"), str(folder / "reader_top.sv")], check=True)

    def load(table, case=None):
        command = ["vvp", "-n", str(program), f"+tables={table}"] + ([f"+case={case}"] if case else [])
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    return load


def good_table(folder):
    return table_file.write_table(Path(folder) / "good.txt", entries())


def derived(done):
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("reader:"))
    return {key: float(value) for key, value in (word.split("=") for word in line.split()[1:])}


def test_good_table_gives_bit_start_and_eye_middle(reader, tmp_path):
    values = derived(reader(good_table(tmp_path)))
    assert values["delay_ps"] == pytest.approx(250.0, abs=0.5)
    assert values["even_ps"] == pytest.approx(60.0, abs=1e-6)
    assert values["odd_ps"] == pytest.approx(67.0, abs=1e-6)

    # Sampled 60 ps into each bit, every bit has settled to its level
    assert values["middle"] == pytest.approx(0.5 * (PAD_LOW + PAD_HIGH), abs=1e-4)


def test_memory_follows_the_response_length(reader, tmp_path):
    print("responses of 7 UIs give 8 UIs of memory, and the same pulse padded to 14 UIs gives 15")
    assert derived(reader(good_table(tmp_path)))["taps"] == RESPONSE_UI + 1
    longer = entries()
    longer["response_ui"] = 2 * RESPONSE_UI
    for key in ("pulse_victim", "pulse_aggressor1", "pulse_aggressor2"):
        longer[key] = np.concatenate([longer[key], np.zeros(RESPONSE_POINTS)])
    values = derived(reader(table_file.write_table(tmp_path / "longer.txt", longer)))
    assert values["taps"] == 2 * RESPONSE_UI + 1
    assert values["delay_ps"] == pytest.approx(250.0, abs=0.5)


def test_asymmetric_eye_moves_its_middle(reader, tmp_path):
    case = tmp_path / "asymmetric.case"
    case.write_text("# ones compressed\neye_asymmetry 0.4\n")
    values = derived(reader(good_table(tmp_path), case))

    # The ones level drops to the middle of the levels plus 0.6 of the upper half
    half = 0.5 * (PAD_HIGH - PAD_LOW)
    assert values["middle"] == pytest.approx(PAD_LOW + half * 0.8, abs=1e-4)


@pytest.mark.parametrize("odd_later, share", [(-40e-12, 0.7), (5e-12, 1.0), (40e-12, 0.75)])
def test_each_slicer_samples_at_its_own_instant(reader, tmp_path, odd_later, share):
    print(f"the odd slicer sampled {odd_later * 1e12:+.0f} ps from the even one, inside the victim's ramp or not")
    values = entries()
    values["sample_odd"] = sample_table(SAMPLE_AFTER + odd_later)
    found = derived(reader(table_file.write_table(tmp_path / "odd.txt", values)))
    assert found["odd_ps"] == pytest.approx((SAMPLE_AFTER + odd_later) * 1e12, abs=1e-6)

    # A lone one has risen 70 % of its ramp 20 ps after the bit's start, is whole from 50 to 75 ps, and has fallen
    # by a quarter at 100 ps; the even slicer keeps its 60 ps
    expected = PAD_LOW + share * (PAD_HIGH - PAD_LOW)
    assert found["top_odd"] == pytest.approx(expected, abs=1e-4)
    assert found["top"] == pytest.approx(PAD_HIGH, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    ({"sample_odd": sample_table(SAMPLE_AFTER + 63e-12)}, "half a UI or more apart"),
    ({"sample_even": sample_table(SAMPLE_AFTER + 63e-12)[:, ::-1].copy()}, "does not rise with the fine code"),
    ({"flip_even": -32e-12}, "beyond a quarter UI"),
])
def test_sampling_tables_out_of_order_fail(reader, tmp_path, change, message):
    print(f"sampling tables that fail their checks: {message}")
    done = reader(table_file.write_table(tmp_path / "bad.txt", {**entries(), **change}))
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@pytest.fixture(scope="module")
def decisions(tmp_path_factory):
    """The model compiled in Icarus under a top that prints DQ0's decisions, eight to a word."""
    folder = tmp_path_factory.mktemp("decisions")
    (folder / "decisions_top.sv").write_text(DECISIONS_TOP)
    program = folder / "decisions.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/phy_pkg.sv"),
                    str(ROOT / "model/phy_model.sv"), str(folder / "decisions_top.sv")], check=True)

    def run_model(table, case):
        done = subprocess.run(["vvp", "-n", str(program), f"+tables={table}", f"+case={case}"], capture_output=True,
                              text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        words = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("word ")]
        assert len(words) == 40
        return np.array([int(bit) for word in words[2:] for bit in reversed(word)])

    return run_model


def errors_by_slicer(stream):
    """Errors of a decision stream against DQ0's PRBS7 at its best alignment, counted at even and odd decisions.

    A word boundary falls on an even decision, so the even slicer's decisions sit at even places of the stream.
    """
    period = prbs.prbs7(2 * 127 + len(stream), 0x7F)
    best = min(range(127), key=lambda shift: np.count_nonzero(stream != period[shift:shift + len(stream)]))
    wrong = stream != period[best:best + len(stream)]
    return int(np.count_nonzero(wrong[0::2])), int(np.count_nonzero(wrong[1::2]))


@pytest.mark.parametrize("late", ["odd", "even"])
def test_each_slicer_decides_at_its_own_instant(decisions, tmp_path, late):
    print(f"the {late} slicer samples 58 ps after the other, which samples 2 ps into the ramp with its threshold "
          "19 mV high, so only the early slicer misses rising bits")
    values = entries()
    early = "even" if late == "odd" else "odd"
    values[f"sample_{early}"] = sample_table(2e-12)
    values[f"sample_{late}"] = sample_table(60e-12)
    table = table_file.write_table(tmp_path / "tables.txt", values)
    case = tmp_path / "case.txt"
    case.write_text(f"noise 0\njitter 0\noffset_{early} 0 0.019\noffset_{late} 0 0\n")
    even_errors, odd_errors = errors_by_slicer(decisions(table, case))

    # Half the bits are ones and half of those follow a zero, so about a quarter of the early slicer's bits err
    errors = {"even": even_errors, "odd": odd_errors}
    assert errors[late] == 0
    assert 0.15 * 152 < errors[early] < 0.35 * 152


@pytest.mark.parametrize("wrong, offset", [(None, 0.0), ("even", 0.25), ("odd", -0.25)])
def test_noise_far_from_the_threshold_leaves_decisions_alone(decisions, tmp_path, wrong, offset):
    print(f"noise of 1.5 mV on levels 190 mV from the threshold, the {wrong or 'neither'} slicer {offset * 1e3:+.0f} mV "
          "off: only a threshold outside the levels errs, on half its bits")
    table = table_file.write_table(tmp_path / "tables.txt", entries())
    offsets = {"even": 0.0, "odd": 0.0}
    if wrong:
        offsets[wrong] = offset
    case = tmp_path / "case.txt"
    case.write_text(f"noise 1.5e-3\njitter 0\noffset_even 0 {offsets['even']}\noffset_odd 0 {offsets['odd']}\n")
    even_errors, odd_errors = errors_by_slicer(decisions(table, case))

    # A threshold above the ones errs on every one, and one below the zeros on every zero
    errors = {"even": even_errors, "odd": odd_errors}
    for side, count in errors.items():
        if side == wrong:
            assert 0.35 * 152 < count < 0.65 * 152
        else:
            assert count == 0


def test_missing_table_fails(reader, tmp_path):
    done = reader(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


@pytest.mark.parametrize("bad, message", [
    (("vref", "vref " + " ".join(["0.5x"] + ["0.6"] * 63)), "not a number"),
    (("vref", "vref " + " ".join(f"{0.63 - k * 0.004:.4f}" for k in range(64))), "not monotonic"),
    (("vref", "vref 0.4 0.5"), "takes 64 values"),
    (("leg_pd", "leg_pd " + " ".join(["250"] * 127 + ["-1"])), "leg resistance"),
    (("noise", "noise 0.0015\nnoise_floor 1"), "unknown key"),
    (("jitter", ""), "no jitter line"),
    (("sample_odd", ""), "no sample_odd 0 line"),
    (("sample_even", "sample 0 " + " ".join(["1e-10"] * 128)), "unknown key 'sample'"),
    (("flip_odd", "flip_odd 4e-11"), "beyond a quarter UI"),
    (("response_ui", "response_ui 8"), "not the 8 UI of response_ui"),
    (("response_ui", "response_ui 7.5"), "not an integer"),
    (("response_ui", ""), "no response_ui line"),
])
def test_garbled_table_fails(reader, tmp_path, bad, message):
    key, replacement = bad
    lines = good_table(tmp_path).read_text().splitlines()
    lines = [replacement if line.split()[:1] == [key] else line for line in lines]
    table = tmp_path / "garbled.txt"
    table.write_text("\n".join(lines) + "\n")
    done = reader(table)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_garbled_case_fails(reader, tmp_path):
    case = tmp_path / "garbled.case"
    case.write_text("stuck_low 3\nword_offset 1 3\n")
    done = reader(good_table(tmp_path), case)
    assert done.returncode != 0
    assert "even decision" in done.stdout


# Eye of the pad waveform

def trapezoid(path, low=0.3, high=0.7, edge=0.25, bits=run.WAVEFORM_BITS):
    """The lane's pattern with linear edges of EDGE UI centred on the bit boundaries, 1 ps a point."""
    pattern = prbs.prbs7(bits, run.VICTIM_STATE).astype(float)
    time = np.arange(int(bits * UI / STEP) + 1) * STEP
    position = time / UI
    index = np.clip(np.floor(position).astype(int), 0, bits - 1)
    previous = np.where(index > 0, pattern[np.maximum(index - 1, 0)], 1.0)
    following = pattern[np.minimum(index + 1, bits - 1)]
    into = position - index
    level = pattern[index].copy()
    early = into < edge / 2
    late = into > 1 - edge / 2
    level[early] = previous[early] + (pattern[index][early] - previous[early]) * (0.5 + into[early] / edge)
    level[late] = pattern[index][late] + (following[late] - pattern[index][late]) * ((into[late] - 1) / edge + 0.5)
    np.savetxt(path, np.column_stack([time, low + (high - low) * level]), fmt="%.6e")
    return path


def test_eye_at_the_middle_threshold(tmp_path):
    found = run.pad_eye(trapezoid(tmp_path / "pad.txt"), 0.5)
    assert found.height == pytest.approx(0.4, abs=2e-3)
    assert found.top == pytest.approx(0.2, abs=1e-3)
    assert found.bottom == pytest.approx(0.2, abs=1e-3)
    assert found.width > 0.97


def test_eye_at_a_high_threshold(tmp_path):
    found = run.pad_eye(trapezoid(tmp_path / "pad.txt"), 0.6)
    assert found.height == pytest.approx(0.2, abs=2e-3)
    assert found.top == pytest.approx(0.1, abs=1e-3)
    assert found.bottom == pytest.approx(0.3, abs=1e-3)
    assert found.width == pytest.approx(0.875, abs=1 / 64)


def test_eye_at_a_low_threshold(tmp_path):
    found = run.pad_eye(trapezoid(tmp_path / "pad.txt"), 0.4)
    assert found.top == pytest.approx(0.3, abs=1e-3)
    assert found.bottom == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.6, 0.45), (0.45, 0.6)])
def test_eyes_at_each_slicers_threshold(tmp_path, levels):
    print(f"slicers at {levels[0]} and {levels[1]} V: the one at 0.6 V sets both the height and the width")
    thresholds = dict(zip(("even", "odd"), levels))
    eyes, height, width = run.slicer_eyes(trapezoid(tmp_path / "pad.txt"), thresholds)
    high = "even" if levels[0] > levels[1] else "odd"
    low = "odd" if high == "even" else "even"
    assert eyes[high].height == pytest.approx(0.2, abs=2e-3) and eyes[low].height == pytest.approx(0.3, abs=2e-3)
    assert height == pytest.approx(0.2, abs=2e-3)
    assert width == eyes[high].width < eyes[low].width


def test_eyes_without_thresholds_fail(tmp_path):
    path = trapezoid(tmp_path / "pad.txt")
    with pytest.raises(run.ModelError):
        run.slicer_eyes(path, {})
    with pytest.raises(run.ModelError):
        run.slicer_eyes(path, {"even": 0.5, "odd": float("nan")})


def test_waveform_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.pad_eye(tmp_path / "absent.txt", 0.5)
    with pytest.raises(run.ModelError):
        run.pad_eye(trapezoid(tmp_path / "short.txt", bits=200), 0.5)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.3\n1e-12 0.3x\n")
    with pytest.raises(run.ModelError):
        run.pad_eye(garbled, 0.5)


# Testbench log

def log_text(failures=0, drop=None, extra=None):
    lines = ["tb_train: start at 46000 ps",
             "tb_train: result done=1 fail=0 cause=0 step=7 word_clocks=152558 sim_ns=305165",
             "tb_train: zq pu_code=64 pd_code=70", "tb_train: vref byte0=35 byte1=33",
             "tb_train: dqs byte=0 coarse=0 fine=79", "tb_train: sampling byte=0 parity=0 instant_ps=431.700",
             "tb_train: sampling byte=0 parity=1 instant_ps=429.950", "tb_train: dqs byte=1 coarse=1 fine=12",
             "tb_train: sampling byte=1 parity=0 instant_ps=470.125", "tb_train: sampling byte=1 parity=1 instant_ps=468.500",
             "tb_train: slip byte0=8 byte1=7 word_offset0=6 word_offset1=2"]
    for dq in range(16):
        for parity in (0, 1):
            trim = dq - 8 if parity == 0 else 8 - dq
            lines.append(f"tb_train: slicer dq={dq} parity={parity} trim={trim} flags=0 errors=0 offset_mv=1.00 "
                         "threshold=0.51000 middle=0.51100 top=0.62100 margin_mv=110.00")
    lines.append(f"tb_train: failures={failures} flagged=0 closed=0")
    lines = [line for line in lines if drop is None or drop not in line]
    if extra:
        lines.append(extra)
    return "\n".join(["phy_model: tt tables from x"] + lines) + "\n"


def test_log_gives_codes():
    codes = run.codes_of(run.parse_log(log_text()))
    assert codes["vref"] == [35, 33]
    assert codes["coarse"] == [0, 1] and codes["fine"] == [79, 12]
    assert codes["trim_even"][0] == -8 and codes["trim_odd"][0] == 8
    assert codes["trim_even"][15] == 7 and codes["trim_odd"][15] == -7
    assert (codes["pu"], codes["pd"]) == (64, 70)
    assert codes["slip"] == [8, 7]


def test_log_gives_each_slicers_sampling_instant():
    sampling = run.parse_log(log_text())["sampling"]
    assert sampling[(0, 0)] == pytest.approx(431.7e-12) and sampling[(0, 1)] == pytest.approx(429.95e-12)
    assert sampling[(1, 0)] == pytest.approx(470.125e-12) and sampling[(1, 1)] == pytest.approx(468.5e-12)


def test_log_gives_window_tops():
    slicers = run.parse_log(log_text())["slicers"]
    assert slicers[(0, 0)]["top"] == pytest.approx(0.621) and slicers[(15, 1)]["top"] == pytest.approx(0.621)
    assert slicers[(0, 0)]["threshold"] == pytest.approx(0.51)


@pytest.mark.parametrize("drop, extra", [
    ("result", None),
    ("dq=15 parity=1", None),
    ("dqs byte=1", None),
    ("byte=0 parity=1 instant", None),
    (None, "tb_train: sampling byte=0 parity=0 instant_ps=431.700"),
    (None, "tb_train: sampling byte=2 parity=0 instant_ps=431.700"),
    (None, "tb_train: something else"),
])
def test_incomplete_or_unknown_log_fails(drop, extra):
    with pytest.raises(run.ModelError):
        run.parse_log(log_text(drop=drop, extra=extra))


# Windows above the Vref DAC's top

LEVELS = np.linspace(0.36, 0.65, 64)


def trained(top=0.60, special=None):
    """Codes 35 and 33 with every slicer at its byte's level and window top TOP, and SPECIAL as {(dq, parity):
    (offset at the trained trim, window top)}."""
    codes = [35, 33]
    slicers = {}
    for dq in range(16):
        for parity in (0, 1):
            own, edge = (special or {}).get((dq, parity), (0.0, top))
            slicers[(dq, parity)] = {"trim": 0, "threshold": LEVELS[codes[dq // 8]] + own, "top": edge}
    return {"vref": codes, "slicers": slicers}


def test_windows_below_the_top_give_their_headroom():
    print("32 windows at 0.600 V under a top code at 0.650 V")
    clipped, headroom = run.clipped_windows(trained(), LEVELS)
    assert clipped == []
    assert headroom == pytest.approx(0.65 - 0.0039 - 0.60, abs=1e-9)


@pytest.mark.parametrize("step, expected", [(+1e-4, [(9, 1)]), (-1e-4, [])])
def test_window_just_above_or_below_the_lowered_top(step, expected):
    # DQ9's odd slicer sits 5 mV above byte 1's level at its trim, so it reaches 5 mV above the top code
    print(f"DQ9 odd window {step * 1e3:+.1f} mV from the top it reaches")
    edge = 0.65 - 0.0039 + 0.005 + step
    clipped, headroom = run.clipped_windows(trained(special={(9, 1): (0.005, edge)}), LEVELS)
    assert clipped == expected
    assert headroom == pytest.approx(-step, abs=1e-9)


@pytest.mark.parametrize("first, second", [((2, 0), (12, 1)), ((12, 1), (2, 0))])
def test_least_headroom_in_either_order(first, second):
    print(f"headroom 10 mV at DQ{first[0]}, 3 mV at DQ{second[0]}")
    special = {first: (0.0, 0.65 - 0.0039 - 0.010), second: (0.0, 0.65 - 0.0039 - 0.003)}
    clipped, headroom = run.clipped_windows(trained(special=special), LEVELS)
    assert clipped == []
    assert headroom == pytest.approx(0.003, abs=1e-9)


def test_clipped_windows_in_either_byte():
    print("DQ3 even and DQ14 odd 1 mV above the lowered top")
    edge = 0.65 - 0.0039 + 0.001
    clipped, _ = run.clipped_windows(trained(special={(14, 1): (0.0, edge), (3, 0): (0.0, edge)}), LEVELS)
    assert clipped == [(3, 0), (14, 1)]


def garbled(kind):
    found = trained()
    levels = LEVELS.copy()
    if kind == "short table":
        levels = levels[:-1]
    elif kind == "nan in table":
        levels[63] = np.nan
    elif kind == "missing slicer":
        del found["slicers"][(7, 1)]
    elif kind == "nan top":
        found["slicers"][(4, 0)]["top"] = float("nan")
    elif kind == "code beyond the DAC":
        found["vref"] = [35, 64]
    elif kind == "no codes":
        del found["vref"]
    return found, levels


@pytest.mark.parametrize("kind", ["short table", "nan in table", "missing slicer", "nan top", "code beyond the DAC",
                                  "no codes"])
def test_missing_or_garbled_input_fails(kind):
    print(f"clipped windows with {kind}")
    found, levels = garbled(kind)
    with pytest.raises(run.ModelError):
        run.clipped_windows(found, levels)
