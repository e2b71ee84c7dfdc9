"""Driver leg and pre-driver sheets"""

from sheet import Sheet

PULL_UP = {
    "buffer": [(3, 2), (7, 5)],
    "buffer_reason": "3+2 fins: 0.4 fF on pu_on per leg",
    "driver_fins": (1, 2),
    "driver_title": "Gate drivers, NAND of on_p and code",
    "driver_reason": "one unit per 16 finger fins",
    "finger_fins": 2,
    "finger_reason": "2 fins per step keep Vds small over the POD swing",
    "finger_ohm": 11700,
    "resistor_reason": "11.7k/2^i, about 3/4 of the leg, code 65 at tt",
}

PULL_DOWN = {
    "buffer": [(7, 5)],
    "buffer_reason": "7+5 fins: 0.7 fF on pd_on per leg",
    "driver_fins": (2, 1),
    "driver_title": "Gate drivers, NOR of on_n and code_n",
    "driver_reason": "one unit per 16 finger fins",
    "finger_fins": 2,
    "finger_reason": "2 fins per step stay linear up to a 0.7 V pad",
    "finger_ohm": 12600,
    "resistor_reason": "12.6k/2^i, about 4/5 of the leg, code 64 at tt",
}

PREDRIVER = {
    "delay_stages": 5,
    "delay_fins": (2, 2),
    "delay_reason": "five inverters delay the PD release to match the pad edges",
    "feedback_fins": (1, 1),
    "feedback_nor_fins": (2, 1),
    "interlock_reason": "PU waits for pd_on low, PD waits for both PU enables low",
    "gate_fins": (2, 3),
    "out_a_fins": (6, 6),
    "out_b_fins": (2, 2),
    "out_d_fins": (8, 8),
    "out_reason": "6, 2 and 8 fins for 6, 1 and 7 legs, tied inputs match the delays",
}

# Driver groups as (low bit, high bit, units)
GROUPS = [(0, 3, 1), (4, 4, 2), (5, 5, 4), (6, 6, 8)]


def bits(bus, low, high):
    return f"{bus}[{high}:{low}]" if high > low else f"{bus}[{low}]"


def inverter(sheet, tag, x, y, a, z, high, low, pfin, nfin, array=""):
    sheet.mos(f"M{tag}p{array}", "pmos_lvt", pfin, x, y, z, a, high, high)
    sheet.mos(f"M{tag}n{array}", "nmos_lvt", nfin, x, y + 120, z, a, low, low)


def nand(sheet, tag, x, y, inputs, z, pfin, nfin):
    stack = z
    for k, a in enumerate(inputs):
        below = "vss" if k == len(inputs) - 1 else f"{tag}_s{k}"
        sheet.mos(f"M{tag}p{k}", "pmos_lvt", pfin, x + 80 * k, y, z, a, "vdd", "vdd")
        sheet.mos(f"M{tag}n{k}", "nmos_lvt", nfin, x, y + 120 * (k + 1), stack, a, below, "vss")
        stack = below


def nor(sheet, tag, x, y, inputs, z, pfin, nfin):
    stack = "vdd"
    for k, a in enumerate(inputs):
        below = z if k == len(inputs) - 1 else f"{tag}_s{k}"
        sheet.mos(f"M{tag}p{k}", "pmos_lvt", pfin, x, y + 120 * k, below, a, stack, "vdd")
        sheet.mos(f"M{tag}n{k}", "nmos_lvt", nfin, x + 80 * k, y + 120 * len(inputs), z, a, "vss", "vss")
        stack = below


