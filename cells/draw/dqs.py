"""DQS receiver and delay line sheets"""

from sheet import Sheet

RECEIVER = {
    "tail_fins": 4,
    "tail_reason": "gate at vdd: self-biased tail",
    "pair_fins": 4,
    "pair_reason": "slvt pair for the POD common mode",
    "load_fins": 1,
    "load_reason": "triode loads set the output common mode",
    "square_fins": (2, 2),
    "keeper_fins": (1, 1),
    "keeper_reason": "weak cross-coupled pair aligns the crossings",
    "output_fins": (6, 4),
    "output_reason": "6/4 fins into one dqs_delay input",
}

DELAY = {
    "input_fins": (2, 2),
    "input_reason": "small input: 2 fins",
    "stage_fins": (3, 3),
    "stage_reason": "fine stage, 3 fins",
    "loaded_stages": 32,
    "clean_stages": 2,
    "half_unit": "0.1f",
    "segment_reason": "8 half units",
    "unit_reason": "one half unit",
    "bleeder": "1e9",
    "coarse_stages": 12,
    "coarse_cap": "1.0f",
    "coarse_reason": "coarse stage, 1 fF, about 100 ps a tap",
    "gate_fins": (2, 2),
    "driver_fins": (10, 10),
    "output_fins": 16,
    "output_units": 4,
    "output_reason": "4 x 16 fins for 142 fF at 4 GHz",
}


def inverter(sheet, tag, x, y, a, z, pfin=2, nfin=2, model="lvt", note=None):
    sheet.mos(f"M{tag}p", f"pmos_{model}", pfin, x, y, z, a, "vdd", "vdd", note=note)
    sheet.mos(f"M{tag}n", f"nmos_{model}", nfin, x, y + 120, z, a, "vss", "vss")


def nand(sheet, tag, x, y, inputs, z, pfin=2, nfin=2):
    for k, a in enumerate(inputs):
        sheet.mos(f"M{tag}p{k}", "pmos_lvt", pfin, x + 80 * k, y, z, a, "vdd", "vdd")

    # Stack the NMOS from vss up, the first input at the output
    below = "vss"
    for k in reversed(range(len(inputs))):
        above = z if k == 0 else f"{tag}_s{k}"
        sheet.mos(f"M{tag}n{k}", "nmos_lvt", nfin, x, y + 120 * (len(inputs) - k), above, inputs[k], below, "vss")
        below = above


def nor(sheet, tag, x, y, inputs, z, pfin=2, nfin=2):
    for k, a in enumerate(inputs):
        sheet.mos(f"M{tag}n{k}", "nmos_lvt", nfin, x + 80 * k, y + 120 * len(inputs), z, a, "vss", "vss")

    # Stack the PMOS from vdd down, the first input at the output
    above = "vdd"
    for k in reversed(range(len(inputs))):
        below = z if k == 0 else f"{tag}_s{k}"
        sheet.mos(f"M{tag}p{k}", "pmos_lvt", pfin, x, y + 120 * (len(inputs) - 1 - k), below, inputs[k], above, "vdd")
        above = below


def aoi21(sheet, tag, x, y, a1, a2, b, z):
    sheet.mos(f"M{tag}n0", "nmos_lvt", 2, x, y + 240, z, a1, f"{tag}_s", "vss")
    sheet.mos(f"M{tag}n1", "nmos_lvt", 2, x, y + 360, f"{tag}_s", a2, "vss", "vss")
    sheet.mos(f"M{tag}n2", "nmos_lvt", 2, x + 80, y + 240, z, b, "vss", "vss")
    sheet.mos(f"M{tag}p0", "pmos_lvt", 2, x, y, f"{tag}_t", a1, "vdd", "vdd")
    sheet.mos(f"M{tag}p1", "pmos_lvt", 2, x + 80, y, f"{tag}_t", a2, "vdd", "vdd")
    sheet.mos(f"M{tag}p2", "pmos_lvt", 2, x, y + 120, z, b, f"{tag}_t", "vdd")


