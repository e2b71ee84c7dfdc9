#!/usr/bin/env python3
"""Statistical read budget of DQ0"""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import prbs
from measure import tables as table_file

TARGET_BER = 1e-12

# Table keys that the budget reads
KEYS = ("vdd", "ui", "pad_low", "pad_high", "pulse_step", "response_ui", "pulse_victim", "pulse_aggressor1",
        "pulse_aggressor2", "vref", "trim_even", "trim_odd", "offset_even", "offset_odd", "sample_even", "sample_odd", "leg_pu", "noise",
        "jitter")
SLICERS = ("even", "odd")

# Grids
PHASE_STEP = 0.25e-12
VOLTAGE_STEP = 20e-6
JITTER_SPAN = 8.0
VOLTAGE_TOLERANCE = 1e-9

# Planned read energy per bit at tt in pJ (bocca-dq architecture, Budgets)
PLANNED_READ_PJ = {"term": 0.40, "dqs": 0.13, "rx": 0.08}
READ_LIMIT_PJ = 1.5
ODT_LEGS = 6
PIECES = (("term", "termination of the DQ", "read_energy_term_pj"),
          ("dqs", "DQS path over 8 DQs", "read_energy_dqs_pj"),
          ("rx", "receiver and Vref", "read_energy_rx_pj"))


class BudgetError(ValueError):
    pass


@dataclass
class Slicer:
    name: str
    threshold: float
    instant: float = float("nan")
    ber: float = float("nan")
    early: float = float("nan")
    late: float = float("nan")
    width: float = float("nan")
    top: float = float("nan")
    bottom: float = float("nan")
    height: float = float("nan")


@dataclass
class Budget:
    delay: float
    noise: float
    jitter: float
    phases: int
    slicers: list = field(default_factory=list)

    @property
    def timing_margin(self):
        return min(slicer.width for slicer in self.slicers)

    @property
    def height(self):
        return min(slicer.height for slicer in self.slicers)

    @property
    def worst(self):
        return min(self.slicers, key=lambda slicer: (slicer.width, slicer.height))


# Tables

def load(source):
    """Table entries from a file or a dict, with every key the budget needs present and finite."""
    if isinstance(source, dict):
        entries = source
    else:
        try:
            entries = table_file.read_table(source)
        except (table_file.TableError, OSError) as error:
            raise BudgetError(f"cannot read the tables {source}: {error}") from None
    missing = [key for key in KEYS if key not in entries]
    if missing:
        raise BudgetError(f"the tables have no {', '.join(missing)}")
    for key in KEYS:
        values = np.asarray(entries[key], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise BudgetError(f"table entry {key} holds a value that is not a number")
    if not entries["pad_high"] > entries["pad_low"]:
        raise BudgetError(f"pad levels {entries['pad_low']} and {entries['pad_high']} V are not in order")
    if not 0 < entries["pulse_step"] <= entries["ui"] / 8:
        raise BudgetError(f"pulse step {entries['pulse_step']} s against a UI of {entries['ui']} s")
    try:
        table_file.response_points(entries)
    except table_file.TableError as error:
        raise BudgetError(f"the pulse responses do not match their length: {error}") from None
    if entries["noise"] < 0 or entries["jitter"] < 0:
        raise BudgetError(f"noise {entries['noise']} V and jitter {entries['jitter']} s must not be negative")
    for key in table_file.SAMPLED:
        if np.shape(entries[key]) != (table_file.SAMPLE_TAPS, table_file.SAMPLE_CODES):
            raise BudgetError(f"the {key} table has shape {np.shape(entries[key])}")
    return entries


def response_at(response, step, tau):
    """The model's linear interpolation of a response at source times TAU, zero outside the record."""
    response = np.asarray(response, dtype=float)
    position = np.asarray(tau, dtype=float) / step
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < len(response) - 1)
    safe = np.where(inside, index, 0)
    value = response[safe] + (position - safe) * (response[safe + 1] - response[safe])
    return np.where(inside, value, 0.0)


