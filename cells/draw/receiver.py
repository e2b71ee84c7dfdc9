"""Receiver preamplifier and slicer sheets"""

from sheet import Sheet

PREAMP = {
    "load_ohm": 2600,
    "load_reason": "gain 1.75 with the bias",
    "pair_fins": 16,
    "pair_reason": "16 fins: offset and gm",
    "tail_fins": 256,
    "tail_reason": "2x the reference, wide for matching",
    "mirror_fins": 32,
    "reference_fins": 128,
    "reference_reason": "wide: Vt mismatch moves gm",
    "wide_fins": 1024,
    "wide_reason": "K = 8",
    "bias_ohm": 3000,
    "bias_reason": "sets gm, ratioed to R1 and R2",
    "start_fins": 1,
    "start_reason": "start-up, off once biased",
}

SLICER = {
    "reset_fins": 8,
    "reset_reason": "8 fins: reset within 100 ps",
    "latch_pmos_fins": 4,
    "latch_nmos_fins": 4,
    "input_fins": 14,
    "input_reason": "14 fins: sets the trim reach",
    "tail_fins": 48,
    "tail_reason": "wide tail keeps the trim linear",
    "sign_fins": 2,
    "sign_reason": "signp matches signb drive",
    "buffer_fins": 2,
    "buffer_reason": "buffers keep the latch state off xp and xm",
    "sr_pmos_fins": 4,
    "sr_nmos_fins": 2,
}


def preamp():
    sizes = PREAMP
    sheet = Sheet(__file__)
    sheet.text("rx_preamp", -400, -560)
    sheet.ports([("ipin", "inp"), ("ipin", "inm"), ("opin", "outp"), ("opin", "outm"), ("iopin", "vdd"), ("iopin", "vss")],
                -400, -480, 120)

    # input pair and loads
    load = f"{{{sizes['load_ohm']}*rscale}}"
    sheet.res("R1", load, -300, -300, "vdd", "outp", note=sizes["load_reason"])
    sheet.res("R2", load, 0, -300, "vdd", "outm")
    sheet.mos("M1", "nmos_slvt", sizes["pair_fins"], -320, -160, "outm", "inp", "tail", "vss", note=sizes["pair_reason"])
    sheet.mos("M2", "nmos_slvt", sizes["pair_fins"], -20, -160, "outp", "inm", "tail", "vss")
    sheet.mos("M3", "nmos_slvt", sizes["tail_fins"], -170, 0, "tail", "nbias", "vss", "vss", note=sizes["tail_reason"])

    # constant-gm bias
    sheet.mos("M4", "pmos_lvt", sizes["mirror_fins"], 300, -300, "nbias", "nk", "vdd", "vdd")
    sheet.mos("M5", "pmos_lvt", sizes["mirror_fins"], 600, -300, "nk", "nk", "vdd", "vdd")
    sheet.mos("M6", "nmos_slvt", sizes["reference_fins"], 300, -160, "nbias", "nbias", "vss", "vss",
              note=sizes["reference_reason"])
    sheet.mos("M7", "nmos_slvt", sizes["wide_fins"], 600, -160, "nk", "nbias", "rs", "vss", note=sizes["wide_reason"])
    sheet.res("R3", f"{{{sizes['bias_ohm']}*rscale}}", 620, -40, "rs", "vss", note=sizes["bias_reason"])
    sheet.mos("M8", "nmos_rvt", sizes["start_fins"], 860, -240, "nk", "nk", "nbias", "vss", note=sizes["start_reason"])

    sheet.write("rx_preamp")