def oai21(sheet, tag, x, y, a1, a2, b, z):
    sheet.mos(f"M{tag}p0", "pmos_lvt", 2, x, y + 120, z, a1, f"{tag}_t", "vdd")
    sheet.mos(f"M{tag}p1", "pmos_lvt", 2, x, y, f"{tag}_t", a2, "vdd", "vdd")
    sheet.mos(f"M{tag}p2", "pmos_lvt", 2, x + 80, y + 120, z, b, "vdd", "vdd")
    sheet.mos(f"M{tag}n0", "nmos_lvt", 2, x, y + 240, z, a1, f"{tag}_s", "vss")
    sheet.mos(f"M{tag}n1", "nmos_lvt", 2, x + 80, y + 240, z, a2, f"{tag}_s", "vss")
    sheet.mos(f"M{tag}n2", "nmos_lvt", 2, x, y + 360, f"{tag}_s", b, "vss", "vss")


def receiver():
    sizes = RECEIVER
    sheet = Sheet(__file__, split=True)
    sheet.text("DQS receiver", -400, -700)
    sheet.ports([("ipin", "dqs_t"), ("ipin", "dqs_c"), ("opin", "clk_t"), ("opin", "clk_c"), ("iopin", "vdd"),
                 ("iopin", "vss")], -400, -600, 120)

    # input pair
    pair, load = sizes["pair_fins"], sizes["load_fins"]
    sheet.mos("Mtail", "nmos_lvt", sizes["tail_fins"], -100, 0, "tail", "vdd", "vss", "vss", note=sizes["tail_reason"])
    sheet.mos("Min_t", "nmos_slvt", pair, -250, -160, "amp_c", "dqs_t", "tail", "vss", note=sizes["pair_reason"])
    sheet.mos("Min_c", "nmos_slvt", pair, 50, -160, "amp_t", "dqs_c", "tail", "vss")
    sheet.mos("Mload_t", "pmos_lvt", load, 50, -320, "amp_t", "vss", "vdd", "vdd", note=sizes["load_reason"])
    sheet.mos("Mload_c", "pmos_lvt", load, -250, -320, "amp_c", "vss", "vdd", "vdd")

    # squaring inverters
    inverter(sheet, "sq_t", 400, -320, "amp_t", "sq_tb", *sizes["square_fins"])
    inverter(sheet, "sq_c", 400, 0, "amp_c", "sq_cb", *sizes["square_fins"])

    # crossing keepers
    keeper = sizes["keeper_fins"]
    inverter(sheet, "kp_t", 600, -320, "sq_tb", "sq_cb", *keeper, note=sizes["keeper_reason"])
    inverter(sheet, "kp_c", 600, 0, "sq_cb", "sq_tb", *keeper)

    # output drivers
    inverter(sheet, "drv_t", 900, -320, "sq_tb", "clk_t", *sizes["output_fins"], note=sizes["output_reason"])
    inverter(sheet, "drv_c", 900, 0, "sq_cb", "clk_c", *sizes["output_fins"])

    sheet.comment("wire loads")
    sheet.sort_loads(last=["vdd"])
    sheet.write("dqs_rx")


