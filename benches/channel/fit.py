"""Channel ladder fit"""

import argparse
import sys
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "channel.spice"

Z0 = 40.0
SECTIONS = 6
SECTION_DELAY = 10e-12
LINE_DELAY = 800e-12
TARGET_DB = 5.0
TARGET_HZ = 4e9

# Coupling between neighbours, and inductive coupling across the victim
K_INDUCTIVE = 0.10
K_CAPACITIVE = 0.04
K_INDUCTIVE_NEXT = 0.03

# Loss shape before scaling
R_DC = 4.0
R_SKIN_PER_ROOT_GHZ = 9.5
G_PER_GHZ = 3.6e-3

# Rotate the skin pole pairs over the sections, so six poles cost two nodes a section. The dielectric
# keeps one pole in every section, because rotating large shunt branches made the ladder reflect.
SKIN_POLES = ((0.15e9, 4.05e9), (0.45e9, 12.15e9), (1.35e9, 36.45e9))
DIELECTRIC_POLES = (5e9,)

LINES = ("agg1", "dq", "agg2")


def fit_shape(freq, target, poles, exponent):
    """Branch weights proportional to pole**exponent, with the one factor that fits the target best."""
    shape = np.array([(pole / 1e9) ** exponent for pole in poles])
    basis = np.array([(freq / pole) ** 2 / (1 + (freq / pole) ** 2) for pole in poles]).T @ shape
    factor = np.sum(basis * target / target**2) / np.sum(basis**2 / target**2)
    return factor * shape


def fit_losses(scale):
    """Per-section element values whose sum follows Rs sqrt(f) and G1 f, scaled by one factor."""
    freq = np.geomspace(0.3e9, 16e9, 200)

    # Fit the skin branch resistances
    poles = [pole for group in SKIN_POLES for pole in group]
    totals = fit_shape(freq, scale * R_SKIN_PER_ROOT_GHZ * np.sqrt(freq / 1e9), poles, 0.5)
    per_group = SECTIONS // len(SKIN_POLES)
    skin, index = [], 0
    for group in SKIN_POLES:
        skin.append([(totals[index + k] / per_group, pole) for k, pole in enumerate(group)])
        index += len(group)

    # Fit the dielectric branch conductances
    totals = fit_shape(freq, scale * G_PER_GHZ * freq / 1e9, DIELECTRIC_POLES, 1.0)
    per_group = SECTIONS // len(DIELECTRIC_POLES)
    dielectric = [(totals[k] / per_group, pole) for k, pole in enumerate(DIELECTRIC_POLES)]
    return skin, dielectric


def sections(scale):
    """Element values of every section, as dictionaries."""
    skin, dielectric = fit_losses(scale)
    omega = 2 * np.pi * TARGET_HZ
    rows = []
    for index in range(SECTIONS):
        branches = [(r, r / (2 * np.pi * pole)) for r, pole in skin[index % len(skin)]]
        conductance, pole = dielectric[index % len(dielectric)]
        r_diel = 1 / conductance
        rows.append({
            "r_dc": R_DC / SECTIONS,
            "skin": branches,
            "r_diel": r_diel,
            "c_diel": 1 / (2 * np.pi * pole * r_diel),
        })

    # Take the branches' mean reactance at 4 GHz out of L and C so that Z0 holds there on average.
    # A section-by-section cut would leave a negative C in the sections with the highest dielectric pole.
    l_internal = np.mean([sum(l / (1 + (omega * l / r) ** 2) for r, l in row["skin"]) for row in rows])
    c_branch = np.mean([row["c_diel"] / (1 + (omega * row["r_diel"] * row["c_diel"]) ** 2) for row in rows])
    c_mutual = K_CAPACITIVE * SECTION_DELAY / Z0
    for index, row in enumerate(rows, start=1):
        row["l"] = Z0 * SECTION_DELAY - l_internal
        row["c"] = SECTION_DELAY / Z0 - c_branch

        # Check the victim's ground capacitance too, as it gives up two mutual capacitors
        values = [row["r_dc"], row["l"], row["c"] - 2 * c_mutual, row["r_diel"], row["c_diel"],
                  *np.ravel(row["skin"])]
        if min(values) <= 0:
            raise ValueError(f"section {index} has a non-positive element: {row}")
    return rows