def slicer():
    sizes = SLICER
    sheet = Sheet(__file__)
    sheet.text("sa_slicer", -400, -760)
    sheet.ports([("ipin", "inp"), ("ipin", "inm"), ("ipin", "clk"), ("ipin", "trim_sign"), ("ipin", "trim_mag[3:0]"),
                 ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"), ("iopin", "vss")], -400, -680, 140)

    # StrongARM core
    reset, latch_p, latch_n = sizes["reset_fins"], sizes["latch_pmos_fins"], sizes["latch_nmos_fins"]
    sheet.mos("M1", "pmos_lvt", reset, -400, -520, "xp", "clk", "vdd", "vdd", note=sizes["reset_reason"])
    sheet.mos("M2", "pmos_lvt", latch_p, -250, -520, "xp", "xm", "vdd", "vdd")
    sheet.mos("M3", "pmos_lvt", latch_p, 50, -520, "xm", "xp", "vdd", "vdd")
    sheet.mos("M4", "pmos_lvt", reset, 200, -520, "xm", "clk", "vdd", "vdd")
    sheet.mos("M5", "nmos_lvt", latch_n, -250, -380, "xp", "xm", "dp", "vss")
    sheet.mos("M6", "nmos_lvt", latch_n, 50, -380, "xm", "xp", "dm", "vss")
    sheet.mos("M7", "pmos_lvt", reset, -400, -300, "dp", "clk", "vdd", "vdd")
    sheet.mos("M8", "pmos_lvt", reset, 200, -300, "dm", "clk", "vdd", "vdd")
    sheet.mos("M9", "nmos_lvt", sizes["input_fins"], -250, -220, "dp", "inp", "tl", "vss", note=sizes["input_reason"])
    sheet.mos("M10", "nmos_lvt", sizes["input_fins"], 50, -220, "dm", "inm", "tl", "vss")
    sheet.mos("M11", "nmos_lvt", sizes["tail_fins"], -100, -80, "tl", "clk", "vss", "vss", note=sizes["tail_reason"])

    # binary trim legs
    left, top = 500, -520
    number = 20
    sides = [("p", "dp", "inp", "signp", "signb"), ("m", "dm", "inm", "signb", "signp")]
    for row, (side, drain, gate, on, off) in enumerate(sides):
        for column, bit in enumerate((3, 2, 1, 0)):
            x, y, weight = left + 260 * column, top + 500 * row, 2 ** bit
            leg, enable = f"a{side}{bit}", f"e{side}{bit}"
            sheet.mos(f"M{number}", "nmos_lvt", 1, x, y, drain, gate, leg, "vss", m=weight)
            sheet.mos(f"M{number + 1}", "nmos_lvt", 2, x, y + 120, leg, enable, "tl", "vss", m=weight)
            sheet.mos(f"M{number + 2}", "nmos_lvt", 1, x, y + 240, f"trim_mag[{bit}]", on, enable, "vss", m=weight)
            sheet.mos(f"M{number + 3}", "pmos_lvt", 1, x + 120, y + 240, f"trim_mag[{bit}]", off, enable, "vdd", m=weight)
            sheet.mos(f"M{number + 4}", "nmos_lvt", 1, x, y + 360, enable, off, "vss", "vss", m=weight)
            number += 5
    sheet.text("sign 0 raises the threshold (dm legs)", left, top - 60)
    sheet.text("gates scale with the leg, to hold the enable against tail kickback", left, top + 900)

    # sign decode
    sign = sizes["sign_fins"]
    sheet.mos("M60", "pmos_lvt", sign, -400, 100, "signb", "trim_sign", "vdd", "vdd")
    sheet.mos("M61", "nmos_lvt", sign, -400, 220, "signb", "trim_sign", "vss", "vss")
    sheet.mos("M62", "pmos_lvt", sign, -250, 100, "signp", "signb", "vdd", "vdd")
    sheet.mos("M63", "nmos_lvt", sign, -250, 220, "signp", "signb", "vss", "vss", note=sizes["sign_reason"])

    # output buffers
    buffer = sizes["buffer_fins"]
    sheet.mos("M70", "pmos_lvt", buffer, -400, 400, "set", "xp", "vdd", "vdd", note=sizes["buffer_reason"])
    sheet.mos("M71", "nmos_lvt", buffer, -400, 520, "set", "xp", "vss", "vss")
    sheet.mos("M72", "pmos_lvt", buffer, -250, 400, "rst", "xm", "vdd", "vdd")
    sheet.mos("M73", "nmos_lvt", buffer, -250, 520, "rst", "xm", "vss", "vss")

    # NOR SR latch
    sr_p, sr_n = sizes["sr_pmos_fins"], sizes["sr_nmos_fins"]
    sheet.mos("M74", "pmos_lvt", sr_p, -100, 340, "na", "rst", "vdd", "vdd")
    sheet.mos("M75", "pmos_lvt", sr_p, -100, 460, "q", "qb", "na", "vdd")
    sheet.mos("M76", "nmos_lvt", sr_n, -100, 580, "q", "rst", "vss", "vss")
    sheet.mos("M77", "nmos_lvt", sr_n, 50, 580, "q", "qb", "vss", "vss")
    sheet.mos("M78", "pmos_lvt", sr_p, 200, 340, "nb", "set", "vdd", "vdd")
    sheet.mos("M79", "pmos_lvt", sr_p, 200, 460, "qb", "q", "nb", "vdd")
    sheet.mos("M80", "nmos_lvt", sr_n, 200, 580, "qb", "set", "vss", "vss")
    sheet.mos("M81", "nmos_lvt", sr_n, 350, 580, "qb", "q", "vss", "vss")

    sheet.write("sa_slicer")


if __name__ == "__main__":
    preamp()
    slicer()