def thermometer_decode(sheet, x, y):
    # Segment enables: s_r is high for fine[6:4] >= r
    a2, a1, a0 = "fine[6]", "fine[5]", "fine[4]"
    nor(sheet, "ds1", x, y, [a2, a1, a0], "s1b")
    inverter(sheet, "ds1i", x + 240, y, "s1b", "s1")
    nor(sheet, "ds2", x + 400, y, [a2, a1], "s2b")
    inverter(sheet, "ds2i", x + 560, y, "s2b", "s2")
    aoi21(sheet, "ds3", x + 720, y, a1, a0, a2, "s3b")
    inverter(sheet, "ds3i", x + 880, y, "s3b", "s3")
    inverter(sheet, "ds4", x + 1040, y, a2, "s4b")
    inverter(sheet, "ds4i", x + 1200, y, "s4b", "s4")
    oai21(sheet, "ds5", x + 1360, y, a1, a0, a2, "s5b")
    inverter(sheet, "ds5i", x + 1520, y, "s5b", "s5")
    nand(sheet, "ds6", x + 1680, y, [a2, a1], "s6b")
    inverter(sheet, "ds6i", x + 1840, y, "s6b", "s6")
    nand(sheet, "ds7", x + 2000, y, [a2, a1, a0], "s7b")
    inverter(sheet, "ds7i", x + 2280, y, "s7b", "s7")
    sheet.text("Segment decode", x, y - 100)

    # Half-decode the unit code in two bit pairs
    y += 600
    b3, b2, b1, b0 = "fine[3]", "fine[2]", "fine[1]", "fine[0]"
    nor(sheet, "dl1", x, y, [b1, b0], "l1b")
    inverter(sheet, "dl1i", x + 160, y, "l1b", "l1")
    inverter(sheet, "dl2", x + 320, y, b1, "l2b")
    inverter(sheet, "dl2i", x + 480, y, "l2b", "l2")
    nand(sheet, "dl3", x + 640, y, [b1, b0], "l3b")
    inverter(sheet, "dl3i", x + 800, y, "l3b", "l3")
    nor(sheet, "du1", x + 960, y, [b3, b2], "u1b")
    inverter(sheet, "du1i", x + 1120, y, "u1b", "u1")
    inverter(sheet, "du2", x + 1280, y, b3, "u2b")
    inverter(sheet, "du2i", x + 1440, y, "u2b", "u2")
    nand(sheet, "du3", x + 1600, y, [b3, b2], "u3b")
    inverter(sheet, "du3i", x + 1760, y, "u3b", "u3")
    sheet.text("Unit decode", x, y - 100)

    # Combine the pairs: t_u is high for fine[3:0] >= u
    y += 600
    for u in range(1, 16):
        high, low = divmod(u, 4)
        left = x + 240 * (u - 1)
        if low == 0:
            inverter(sheet, f"dt{u}", left, y, f"u{high}b", f"t{u}")
            continue
        if high == 0:
            nor(sheet, f"dt{u}", left, y, ["u1", f"l{low}"], f"t{u}b")
        elif high == 3:
            nand(sheet, f"dt{u}", left, y, ["u3", f"l{low}"], f"t{u}b")
        else:
            aoi21(sheet, f"dt{u}", left, y, f"u{high}", f"l{low}", f"u{high + 1}", f"t{u}b")
        inverter(sheet, f"dt{u}i", left, y + 500, f"t{u}b", f"t{u}")