def leg(kind):
    pull_up = kind == "pu"
    sizes = PULL_UP if pull_up else PULL_DOWN
    sheet = Sheet(__file__)

    # Load the code bus from bit 0 up
    sheet.net("on", *[f"code[{bit}]" for bit in range(7)])
    sheet.ports([("ipin", "on"), ("ipin", "code[6:0]"), ("iopin", "pad"), ("iopin", "vddq"), ("iopin", "vss")],
                -400, -600, 80)

    # input buffer
    stages = sizes["buffer"]
    chain = ["on"] + [f"on_{k}" for k in range(1, len(stages))] + ["on_p" if pull_up else "on_n"]
    for k, (pfin, nfin) in enumerate(stages):
        inverter(sheet, f"{k + 1}", 160 * k, -400, chain[k], chain[k + 1], "vddq", "vss", pfin, nfin)
    sheet.text("Input buffer", 0, -500)
    sheet.text(sizes["buffer_reason"], 0, -460)

    # code inverters
    if not pull_up:
        inverter(sheet, "C", 700, -400, "code[6:0]", "code_n[6:0]", "vddq", "vss", 1, 1, array="[6:0]")
        sheet.text("Code inverters", 700, -500)
        sheet.text("static, minimum size", 700, -460)

    # gate drivers
    pfin, nfin = sizes["driver_fins"]
    x = 0
    for low, high, units in GROUPS:
        suffix = f"[{high}:{low}]" if high > low else f"{low}"
        gate = bits("gn" if pull_up else "g", low, high)
        code = bits("code", low, high)
        code_n = bits("code_n", low, high)
        middle = bits("x", low, high)
        sheet.net(gate, middle)
        if pull_up:
            sheet.mos(f"MDa{suffix}", "pmos_lvt", pfin, x, 0, gate, "on_p", "vddq", "vddq", m=units)
            sheet.mos(f"MDb{suffix}", "pmos_lvt", pfin, x + 80, 0, gate, code, "vddq", "vddq", m=units)
            sheet.mos(f"MDc{suffix}", "nmos_lvt", nfin, x, 120, gate, "on_p", middle, "vss", m=units)
            sheet.mos(f"MDd{suffix}", "nmos_lvt", nfin, x, 240, middle, code, "vss", "vss", m=units)
        else:
            sheet.mos(f"MDa{suffix}", "pmos_lvt", pfin, x, 0, middle, code_n, "vddq", "vddq", m=units)
            sheet.mos(f"MDb{suffix}", "pmos_lvt", pfin, x, 120, gate, "on_n", middle, "vddq", m=units)
            sheet.mos(f"MDc{suffix}", "nmos_lvt", nfin, x, 240, gate, "on_n", "vss", "vss", m=units)
            sheet.mos(f"MDd{suffix}", "nmos_lvt", nfin, x + 80, 240, gate, code_n, "vss", "vss", m=units)
        x += 240
    sheet.text(sizes["driver_title"], 0, -100)
    sheet.text(sizes["driver_reason"], 0, -60)

    # binary fingers
    ohm = sizes["finger_ohm"]
    for i in range(7):
        gate = f"gn[{i}]" if pull_up else f"g[{i}]"
        rail = "vddq" if pull_up else "vss"
        model = "pmos_lvt" if pull_up else "nmos_lvt"
        sheet.mos(f"MF{i}", model, sizes["finger_fins"], 160 * i, 500, f"d[{i}]", gate, rail, rail, m=2 ** i)
        value = f"{{{ohm}/{2 ** i}*rscale}}" if i else f"{{{ohm}*rscale}}"
        sheet.res(f"R{i}", value, 160 * i + 60, 700, "pad", f"d[{i}]")
    sheet.text("Binary fingers, code[0] is the half step", 0, 400)
    sheet.text(sizes["finger_reason"], 0, 440)
    sheet.text(sizes["resistor_reason"], 0, 780)

    sheet.write(f"{kind}_leg")


def predriver():
    sizes = PREDRIVER
    sheet = Sheet(__file__)
    sheet.ports([("ipin", "dout"), ("ipin", "drv_en"), ("ipin", "odt_en"), ("opin", "pu_on_a"), ("opin", "pu_on_b"),
                 ("opin", "pd_on"), ("iopin", "vdd"), ("iopin", "vss")], -400, -600, 80)

    # Declare the internal wire loads in the order the bench figures were taken with
    stages = sizes["delay_stages"]
    chain = ["dout"] + [f"dout_{k}" for k in range(1, stages)] + ["dout_n"]
    sheet.net(*chain[1:-1], "G1_s0", "dout_n", "en_n", "odt_n", "G2_s0", "pd_off", "pu_off",
              "G3_s0", "G3_s1", "G4_s0", "G4_s1", "up_n", "dn_n")

    # data delay
    for k in range(stages):
        inverter(sheet, f"D{k + 1}", -200, 200 * k, chain[k], chain[k + 1], "vdd", "vss", *sizes["delay_fins"])
    sheet.text("Data delay", -200, -100)
    sheet.text(sizes["delay_reason"], -200, -60)

    # mode decode
    inverter(sheet, "I2", 160, 0, "drv_en", "en_n", "vdd", "vss", 1, 1)
    nand(sheet, "G1", 320, 0, ["odt_en", "en_n"], "odt_n", 1, 2)
    sheet.text("Mode decode", 0, -60)

    # break-before-make interlock
    inverter(sheet, "I3", 0, 600, "pd_on", "pd_off", "vdd", "vss", *sizes["feedback_fins"])
    nor(sheet, "G2", 160, 600, ["pu_on_a", "pu_on_b"], "pu_off", *sizes["feedback_nor_fins"])
    sheet.text("Interlock", 0, 500)
    sheet.text(sizes["interlock_reason"], 0, 540)

    # data gates
    nand(sheet, "G3", 0, 1100, ["pd_off", "drv_en", "dout"], "up_n", *sizes["gate_fins"])
    nand(sheet, "G4", 400, 1100, ["pu_off", "drv_en", "dout_n"], "dn_n", *sizes["gate_fins"])
    sheet.text("Data gates", 0, 1040)

    # output stages
    nand(sheet, "G5", 800, 0, ["up_n", "odt_n"], "pu_on_a", *sizes["out_a_fins"])
    nand(sheet, "G6", 800, 400, ["up_n", "vdd"], "pu_on_b", *sizes["out_b_fins"])
    nand(sheet, "G7", 800, 800, ["dn_n", "vdd"], "pd_on", *sizes["out_d_fins"])
    sheet.text("Output stages", 800, -100)
    sheet.text(sizes["out_reason"], 800, -60)

    sheet.write("tx_predrv")


if __name__ == "__main__":
    leg("pu")
    leg("pd")
    predriver()
