"""Logic bench log tests"""

import pytest

from benches.logic import run

GOOD = """\
logic_tb: case tests/cases/logic_normal.case
logic_tb: training done after 48211 word clocks
summary: checks = 21, failed = 0
- tb_logic.sv:412: Verilog $finish
"""

TWO_FAILED = """\
logic_tb: training done after 61010 word clocks
FAIL: DQ 5 not flagged
FAIL: DQ 5 even trim 15, null at -3
summary: checks = 21, failed = 2
"""


def test_good_log():
    print("reading a log that passed")
    assert run.parse_log(GOOD) == (21, 0, [])
    result = run.judge("logic_normal", 0, GOOD)
    assert (result.checks, result.failed, result.messages) == (21, 0, [])


def test_failed_checks_are_counted():
    print("reading a log with two failed checks")
    checks, failed, messages = run.parse_log(TWO_FAILED)
    assert (checks, failed) == (21, 2)
    assert messages == ["DQ 5 not flagged", "DQ 5 even trim 15, null at -3"]
    assert run.judge("logic_offset", 0, TWO_FAILED).failed == 2


@pytest.mark.parametrize("line", [
    "summary: checks = 21 failed = 0",
    "summary: checks = 21, failed = x",
    "summary: checks = 21, failed = 0 extra",
    "summary checks = 21, failed = 0",
])
def test_garbled_summary_fails(line):
    print(f"reading a garbled summary: {line}")
    text = GOOD.replace("summary: checks = 21, failed = 0", line)
    with pytest.raises(run.LogError):
        run.parse_log(text)
    result = run.judge("logic_normal", 0, text)
    assert result.failed == 1
    assert "log not accepted" in result.messages[-1]


def test_garbled_failure_line_fails():
    print("reading a failure line with no colon")
    text = TWO_FAILED.replace("FAIL: DQ 5 not flagged", "FAIL DQ 5 not flagged")
    with pytest.raises(run.LogError):
        run.parse_log(text)
    assert run.judge("logic_offset", 0, text).failed >= 1


def test_missing_summary_fails():
    print("reading a log cut off before its summary")
    text = "logic_tb: case tests/cases/logic_normal.case\nlogic_tb: ZQ done\n"
    with pytest.raises(run.LogError, match="no summary"):
        run.parse_log(text)
    assert run.judge("logic_normal", 0, text).failed == 1
    assert run.judge("logic_normal", 0, "").failed == 1


def test_summary_must_match_failure_lines():
    print("reading summaries that disagree with the failure lines, both ways")
    with pytest.raises(run.LogError):
        run.parse_log(TWO_FAILED.replace("failed = 2", "failed = 1"))
    with pytest.raises(run.LogError):
        run.parse_log(TWO_FAILED.replace("failed = 2", "failed = 3"))
    assert run.judge("logic_offset", 0, TWO_FAILED.replace("failed = 2", "failed = 0")).failed == 2


def test_two_summaries_fail():
    print("reading a log with two summaries")
    with pytest.raises(run.LogError):
        run.parse_log(GOOD + "summary: checks = 21, failed = 0\n")


def test_no_checks_fails():
    print("reading a summary that counts no checks")
    with pytest.raises(run.LogError):
        run.parse_log("summary: checks = 0, failed = 0\n")


def test_crash_fails_even_with_a_summary():
    print("judging a run that printed a clean summary and then crashed")
    result = run.judge("logic_normal", -11, GOOD)
    assert result.failed == 1
    assert "code -11" in result.messages[-1]


# Count checks of a DQ whose even slicer is past the trim reach, as a crossed checker printed them
CROSSED_COUNTS = """\
logic_tb: DQ 1 even slicer flags: never-opened
FAIL: DQ 1 even slicer: no errors in the logic's check run, its threshold 140.0 mV outside its eye
logic_tb: DQ 1 odd slicer: 255 errors in the check run
FAIL: DQ 1 odd slicer: 255 errors in the logic's check run
summary: checks = 117, failed = 2
"""


def test_count_failures_are_read():
    print("reading the count checks of a slicer past the reach and its partner")
    checks, failed, messages = run.parse_log(CROSSED_COUNTS)
    assert (checks, failed) == (117, 2)
    assert messages == ["DQ 1 even slicer: no errors in the logic's check run, its threshold 140.0 mV outside its eye",
                        "DQ 1 odd slicer: 255 errors in the logic's check run"]
