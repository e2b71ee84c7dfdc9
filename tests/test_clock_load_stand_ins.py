import re

import pytest

from benches.clock_load import run as bench

PATH = """* byte path
.subckt dqs_path dqs_t dqs_c rst clk_even clk_odd rclk vdd vddq vss
xdiv clk_even rst rclk vdd vss rx_clkdiv
xload clk_even clk_odd rclk vdd vss dq_clock_load dqs=7
xone clk_even clk_odd rclk vdd vss dq_clock_load
.ends dqs_path
"""


def test_stand_ins_count_the_dqs_they_carry():
    print("one instance with dqs=7 and one without count as eight DQs, and the divider is no stand-in")
    found = bench.stand_ins(PATH)
    assert [line.split()[0] for line in found] == ["xload", "xone"]
    assert [bench.stood_for(line) for line in found] == [7, 1]


def test_stand_ins_leave_the_bare_path_without_them():
    print("the bare path keeps the divider and drops both stand-ins")
    bare = bench.without_stand_ins(PATH, "dqs_path_bare")
    assert "dq_clock_load" not in bare
    assert "rx_clkdiv" in bare and ".subckt dqs_path_bare " in bare


def test_stand_in_off_the_clock_nets_fails():
    print("a stand-in with clk_odd and clk_even swapped stops the bench")
    with pytest.raises(bench.ClockLoadError):
        bench.stand_ins(PATH.replace("xone clk_even clk_odd", "xone clk_odd clk_even"))


@pytest.mark.parametrize("value", ["seven", "0", "2.5", "{n}"])
def test_garbled_count_fails(value):
    print(f"dqs={value} is not a count of DQs")
    with pytest.raises(bench.ClockLoadError):
        bench.stood_for(f"xload clk_even clk_odd rclk vdd vss dq_clock_load dqs={value}")


def test_every_source_is_up_before_reset_and_dqs_start(monkeypatch):
    print("supplies, statics, Vref and pad reach their levels at the bench's ramp, before reset release and DQS")
    monkeypatch.setattr(bench.spice, "header", lambda: "")
    ports = ["dqs_t", "dqs_c", "odt_on", "rst", "clk_even", "clk_odd", "rclk", "vdd", "vddq", "vss"]
    deck = bench.deck("A", ("dqs_path_bare", "bare.spice"), ports, ["pad", "vref", "vdd", "vss"], 1, "tt", 1e-9, [])
    ramps = re.findall(r"(?im)^v(\S+) \S+ 0 pwl\(0 0 (\S+) ", deck)
    assert {"vdd", "vddq", "vref", "pad", "s_odt_on", "dqs_c", "rst"} <= {name.lower() for name, _ in ramps}
    assert {float(end) for _, end in ramps} == {bench.POWER_UP}
    assert bench.POWER_UP < bench.RESET_RELEASE - 10e-12 and bench.POWER_UP < bench.DQS_START - bench.DQS_EDGE / 2
    first = re.search(r"(?im)^vdqs_t \S+ 0 pwl\(0 0 \S+ 0 (\S+) ", deck)
    assert float(first.group(1)) == pytest.approx(bench.DQS_START - bench.DQS_EDGE / 2)