def bit_start(victim, step, ui, swing):
    """Source time at which the victim's step response first crosses half the swing, as the model finds it."""
    times = np.arange(len(victim)) * step
    level = np.zeros(len(victim))
    for m in range(int(math.ceil(len(victim) * step / ui)) + 1):
        level += np.where(times >= m * ui, response_at(victim, step, times - m * ui), 0.0)
    above = np.flatnonzero(level >= 0.5 * swing)
    if not len(above):
        raise BudgetError("the victim's step response never reaches half the swing")
    i = above[0]
    if i == 0:
        return 0.0
    return float((i - 1 + (0.5 * swing - level[i - 1]) / (level[i] - level[i - 1])) * step)


def thresholds(entries, level, trim_even=0, trim_odd=0):
    """Pad thresholds of DQ0's even and odd slicers: the Vref level, the slicer's offset and its trim shift."""
    found = []
    for name, trim in (("even", trim_even), ("odd", trim_odd)):
        if int(trim) != trim or not -15 <= trim <= 15:
            raise BudgetError(f"{name} trim {trim} is outside -15 to 15")
        found.append(Slicer(name, float(level) + entries[f"offset_{name}"] + entries[f"trim_{name}"][int(trim) + 15]))
    return found


def sample_instants(entries, coarse, fine):
    """Sampling instants of the even and odd slicers after the bit's start at the pad at a DQS code, each from
    its own sample table (s)."""
    if coarse not in range(table_file.SAMPLE_TAPS) or fine not in range(table_file.SAMPLE_CODES):
        raise BudgetError(f"DQS code {coarse}/{fine} is outside the sample tables")
    return tuple(float(entries[f"sample_{name}"][coarse][fine]) for name in SLICERS)


# Probabilities

