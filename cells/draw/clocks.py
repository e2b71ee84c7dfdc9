"""Clock leaf sheets"""

from sheet import Sheet, symbol

SUFFIX = "_ASAP7_75t_L"

# Kit port orders
KIT = {
    "INVx1": ["VSS", "VDD", "A", "Y"],
    "INVx2": ["VSS", "VDD", "A", "Y"],
    "INVx3": ["VSS", "VDD", "A", "Y"],
    "INVx4": ["VSS", "VDD", "A", "Y"],
    "INVx6": ["VSS", "VDD", "A", "Y"],
    "INVx11": ["VSS", "VDD", "A", "Y"],
    "DFFHQNx1": ["VSS", "VDD", "CLK", "D", "QN"],
    "DFFASRHQNx1": ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"],
    "DHLx1": ["VSS", "VDD", "CLK", "D", "Q"],
    "AOI22xp5": ["VSS", "VDD", "A1", "A2", "B2", "B1", "Y"],
    "XOR2xp5": ["VSS", "VDD", "A", "B", "Y"],
}
OUTPUTS = ("Y", "QN", "Q")

# Sizes and their reasons
TX_CLKGEN = {
    "input": "INVx2",
    "delay": "INVx2",
    "delay_stages": 4,
    "delay_reason": "four x2 stages: ck2 and ck1 trail ck4 by about 40 ps, not a full clock-to-q",
    "middle": ("INVx3", "INVx6"),
    "spine": "INVx11",
    "spine_copies": 2,
    "spine_reason": "2 x11: 16 serialisers and the spine",
    "divider_tap": "INVx2",
    "divider_reason": "divider clock, in phase with ck_t",
    "dummy_reason": "matches the load of xt4 on t1",
    "predriver": "INVx3",
    "driver": "INVx11",
    "driver_copies": 2,
    "driver_reason": "same x22 drive as ck4",
}

SER_8TO1 = {
    "clock_inverter": "INVx2",
    "mux_fins": 2,
    "output": "INVx3",
    "output_reason": "x3: drives tx_predrv",
}

RX_CLKDIV = {
    "input": "INVx1",
    "input_reason": "x1: light load on the DQS path",
    "buffer": "INVx2",
    "output": "INVx4",
    "output_reason": "x4: eight deserialisers and the FIFO",
}

DESER_1TO8 = {
    "input": "INVx1",
    "even_buffer": "INVx3",
    "odd_buffer": "INVx2",
    "word_buffer": "INVx2",
}

SUPPLY = {"VDD": "vdd", "VSS": "vss"}


def kit(sheet, name, cell, x, y, nets, note=None):
    sheet.kit(name, cell + SUFFIX, x, y, {**SUPPLY, **nets}, note=note)


def flop(sheet, name, x, y, clock, d, qn, resetn="vdd", setn="vdd", note=None):
    nets = {"CLK": clock, "D": d, "RESETN": resetn, "SETN": setn, "QN": qn}
    kit(sheet, name, "DFFASRHQNx1", x, y, nets, note=note)