def delay():
    sizes = DELAY
    sheet = Sheet(__file__, split=True)
    sheet.text("DQS delay line", -400, -700)
    sheet.ports([("ipin", "clk_in"), ("ipin", "coarse[1:0]"), ("ipin", "fine[6:0]"), ("opin", "clk_out"),
                 ("iopin", "vdd"), ("iopin", "vss")], -400, -600, 120)

    # input buffer
    inverter(sheet, "in0", -400, 0, "clk_in", "buf0", *sizes["input_fins"], note=sizes["input_reason"])
    inverter(sheet, "in1", -240, 0, "buf0", "f0", *sizes["input_fins"])

    # fine line
    stages = sizes["loaded_stages"] + sizes["clean_stages"]
    fine = [f"f{k}" for k in range(stages + 1)]
    for k in range(1, stages + 1):
        note = sizes["stage_reason"] if k == 1 else None
        inverter(sheet, f"fl{k}", 160 * k, 0, fine[k - 1], fine[k], *sizes["stage_fins"], note=note)
    sheet.text("Fine line, 32 loaded stages and 2 clean ones", 0, -100)

    # Switch segments r = 1..7 onto nodes 4r-3 to 4r, one plate of 8 half units each
    half = sizes["half_unit"]
    sheet.comment("segment plates")
    sheet.comment("A segment plate stands in for eight unit plates, so it carries seven extra wire loads.")
    plates = []
    for r in range(1, 8):
        for k in range(4):
            plate = f"seg{r}_{k}"
            note = sizes["segment_reason"] if (r, k) == (1, 0) else None
            sheet.mos(f"Msw_s{r}_{k}", "nmos_lvt", 1, 120 * (4 * r + k - 4), 400, fine[4 * r + k - 3], f"s{r}", plate,
                      "vss", m=8, note=note)
            sheet.spice(f"Cs_s{r}_{k} {plate} vss {{8*{half}*cscale+7*cwire}}", plate)
            plates.append((f"s{r}_{k}", plate))

    # Switch units u = 1..15 as a half unit on each node of (f29, f30) or (f31, f32)
    sheet.comment("unit plates")
    for u in range(1, 16):
        first = 29 if u % 2 else 31
        for k in range(2):
            plate = f"lsb{u}_{k}"
            note = sizes["unit_reason"] if (u, k) == (1, 0) else None
            sheet.mos(f"Msw_t{u}_{k}", "nmos_lvt", 1, 120 * (2 * u + k - 2), 700, fine[first + k], f"t{u}", plate,
                      "vss", note=note)
            sheet.spice(f"Cs_t{u}_{k} {plate} vss {{{half}*cscale}}", plate)
            plates.append((f"t{u}_{k}", plate))

    # plate bleeders
    sheet.comment("plate bleeders")
    sheet.comment("Bleed every plate to vss, because a plate behind an off switch leaves the start-up with no DC path.")
    for tag, plate in plates:
        sheet.spice(f"Rb_{tag} {plate} vss {{{sizes['bleeder']}*rscale}}", plate)

    thermometer_decode(sheet, 0, 1100)

    # coarse chain
    sheet.comment("coarse loads")
    taps, early = ["f34"], ["f33"]
    node = "f34"
    for e in range(1, 4):
        for s in range(1, sizes["coarse_stages"] + 1):
            previous, node = node, f"c{e}_{s}"
            note = sizes["coarse_reason"] if (e, s) == (1, 1) else None
            inverter(sheet, f"cl{e}_{s}", 160 * s, 2600 + 400 * e, previous, node, *sizes["stage_fins"], note=note)
            sheet.spice(f"Cc{e}_{s} {node} vss {{{sizes['coarse_cap']}*cscale}}", node)
        early.append(f"c{e}_{sizes['coarse_stages'] - 1}")
        taps.append(node)
    inverter(sheet, "dummy", 2240, 3800, taps[3], "tail_end", *sizes["stage_fins"], note="dummy load keeps tap 3 matched")

    # tap select
    inverter(sheet, "dc1", 0, 4400, "coarse[1]", "cb1")
    inverter(sheet, "dc0", 160, 4400, "coarse[0]", "cb0")
    select = [("cb1", "cb0"), ("cb1", "coarse[0]"), ("coarse[1]", "cb0"), ("coarse[1]", "coarse[0]")]
    for i in range(4):
        left = 400 + 800 * i
        others = [f"enb{j}" for j in range(4) if j != i]
        nand(sheet, f"req{i}", left, 4400, list(select[i]) + others, f"reqb{i}")
        inverter(sheet, f"reqi{i}", left + 440, 4400, f"reqb{i}", f"req{i}")
        flop = {"VSS": "vss", "VDD": "vdd", "CLK": taps[i], "D": f"req{i}", "QN": f"enb{i}"}
        note = "enable flop toggles on the falling edge of its own tap" if i == 0 else None
        sheet.kit(f"xen{i}", "DFFLQNx1_ASAP7_75t_R", left + 640, 4400, flop, note=note)
    sheet.text("enable only when selected and every other tap is off", 400, 4300)

    # tap mux
    for i in range(4):
        nor(sheet, f"mx{i}", 200 * i, 5400, [early[i], f"enb{i}"], f"pass{i}")
    nor(sheet, "mo01", 800, 5400, ["pass0", "pass1"], "any01b")
    nor(sheet, "mo23", 1000, 5400, ["pass2", "pass3"], "any23b")
    nand(sheet, "mo", 1200, 5400, ["any01b", "any23b"], "mux_out")
    sheet.text("OR of the enabled taps", 0, 5300)

    # output driver
    inverter(sheet, "ob0", 1500, 5400, "mux_out", "drvb", *sizes["driver_fins"])
    units, fins = sizes["output_units"], sizes["output_fins"]
    sheet.mos("Mob1p", "pmos_lvt", fins, 1700, 5400, "clk_out", "drvb", "vdd", "vdd", m=units, note=sizes["output_reason"])
    sheet.mos("Mob1n", "nmos_lvt", fins, 1700, 5520, "clk_out", "drvb", "vss", "vss", m=units)

    sheet.comment("wire loads")
    sheet.sort_loads(last=["vdd"])
    sheet.write("dqs_delay")


if __name__ == "__main__":
    receiver()
    delay()
