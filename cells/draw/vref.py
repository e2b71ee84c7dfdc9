"""Reference DAC and buffer sheets"""

from sheet import Sheet

DAC = {
    "bits": 6,
    "decode_fins": 2,
    "decode_reason": "2 fins, light load on the logic",
    "select_fins": 4,
    "select_reason": "4 fins, drives up to 64 TG gates",
    "top": "6.81k",
    "top_reason": "0.10 VDDQ headroom above the top tap",
    "step": "400",
    "step_reason": "one step of 0.37/63 VDDQ, about 10 uA in all",
    "bottom": "36.1k",
    "bottom_reason": "bottom tap at 0.53 VDDQ",
    "switch_fins": 2,
    "switch_reason": "lvt, 2 fins: low leakage at 100 C",
}

BUFFER = {
    "bias": "200k",
    "bias_reason": "about 2 uA, no start-up needed",
    "reference_fins": 2,
    "tail_fins": 48,
    "tail_reason": "tail, 24x reference",
    "pair_fins": 128,
    "pair_reason": "slvt keeps the tail saturated at 0.35 V in, 128 fins for offset",
    "mirror_fins": 128,
    "mirror_reason": "low density lifts the mirror for 0.9 VDD in",
    "output_fins": 192,
    "output_reason": "density matched to the mirror for no systematic offset",
    "sink_fins": 60,
    "sink_reason": "30x reference, slews the load down",
    "miller": "320f",
    "zero": "1k",
    "zero_reason": "puts the zero in the left half-plane",
    "load": "200f",
    "load_reason": "holds vref against kickback",
}


def dac():
    sizes = DAC
    top = sizes["bits"] - 1
    taps = 2 ** sizes["bits"]

    sheet = Sheet(__file__)

    # Declare the wire loads before drawing, in the order the bench figures were taken with.
    # Reordering them moves step_max_mv by 0.1 uV, which is solver noise but spoils an exact comparison.
    mux = [f"mux{level}[{(taps >> level) - 1}:0]" for level in range(1, sizes["bits"])]
    sheet.net(f"code[{top}:0]", f"sel_b[{top}:0]", f"sel[{top}:0]", f"tap[{taps - 1}:0]", *mux, "vout")

    ports = [("ipin", f"code[{bit}]") for bit in reversed(range(sizes["bits"]))]
    sheet.ports(ports + [("opin", "vout"), ("iopin", "vddq"), ("iopin", "vss")], -400, -600, 120)
    sheet.text("one pin per code bit, as ngspice misreads a comma-joined bus port list", -400, -700)

    # code decode
    code, select_b, select = f"code[{top}:0]", f"sel_b[{top}:0]", f"sel[{top}:0]"
    array = f"[{top}:0]"
    decode, drive = sizes["decode_fins"], sizes["select_fins"]
    sheet.mos(f"M1{array}", "pmos_lvt", decode, -400, -400, select_b, code, "vddq", "vddq", note=sizes["decode_reason"])
    sheet.mos(f"M2{array}", "nmos_lvt", decode, -400, -250, select_b, code, "vss", "vss")
    sheet.mos(f"M3{array}", "pmos_lvt", drive, -200, -400, select, select_b, "vddq", "vddq", note=sizes["select_reason"])
    sheet.mos(f"M4{array}", "nmos_lvt", drive, -200, -250, select, select_b, "vss", "vss")

    # resistor ladder
    sheet.res("R1", f"{{{sizes['top']}*rscale}}", 0, -400, "vddq", f"tap[{taps - 1}]", note=sizes["top_reason"])
    sheet.res(f"R2[{taps - 2}:0]", f"{{{sizes['step']}*rscale}}", 0, -250, f"tap[{taps - 1}:1]", f"tap[{taps - 2}:0]",
              note=sizes["step_reason"])
    sheet.res("R3", f"{{{sizes['bottom']}*rscale}}", 0, -100, "tap[0]", "vss", note=sizes["bottom_reason"])

    # transmission-gate tree, MSB at the taps
    fins = sizes["switch_fins"]
    index = 5
    source, width = "tap", taps
    for level in range(sizes["bits"]):
        bit = top - level
        half = width // 2
        target = f"mux{level + 1}" if level < top else "vout"
        low = f"{source}[{half - 1}:0]" if half > 1 else f"{source}[0]"
        high = f"{source}[{width - 1}:{half}]" if half > 1 else f"{source}[1]"
        out = f"{target}[{half - 1}:0]" if half > 1 else target
        array = f"[{half - 1}:0]" if half > 1 else ""
        x = 250 + 400 * level
        note = sizes["switch_reason"] if level == 0 else None
        sheet.mos(f"M{index}{array}", "nmos_lvt", fins, x, -400, low, f"sel_b[{bit}]", out, "vss", note=note)
        sheet.mos(f"M{index + 1}{array}", "pmos_lvt", fins, x, -250, out, f"sel[{bit}]", low, "vddq")
        sheet.mos(f"M{index + 2}{array}", "nmos_lvt", fins, x + 200, -400, high, f"sel[{bit}]", out, "vss")
        sheet.mos(f"M{index + 3}{array}", "pmos_lvt", fins, x + 200, -250, out, f"sel_b[{bit}]", high, "vddq")
        index += 4
        source, width = target, half

    sheet.write("vref_dac")


def buffer():
    sizes = BUFFER

    sheet = Sheet(__file__)
    sheet.ports([("ipin", "in"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")], -400, -600, 120)

    # bias
    sheet.res("R1", f"{{{sizes['bias']}*rscale}}", -400, -350, "vdd", "bias", note=sizes["bias_reason"])
    sheet.mos("M1", "nmos_lvt", sizes["reference_fins"], -400, -150, "bias", "bias", "vss", "vss", note="reference diode")

    # input stage
    pair, mirror = sizes["pair_fins"], sizes["mirror_fins"]
    sheet.mos("M2", "nmos_lvt", sizes["tail_fins"], -100, -50, "tail", "bias", "vss", "vss", note=sizes["tail_reason"])
    sheet.mos("M3", "nmos_slvt", pair, -200, -200, "mirror", "out", "tail", "vss", l="40n", note=sizes["pair_reason"])
    sheet.mos("M4", "nmos_slvt", pair, 0, -200, "stage1", "in", "tail", "vss", l="40n")
    sheet.mos("M5", "pmos_slvt", mirror, -200, -400, "mirror", "mirror", "vdd", "vdd", l="40n", note=sizes["mirror_reason"])
    sheet.mos("M6", "pmos_slvt", mirror, 0, -400, "stage1", "mirror", "vdd", "vdd", l="40n")

    # output stage
    sheet.mos("M7", "pmos_slvt", sizes["output_fins"], 300, -400, "out", "stage1", "vdd", "vdd", note=sizes["output_reason"])
    sheet.mos("M8", "nmos_lvt", sizes["sink_fins"], 300, -150, "out", "bias", "vss", "vss", note=sizes["sink_reason"])

    # compensation
    sheet.cap("C1", f"{{{sizes['miller']}*cscale}}", 550, -400, "stage1", "zero", note="Miller")
    sheet.res("R2", f"{{{sizes['zero']}*rscale}}", 550, -250, "zero", "out", note=sizes["zero_reason"])
    sheet.cap("C2", f"{{{sizes['load']}*cscale}}", 750, -250, "out", "vss", note=sizes["load_reason"])

    sheet.write("vref_buf")


if __name__ == "__main__":
    dac()
    buffer()