def tx_clkgen():
    size = TX_CLKGEN
    sheet = Sheet(__file__, sort_buses=False)
    ports = [("ipin", "ck_t"), ("ipin", "ck_c"), ("ipin", "rst"), ("opin", "ck4_t"), ("opin", "ck4_c"),
             ("opin", "ck2"), ("opin", "ck1"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports, -600, -700, 80)
    last = size["delay_stages"] - 1
    spine = f"[{size['spine_copies'] - 1}:0]"
    driver = f"[{size['driver_copies'] - 1}:0]"

    # Draw the true chain
    sheet.text("True clock chain", -600, -560)
    kit(sheet, "xt1", size["input"], -560, -440, {"A": "ck_t", "Y": "t1"})
    kit(sheet, f"xt6[{last}:0]", size["delay"], -360, -600, {"A": f"t1,td[{last}:1]", "Y": f"td[{last}:0]"},
        size["delay_reason"])
    kit(sheet, "xt2", size["middle"][0], -360, -440, {"A": "td[0]", "Y": "t2"})
    kit(sheet, "xt3", size["middle"][1], -160, -440, {"A": "t2", "Y": "t3"})
    kit(sheet, f"xt5{spine}", size["spine"], 40, -440, {"A": "t3", "Y": "ck4_t"}, size["spine_reason"])
    kit(sheet, "xt4", size["divider_tap"], -360, -280, {"A": "t1", "Y": "ckd"}, size["divider_reason"])

    # Draw the complement chain
    sheet.text("Complement chain", -600, -160)
    kit(sheet, "xc1", size["input"], -560, -40, {"A": "ck_c", "Y": "c1"})
    kit(sheet, f"xc6[{last}:0]", size["delay"], -360, -200, {"A": f"c1,cd[{last}:1]", "Y": f"cd[{last}:0]"})
    kit(sheet, "xc2", size["middle"][0], -360, -40, {"A": "cd[0]", "Y": "c2"})
    kit(sheet, "xc3", size["middle"][1], -160, -40, {"A": "c2", "Y": "c3"})
    kit(sheet, f"xc5{spine}", size["spine"], 40, -40, {"A": "c3", "Y": "ck4_c"})
    kit(sheet, "xc4", size["divider_tap"], -360, 120, {"A": "c1", "Y": "c_dummy"}, size["dummy_reason"])

    # Synchronise the reset release
    sheet.text("Reset synchroniser on ck_t", 300, -560)
    kit(sheet, "xr0", "INVx1", 340, -440, {"A": "rst", "Y": "rst_n"})
    flop(sheet, "xr1", 540, -440, "ckd", "vdd", "sync_n", resetn="rst_n")
    flop(sheet, "xr2", 740, -440, "ckd", "sync_n", "run", setn="rst_n", note="set during reset, so run is low")

    # Divide by 2 and 4
    sheet.text("Divide by 2 and 4", 300, -160)
    flop(sheet, "xd2", 340, -40, "ckd", "q2_n", "q2_n", resetn="run")
    kit(sheet, "xd4x", "XOR2xp5", 540, 120, {"A": "q1_n", "B": "q2_n", "Y": "q1_next"}, "ck1 toggles as ck2 rises")
    flop(sheet, "xd4", 740, -40, "ckd", "q1_next", "q1_n", resetn="run")

    # Drive ck2 and ck1
    sheet.text("Output drivers", 1000, -160)
    kit(sheet, "xo2a", size["predriver"], 1040, -40, {"A": "q2_n", "Y": "ck2_n"})
    kit(sheet, f"xo2b{driver}", size["driver"], 1240, -40, {"A": "ck2_n", "Y": "ck2"})
    kit(sheet, "xo1a", size["predriver"], 1040, 120, {"A": "q1_n", "Y": "ck1_n"})
    kit(sheet, f"xo1b{driver}", size["driver"], 1240, 120, {"A": "ck1_n", "Y": "ck1"}, size["driver_reason"])
    sheet.write("tx_clkgen")


def ser_8to1():
    size = SER_8TO1
    fins = size["mux_fins"]
    sheet = Sheet(__file__, sort_buses=False)
    ports = [("ipin", f"d[{k}]") for k in range(7, -1, -1)]
    ports += [("ipin", "ck4_t"), ("ipin", "ck4_c"), ("ipin", "ck2"), ("ipin", "ck1"), ("opin", "dout"),
              ("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports, -600, -700, 80)

    # Load the word
    sheet.text("Word register, loads on the falling edge of ck1", -600, -560)
    kit(sheet, "xi1", size["clock_inverter"], -560, -440, {"A": "ck1", "Y": "ck1_n"})
    kit(sheet, "xw[7:0]", "DFFHQNx1", -360, -440, {"CLK": "ck1_n", "D": "d[7:0]", "QN": "w_n[7:0]"})

    # Select 8 to 4
    sheet.text("8:4 on ck1", -100, -560)
    kit(sheet, "xs[3:0]", "AOI22xp5", -60, -440,
        {"A1": "w_n[3:0]", "A2": "ck1_n", "B1": "w_n[7:4]", "B2": "ck1", "Y": "s[3:0]"}, "d[3:0] while ck1 is low")

    # Retime on ck2
    sheet.text("Retime on the falling edge of ck2", 200, -560)
    kit(sheet, "xi2", size["clock_inverter"], 240, -280, {"A": "ck2", "Y": "ck2_n"})
    kit(sheet, "xr[3:0]", "DFFHQNx1", 240, -440, {"CLK": "ck2_n", "D": "s[3:0]", "QN": "r_n[3:0]"})

    # Select 4 to 2
    sheet.text("4:2 on ck2", 500, -560)
    kit(sheet, "xm[1:0]", "AOI22xp5", 540, -440,
        {"A1": "r_n[1:0]", "A2": "ck2_n", "B1": "r_n[3:2]", "B2": "ck2", "Y": "eo[1:0]"}, "eo[0] even, eo[1] odd")

    # Retime on ck4_t
    sheet.text("Retime on ck4_t, delay odd half a cycle", -600, -160)
    kit(sheet, "xf[1:0]", "DFFHQNx1", -560, -40, {"CLK": "ck4_t", "D": "eo[1:0]", "QN": "f_n[1:0]"})
    kit(sheet, "xl", "DHLx1", -360, -40, {"CLK": "ck4_c", "D": "f_n[1]", "Q": "odd_n"}, "open while ck4_t is low")

    # Select 2 to 1
    sheet.text("2:1 on ck4_t and ck4_c", -100, -160)
    sheet.mos("M1", "nmos_lvt", fins, -60, 0, "mux_n", "ck4_c", "f_n[0]", "vss", note="even while ck4_t is low")
    sheet.mos("M2", "pmos_lvt", fins, -60, 140, "mux_n", "ck4_t", "f_n[0]", "vdd")
    sheet.mos("M3", "nmos_lvt", fins, 200, 0, "mux_n", "ck4_t", "odd_n", "vss", note="odd while ck4_t is high")
    sheet.mos("M4", "pmos_lvt", fins, 200, 140, "mux_n", "ck4_c", "odd_n", "vdd")
    kit(sheet, "xo", size["output"], 500, -40, {"A": "mux_n", "Y": "dout"}, size["output_reason"])
    sheet.write("ser_8to1")


def rx_clkdiv():
    size = RX_CLKDIV
    sheet = Sheet(__file__, sort_buses=False)
    ports = [("ipin", "clk_even"), ("ipin", "rst"), ("opin", "rclk"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports, -600, -700, 80)

    # Buffer the clock
    sheet.text("Clock buffer", -600, -560)
    kit(sheet, "xb1", size["input"], -560, -440, {"A": "clk_even", "Y": "ck_n"}, size["input_reason"])
    kit(sheet, "xb2", size["buffer"], -360, -440, {"A": "ck_n", "Y": "ckd"})

    # Synchronise the reset release
    sheet.text("Reset synchroniser on clk_even", -100, -560)
    kit(sheet, "xr0", "INVx1", -60, -440, {"A": "rst", "Y": "rst_n"})
    flop(sheet, "xr1", 140, -440, "ckd", "vdd", "sync_n", resetn="rst_n")
    flop(sheet, "xr2", 340, -440, "ckd", "sync_n", "run", setn="rst_n")

    # Divide by 4
    sheet.text("Johnson counter, divide by 4", -600, -160)
    flop(sheet, "xja", -560, -40, "ckd", "qb_n", "qa_n", resetn="run")
    kit(sheet, "xjq", "INVx1", -360, 120, {"A": "qa_n", "Y": "qa"})
    flop(sheet, "xjb", -160, -40, "ckd", "qa", "qb_n", resetn="run")

    # Drive rclk
    sheet.text("Output driver", 100, -160)
    kit(sheet, "xo", size["output"], 140, -40, {"A": "qa_n", "Y": "rclk"}, size["output_reason"])
    sheet.write("rx_clkdiv")


def deser_1to8():
    size = DESER_1TO8
    sheet = Sheet(__file__, sort_buses=False)
    ports = [("ipin", "d_even"), ("ipin", "d_odd"), ("ipin", "clk_even"), ("ipin", "clk_odd"), ("ipin", "rclk")]
    ports += [("opin", f"q[{k}]") for k in range(7, -1, -1)] + [("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports, -600, -700, 80)

    # Buffer the clocks
    sheet.text("Clock buffers, equal load on both phases", -600, -560)
    kit(sheet, "xe1", size["input"], -560, -440, {"A": "clk_even", "Y": "ce_n"})
    kit(sheet, "xe2", size["even_buffer"], -360, -440, {"A": "ce_n", "Y": "cke"})
    kit(sheet, "xd1", size["input"], -560, -280, {"A": "clk_odd", "Y": "co_n"})
    kit(sheet, "xd2", size["odd_buffer"], -360, -280, {"A": "co_n", "Y": "cko"})
    kit(sheet, "xw1", size["input"], -560, -120, {"A": "rclk", "Y": "cw_n"})
    kit(sheet, "xw2", size["word_buffer"], -360, -120, {"A": "cw_n", "Y": "ckw"})

    # Shift the even bits
    sheet.text("Even: capture on clk_odd, shift on clk_even", -100, -560)
    kit(sheet, "xe0", "DFFHQNx1", -60, -440, {"CLK": "cko", "D": "d_even", "QN": "ev_n[0]"})
    kit(sheet, "xe[4:1]", "DFFHQNx1", 140, -440, {"CLK": "cke", "D": "ev_n[3:0]", "QN": "ev_n[4:1]"})

    # Shift the odd bits
    sheet.text("Odd: capture and shift on clk_even", 400, -560)
    kit(sheet, "xp", "DFFHQNx1", 440, -440, {"CLK": "cke", "D": "d_odd", "QN": "op_n"})
    kit(sheet, "xo[2:0]", "DFFHQNx1", 640, -440, {"CLK": "cke", "D": "od_n[1:0],op_n", "QN": "od_n[2:0]"})
    sheet.text("Both shift registers change just after clk_even rises, so rclk, which trails clk_even by a "
               "divider delay, samples them mid-cycle.", -100, -300)

    # Invert the taps of the wrong polarity
    sheet.text("Taps of the wrong polarity", -100, -160)
    kit(sheet, "xt[3:0]", "INVx1", -60, -40, {"A": "ev_n[1],od_n[0],ev_n[3],od_n[2]", "Y": "wd[6],wd[5],wd[2],wd[1]"})

    # Register the word
    sheet.text("Word register on rclk, q[0] first", 240, -160)
    kit(sheet, "xq[7:0]", "DFFHQNx1", 280, -40,
        {"CLK": "ckw", "D": "op_n,wd[6],wd[5],ev_n[2],od_n[1],wd[2],wd[1],ev_n[4]", "QN": "q[7:0]"})
    sheet.write("deser_1to8")


if __name__ == "__main__":
    for cell, pins in KIT.items():
        symbol(cell + SUFFIX, pins, OUTPUTS, SUFFIX)

    tx_clkgen()
    ser_8to1()
    rx_clkdiv()
    deser_1to8()