def erfc(x):
    """Complementary error function.

    numpy has none, so the Chebyshev fit of Numerical Recipes (section 6.2, erfcc) is used. Its fractional
    error stays below 1.2e-7 far into the tails, which keeps the 1e-12 points accurate.
    """
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * z)
    series = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (
        0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    value = t * np.exp(-z * z + series)
    return np.where(x >= 0, value, 2.0 - value)


def below(volts, sigma):
    """Probability that Gaussian noise of SIGMA stays below VOLTS; a step at 0 when SIGMA is 0."""
    volts = np.asarray(volts, dtype=float)
    if sigma == 0:
        return (volts >= 0).astype(float)
    return 0.5 * erfc(-volts / (sigma * math.sqrt(2.0)))


def isi_distribution(cursors, resolution):
    """Levels and probabilities of a sum of independent, equiprobable 0-or-cursor terms.

    Each cursor is rounded to the voltage grid and the mean of the rounding errors is added back, so that
    no pattern moves by more than a quarter grid step a cursor.
    """
    cursors = np.asarray(cursors, dtype=float)
    shifts = np.rint(cursors / resolution).astype(np.int64)
    offset = 0.5 * float(np.sum(cursors - shifts * resolution))

    # Convolve the two-point terms, each negative one taken as its cursor plus an inverted positive term
    base = int(shifts[shifts < 0].sum())
    sizes = np.sort(np.abs(shifts[shifts != 0]))
    pmf = np.zeros(int(sizes.sum()) + 1)
    pmf[0] = 1.0
    used = 1
    for size in sizes:
        half = 0.5 * pmf[:used]
        pmf[:used] = half
        pmf[size:size + used] += half
        used += size

    kept = np.flatnonzero(pmf > 0)
    return offset + (base + kept) * resolution, pmf[kept]


def jitter_weights(sigma, step):
    """Gaussian weights of the sampling instant's offsets k STEP out to JITTER_SPAN sigma."""
    count = int(math.ceil(JITTER_SPAN * sigma / step)) if sigma > 0 else 0
    offsets = np.arange(-count, count + 1) * step
    weights = np.exp(-0.5 * (offsets / sigma) ** 2) if sigma > 0 else np.ones(1)
    return weights / weights.sum()


# Statistical eye

def cursors(entries, delay, phases):
    """Victim main cursor and the crosstalk and ISI cursors at each phase after the bit's start at the pad."""
    ui, step = entries["ui"], entries["pulse_step"]
    victim = np.asarray(entries["pulse_victim"], dtype=float)
    aggressors = [np.asarray(entries[key], dtype=float) for key in ("pulse_aggressor1", "pulse_aggressor2")]
    longest = entries["response_ui"] * ui
    first = int(math.floor((-delay - phases.max()) / ui)) - 1
    last = int(math.ceil((longest - delay - phases.min()) / ui)) + 1
    bits = np.arange(first, last + 1)
    tau = delay + phases[:, None] + bits[None, :] * ui

    # Place earlier bits at positive offsets and the main cursor at 0
    main = response_at(victim, step, delay + phases)
    others = [response_at(victim, step, tau[:, bits != 0])]
    others += [response_at(response, step, tau) for response in aggressors]
    return main, np.concatenate(others, axis=1)


def error_rates(ones, zeros, pmf, levels, sigma):
    """Probability that a 1 falls to or below each level, and that a 0 rises above it."""
    levels = np.asarray(levels, dtype=float).reshape(-1)
    low = np.array([np.sum(pmf * below(level - ones, sigma)) for level in levels])
    if sigma == 0:
        high = np.array([np.sum(pmf[zeros > level]) for level in levels])
    else:
        high = np.array([np.sum(pmf * below(zeros - level, sigma)) for level in levels])
    return low, high


def edge(positions, rates, inside, outside):
    """Phase between two grid points at which the error rate reaches the target, on a log scale."""
    if rates[inside] <= 0:
        return 0.5 * (positions[inside] + positions[outside])
    share = (math.log(TARGET_BER) - math.log(rates[inside])) / (math.log(rates[outside]) - math.log(rates[inside]))
    return positions[inside] + share * (positions[outside] - positions[inside])


def voltage_point(mixture, sigma, ones, span):
    """The 1e-12 point of the ones (highest level at which they err no more) or of the zeros (lowest level)."""
    low, high = span
    for _ in range(64):
        middle = 0.5 * (low + high)
        rate = 0.0
        for weight, levels, pmf in mixture:
            if ones:
                rate += weight * 0.5 * np.sum(pmf * below(middle - levels, sigma))
            else:
                rate += weight * 0.5 * (np.sum(pmf[levels > middle]) if sigma == 0 else
                                        np.sum(pmf * below(levels - middle, sigma)))
        if (rate <= TARGET_BER) == ones:
            low = middle
        else:
            high = middle
        if high - low < VOLTAGE_TOLERANCE:
            break
    return low if ones else high


def statistical_eye(entries, slicers, instants, phase_step=PHASE_STEP, voltage_step=VOLTAGE_STEP, log=None):
    """Timing and voltage margins of DQ0's slicers at 1e-12, each around its own sampling instant (s after the
    bit's start), INSTANTS holding one instant per slicer.

    Every cursor of the victim other than the main one, and every cursor of both aggressors, is an
    independent, equiprobable 0 or 1 on the table's pulse responses, as the model sums them. The table's
    receiver noise is added in voltage and its sampling jitter in time. Both are assumed limits rather than
    measurements, so every rate here is an estimate. The error rate counts ones and zeros with equal weight.
    """
    entries = load(entries)
    ui, step = entries["ui"], entries["pulse_step"]
    swing = entries["pad_high"] - entries["pad_low"]
    instants = [float(instant) for instant in np.asarray(instants, dtype=float).reshape(-1)]
    if len(instants) != len(slicers):
        raise BudgetError(f"{len(instants)} sampling instants for {len(slicers)} slicers")
    if not (phase_step > 0 and voltage_step > 0 and all(math.isfinite(instant) for instant in instants)):
        raise BudgetError(f"bad grid or instant: phase step {phase_step}, voltage step {voltage_step}, "
                          f"instants {instants}")
    if entries["jitter"] > 0:
        phase_step = min(phase_step, entries["jitter"] / 4)
    delay = bit_start(entries["pulse_victim"], step, ui, swing)

    # Rate the slicers that share an instant together
    count = 0
    for instant in sorted(set(instants)):
        sharing = [slicer for slicer, own in zip(slicers, instants) if own == instant]
        count = slicer_margins(entries, sharing, instant, delay, phase_step, voltage_step)

    result = Budget(delay=delay, noise=entries["noise"], jitter=entries["jitter"], phases=count, slicers=slicers)
    figures = [result.timing_margin, result.height] + [value for slicer in slicers for value in
                                                       (slicer.width, slicer.height, slicer.ber)]
    if not all(math.isfinite(value) for value in figures):
        raise BudgetError("a budget figure is not a number")
    if log:
        instants_text = ", ".join(f"{slicer.name} {slicer.instant * 1e12:.1f} ps "
                                  f"({(slicer.instant % ui) / ui:.3f} UI into the bit)" for slicer in slicers)
        log(f"budget: bit start at the pad {delay * 1e12:.1f} ps after the source, sampling instants "
            f"{instants_text}, {count} phases at {phase_step * 1e12:.3g} ps")
    return result


def slicer_margins(entries, slicers, instant, delay, phase_step, voltage_step):
    """Fill in the margins of SLICERS sampled at INSTANT. Returns the number of phases rated."""
    ui = entries["ui"]
    pad_low = entries["pad_low"]
    swing = entries["pad_high"] - pad_low
    sigma = entries["noise"]

    # Sweep a UI either side of the instant, widened for the jitter
    phase = instant - math.floor(instant / ui) * ui
    weights = jitter_weights(entries["jitter"], phase_step)
    reach = len(weights) // 2
    count = int(math.ceil(ui / phase_step))
    offsets = np.arange(-count - reach, count + reach + 1)
    phases = phase + offsets * phase_step
    main, others = cursors(entries, delay, phases)

    # Rate the slicers at each phase, keeping the distributions that the jitter mixes at the instant
    levels = np.array([slicer.threshold for slicer in slicers])
    rates = np.zeros((len(phases), len(slicers)))
    mixture = []
    for index in range(len(phases)):
        spread, pmf = isi_distribution(others[index], voltage_step)
        zeros = pad_low + spread
        ones = zeros + main[index]
        low, high = error_rates(ones, zeros, pmf, levels, sigma)
        rates[index] = 0.5 * (low + high)
        if abs(offsets[index]) <= reach:
            weight = weights[offsets[index] + reach]
            mixture.append((weight, ones, zeros, pmf))

    # Find the run of phases around the instant where the jittered rate stays within the target
    centre = count
    positions = phases[reach:len(phases) - reach] - phase
    for column, slicer in enumerate(slicers):
        slicer.instant = instant
        jittered = np.convolve(rates[:, column], weights, mode="valid")
        slicer.ber = float(jittered[centre])
        if not np.all(np.isfinite(jittered)):
            raise BudgetError(f"the {slicer.name} slicer's error rate is not a number")
        if jittered[centre] > TARGET_BER:
            slicer.early = slicer.late = slicer.width = 0.0
        else:
            failing = np.flatnonzero(jittered > TARGET_BER)
            before, after = failing[failing < centre], failing[failing > centre]
            if not len(before) or not len(after):
                raise BudgetError(f"the {slicer.name} slicer's eye stays open a whole UI either side of the instant")
            start = edge(positions, jittered, before[-1] + 1, before[-1])
            stop = edge(positions, jittered, after[0] - 1, after[0])
            slicer.early, slicer.late = -start, stop
            slicer.width = (stop - start) / ui

    # Find the voltage margins at the instant from the jitter's mixture of distributions
    lowest = min(float(zeros.min()) for _, _, zeros, _ in mixture)
    highest = max(float(ones.max()) for _, ones, _, _ in mixture)
    span = (lowest - 12 * sigma - swing, highest + 12 * sigma + swing)
    top = voltage_point([(weight, ones, pmf) for weight, ones, _, pmf in mixture], sigma, True, span)
    bottom = voltage_point([(weight, zeros, pmf) for weight, _, zeros, pmf in mixture], sigma, False, span)
    for slicer in slicers:
        slicer.top = top - slicer.threshold
        slicer.bottom = slicer.threshold - bottom
        slicer.height = 2 * min(slicer.top, slicer.bottom)
    return len(phases)


def read_budget(entries, level, instants, trim_even=0, trim_odd=0, log=None, **grids):
    """Statistical eye of DQ0's two slicers at the Vref LEVEL and trims, the even slicer sampled at INSTANTS[0]
    and the odd at INSTANTS[1]. A single instant samples both."""
    entries = load(entries)
    if np.ndim(instants) == 0:
        instants = (instants, instants)
    return statistical_eye(entries, thresholds(entries, level, trim_even, trim_odd), instants, log=log, **grids)


def print_budget(result, log=print):
    log(f"budget: error rates are estimates at {TARGET_BER:.0e}, with receiver noise {result.noise * 1e3:.2f} mV rms "
        f"and sampling jitter {result.jitter * 1e12:.2f} ps rms assumed (table values)")
    for slicer in result.slicers:
        rate = f"{slicer.ber:.2g}" if slicer.ber > 0 else "below 1e-300"
        log(f"budget: {slicer.name} slicer at {slicer.threshold:.4f} V: timing margin {slicer.width:.3f} UI "
            f"({slicer.early * 1e12:.1f} ps early, {slicer.late * 1e12:.1f} ps late), height "
            f"{slicer.height * 1e3:.1f} mV (top {slicer.top * 1e3:.1f}, bottom {slicer.bottom * 1e3:.1f} mV), "
            f"error rate at the instant {rate}")
    log(f"budget: worse slicer {result.worst.name}")


# Energy

def energy_rollup(entries, pu_code, measured=None):
    """Read energy per bit in pJ, the termination worked out from the tables and the rest planned.

    The DQ's ODT (six pull-up legs at PU_CODE) draws from VDDQ at each pad level, weighted by PRBS7's
    shares of zeros and ones. MEASURED holds the lane's read_energy figures, or is None.
    """
    entries = load(entries)
    if int(pu_code) != pu_code or pu_code not in range(len(entries["leg_pu"])):
        raise BudgetError(f"pull-up code {pu_code} is outside the leg table")
    vdd, ui = entries["vdd"], entries["ui"]
    odt = entries["leg_pu"][int(pu_code)] / ODT_LEGS
    pattern = prbs.prbs7(prbs.PERIOD)
    zeros = float(np.mean(pattern == 0))
    current = (zeros * (vdd - entries["pad_low"]) + (1 - zeros) * (vdd - entries["pad_high"])) / odt
    term = vdd * current * ui * 1e12

    rows = {}
    for key, name, figure in PIECES:
        rows[key] = {"name": name, "budget": term if key == "term" else PLANNED_READ_PJ[key],
                     "source": "tables" if key == "term" else "plan", "planned": PLANNED_READ_PJ[key],
                     "measured": None}
    rows["total"] = {"name": "read total", "budget": sum(row["budget"] for row in rows.values()),
                     "source": "", "planned": sum(PLANNED_READ_PJ.values()), "measured": None}

    # Set the lane's breakdown beside it
    if measured is not None:
        for key, _, figure in PIECES + (("total", "", "read_energy_pj"),):
            value = measured.get(figure)
            if value is None or not math.isfinite(float(value)):
                raise BudgetError(f"the lane's figures have no number for {figure}")
            rows[key]["measured"] = float(value)
    for row in rows.values():
        if not math.isfinite(row["budget"]):
            raise BudgetError(f"the {row['name']} energy is not a number")
    return {"pu_code": int(pu_code), "odt_ohms": float(odt), "zeros": zeros, "limit": READ_LIMIT_PJ, "rows": rows}


def print_energy(rollup, log=print):
    log(f"budget: read energy per bit at PRBS7 ({rollup['zeros'] * 100:.1f} % zeros), ODT {rollup['odt_ohms']:.1f} ohm "
        f"at pull-up code {rollup['pu_code']}, limit {rollup['limit']} pJ")
    log(f"budget:   {'piece':<24} {'budget pJ':>9}  {'from':<6} {'plan pJ':>7}  {'lane pJ':>7}")
    for row in rollup["rows"].values():
        lane = "" if row["measured"] is None else f"{row['measured']:.3f}"
        line = f"{row['name']:<24} {row['budget']:>9.3f}  {row['source']:<6} {row['planned']:>7.2f}  {lane:>7}"
        log(f"budget:   {line}".rstrip())


# Bench and command line

def bench_figures(entries, codes, level, log=print):
    """timing_margin_ui and budget_height_mv of DQ0 at the model bench's trained codes (byte 0)."""
    try:
        instants = sample_instants(entries, codes["coarse"][0], codes["fine"][0])
        started = time.process_time()
        result = read_budget(entries, level, instants, codes["trim_even"][0], codes["trim_odd"][0], log=log)
        print_budget(result, log)
        print_energy(energy_rollup(entries, codes["pu"]), log)
    except (KeyError, IndexError, TypeError) as error:
        raise BudgetError(f"the budget has no input for {error}") from None
    log(f"budget: {time.process_time() - started:.1f} CPU s")
    figures = {"timing_margin_ui": result.timing_margin, "budget_height_mv": result.height * 1e3}
    if not all(math.isfinite(value) for value in figures.values()):
        raise BudgetError(f"the budget gave {figures}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical read eye, timing margin at 1e-12 and read energy of DQ0")
    parser.add_argument("tables", help="model table file")
    parser.add_argument("--threshold", type=float, required=True, help="trained Vref level (V)")
    when = parser.add_mutually_exclusive_group(required=True)
    when.add_argument("--phase", type=float, help="sampling instant of both slicers after the bit's start at the "
                      "pad (s)")
    when.add_argument("--dqs", type=int, nargs=2, metavar=("COARSE", "FINE"), help="trained DQS code of byte 0")
    parser.add_argument("--trim", type=int, nargs=2, default=(0, 0), metavar=("EVEN", "ODD"), help="trim values")
    parser.add_argument("--pu", type=int, default=65, help="ODT pull-up code")
    parser.add_argument("--lane", help="JSON file of the lane's read figures, set beside the energy")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP, help="phase grid (s)")
    parser.add_argument("--voltage-step", type=float, default=VOLTAGE_STEP, help="voltage grid (V)")
    arguments = parser.parse_args(argv)

    try:
        started = time.process_time()
        entries = load(arguments.tables)
        instants = arguments.phase if arguments.dqs is None else sample_instants(entries, *arguments.dqs)
        print(f"budget: {entries.get('corner', '?')} tables from {arguments.tables}", flush=True)
        result = read_budget(entries, arguments.threshold, instants, *arguments.trim, log=print,
                             phase_step=arguments.phase_step, voltage_step=arguments.voltage_step)
        print_budget(result)
        measured = None
        if arguments.lane:
            try:
                measured = json.loads(Path(arguments.lane).read_text())
            except (OSError, ValueError) as error:
                raise BudgetError(f"cannot read the lane's figures: {error}") from None
        print_energy(energy_rollup(entries, arguments.pu, measured))
    except BudgetError as error:
        print(f"budget: failed: {error}", flush=True)
        return 1
    print(f"budget: {time.process_time() - started:.1f} CPU s")
    print(f"timing_margin_ui = {result.timing_margin:.6g}")
    print(f"budget_height_mv = {result.height * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