def end_delay():
    """Delay of the ideal line at either end of the sections, which carries the bulk of the flight time."""
    return (LINE_DELAY - SECTIONS * SECTION_DELAY) / 2


def line_matrices(rows, freq, lines):
    """Cascaded ABCD matrices of the ladder for 1 or 3 coupled lines, one per frequency."""
    n = lines
    coupling = np.zeros((n, n))
    neighbours = np.zeros(n)
    for i in range(n - 1):
        coupling[i, i + 1] = coupling[i + 1, i] = 1
        neighbours[i] += 1
        neighbours[i + 1] += 1
    theta = 2 * np.pi * np.asarray(freq) * end_delay()

    def delay(k):
        return np.block([[np.eye(n) * np.cos(theta[k]), np.eye(n) * 1j * Z0 * np.sin(theta[k])],
                         [np.eye(n) * 1j * np.sin(theta[k]) / Z0, np.eye(n) * np.cos(theta[k])]])

    out = []
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        total = delay(k)
        for row in rows:
            z_self = row["r_dc"] + sum(r * s * l / (r + s * l) for r, l in row["skin"]) + s * row["l"]
            z = np.eye(n) * z_self + coupling * s * K_INDUCTIVE * row["l"]
            if n == 3:
                z[0, 2] = z[2, 0] = s * K_INDUCTIVE_NEXT * row["l"]
            c_mutual = K_CAPACITIVE * SECTION_DELAY / Z0
            y_branch = s * row["c_diel"] / (1 + s * row["r_diel"] * row["c_diel"])
            y_ground = s * (row["c"] - neighbours * c_mutual) + y_branch
            y = np.diag(y_ground + neighbours * s * c_mutual) - coupling * s * c_mutual
            series = np.block([[np.eye(n), z], [np.zeros((n, n)), np.eye(n)]])
            shunt = np.block([[np.eye(n), np.zeros((n, n))], [y, np.eye(n)]])
            total = total @ series @ shunt
        out.append(total @ delay(k))
    return out


def far_voltages(matrix, source, lines):
    """Far- and near-end voltages with every port terminated in Z0, for the source voltages given."""
    n = lines
    a, b, c, d = matrix[:n, :n], matrix[:n, n:], matrix[n:, :n], matrix[n:, n:]
    g_load = np.eye(n) / Z0
    near_from_far = a + b @ g_load
    far = np.linalg.solve(near_from_far + Z0 * (c + d @ g_load), source)
    return far, near_from_far @ far


def victim_loss_db(scale, lines=3):
    rows = sections(scale)
    (matrix,) = line_matrices(rows, [TARGET_HZ], lines)
    source = np.zeros(lines)
    source[lines // 2] = 1
    far, _ = far_voltages(matrix, source, lines)
    return -20 * np.log10(abs(2 * far[lines // 2]))


def solve_scale(lines=3, target=TARGET_DB):
    """The loss scale that puts the middle line at TARGET dB, by bisection."""
    low, high = 0.5, 1.2
    while victim_loss_db(high, lines) < target:
        if high > 4:
            raise ValueError(f"no loss scale up to {high:g} reaches {target} dB")
        high *= 1.5
    for _ in range(60):
        middle = (low + high) / 2
        if victim_loss_db(middle, lines) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def value(x):
    """SPICE value with an engineering suffix."""
    for factor, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < factor * 1000:
            return f"{x / factor:.5g}{suffix}"
    return f"{x:.5g}"


def ladder_lines(rows, names, ends, coupled):
    """SPICE lines of the sections and the ideal lines at either end, for the named conductors."""
    text = ["* Near-end delay"]
    c_mutual = K_CAPACITIVE * SECTION_DELAY / Z0
    td = value(end_delay())
    for name in names:
        text.append(f"T_{name}_near {ends[name][0]} 0 {name}_0 0 z0={Z0:g} td={td} rel=10")

    for index, row in enumerate(rows, start=1):
        text.append(f"* Section {index}")
        for position, name in enumerate(names):
            node = f"{name}_{index}"
            neighbours = (position > 0) + (position < len(names) - 1) if coupled else 0
            text.append(f"Rdc_{node} {name}_{index - 1} {node}_dc {value(row['r_dc'])}")
            previous = f"{node}_dc"
            for k, (r, l) in enumerate(row["skin"], start=1):
                text.append(f"Rskin{k}_{node} {previous} {node}_skin{k} {value(r)}")
                text.append(f"Lskin{k}_{node} {previous} {node}_skin{k} {value(l)}")
                previous = f"{node}_skin{k}"
            text.append(f"L_{node} {previous} {node} {value(row['l'])}")
            text.append(f"C_{node} {node} 0 {value(row['c'] - neighbours * c_mutual)}")
            text.append(f"Rdiel_{node} {node} {node}_diel {value(row['r_diel'])}")
            text.append(f"Cdiel_{node} {node}_diel 0 {value(row['c_diel'])}")
        if coupled:
            for first, second in zip(names, names[1:]):
                text.append(f"K_{first}_{second}_{index} L_{first}_{index} L_{second}_{index} {K_INDUCTIVE:g}")
                text.append(f"Cm_{first}_{second}_{index} {first}_{index} {second}_{index} {value(c_mutual)}")
            first, last = names[0], names[-1]
            text.append(f"K_{first}_{last}_{index} L_{first}_{index} L_{last}_{index} {K_INDUCTIVE_NEXT:g}")

    text.append("* Far-end delay")
    for name in names:
        text.append(f"T_{name}_far {name}_{len(rows)} 0 {ends[name][1]} 0 z0={Z0:g} td={td} rel=10")
    return text


def render(target=TARGET_DB):
    scale = solve_scale(target=target)
    rows = sections(scale)
    dqs_scale = solve_scale(lines=1, target=target)
    dq_ends = {name: (f"{name}_near", f"{name}_far") for name in LINES}
    dqs_ends = {"t": ("t_near", "t_far"), "c": ("c_near", "c_far")}
    head = [
        "* Bench channel models",
        "* Written by benches/channel/fit.py" + ("" if target == TARGET_DB else f" --target-db {target:g}")
        + ", so edit the fit and run it again rather than this file.",
        f"* Insertion loss in the fit at 4 GHz, Z0 = {Z0:g} ohm: {victim_loss_db(scale):.3f} dB for the DQ victim"
        f" with its aggressors terminated, {victim_loss_db(dqs_scale, lines=1):.3f} dB for each DQS line.",
        "* The channel is not part of the IP, so it carries no rscale, cscale or cwire.",
        "",
        ".subckt chan_dq3 agg1_near dq_near agg2_near agg1_far dq_far agg2_far",
        *ladder_lines(rows, LINES, dq_ends, coupled=True),
        ".ends chan_dq3",
        "",
        "* The DQS lines are drawn uncoupled, with their own loss scale",
        ".subckt chan_dqs t_near c_near t_far c_far",
        *ladder_lines(sections(dqs_scale), ("t", "c"), dqs_ends, coupled=False),
        ".ends chan_dqs",
    ]
    return "\n".join(head) + "\n", scale, dqs_scale


def main():
    parser = argparse.ArgumentParser(description="fit the bench channel and write its SPICE library")
    parser.add_argument("--check", action="store_true", help="compare with the library instead of writing it")
    parser.add_argument("--target-db", type=float, default=TARGET_DB, help="insertion loss at 4 GHz (dB)")
    parser.add_argument("--out", type=Path, default=LIBRARY, help="library to write or check")
    args = parser.parse_args()

    print(f"fitting the ladder to {args.target_db:g} dB at 4 GHz")
    try:
        text, scale, dqs_scale = render(args.target_db)
    except ValueError as error:
        print(f"fit failed: {error}")
        return 1
    print(f"fit_loss_db = {victim_loss_db(scale):.4f}")
    print(f"fit_dqs_loss_db = {victim_loss_db(dqs_scale, lines=1):.4f}")

    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"{args.out} differs from the fit")
            return 1
        print(f"{args.out} matches the fit")
        return 0
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
