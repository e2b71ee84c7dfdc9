"""DQS delay bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import delay, spice, steps

PERIOD = 250e-12
START = 1.0e-9
STEP_LIMIT = 5.0
LOAD = "142f"
CLK_C_LOAD = "0.4f"

# A fine hold skips one settling edge and then lets an edge cross the whole fine line on one code
FINE_HOLD = {"tt": 4, "ff": 4, "ss": 5}
TAP_HOLD = {"tt": 6, "ff": 6, "ss": 8}
REACHED_EDGE = 3
LOST_LIMIT = 20
LEAD_IN = 8
# Every ordered tap change once, then tap 3 again for the check at the top fine code
TAP_ORDER = [0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0, 3]
LEAD = 50e-12
SETTLE = 20e-12
# Output edges in this window come from DQS edges of the lead-in code alone, past the receiver's first edges
STEADY = (START + 3 * PERIOD, START + LEAD_IN * PERIOD - LEAD)

FINE_NETS = " ".join(f"fine{k}" for k in range(6, -1, -1))
# Decoded code: seg7 to seg1 are the thermometer of fine[6:4], therm15 to therm1 that of fine[3:0]
CODE_NETS = " ".join([f"seg{k}" for k in range(7, 0, -1)] + [f"therm{k}" for k in range(15, 0, -1)])


def fine_codes():
    codes = list(range(16))
    for m in range(1, 7):
        codes += [16 * m, 16 * m + 15]
    return codes + list(range(112, 128))


def schedule(corner):
    """Segments of (coarse, fine, hold in cycles, kind) for the fine run and the tap run, each in time order."""
    hold = FINE_HOLD[corner]
    lead_in = [(0, 0, LEAD_IN, "lead-in")]
    fine = lead_in + [(0, code, hold, "fine") for code in fine_codes()]
    taps = lead_in + [(tap, 0, TAP_HOLD[corner], "tap") for tap in TAP_ORDER]
    taps += [(3, 127, hold + 1, "corner")]
    return {"fine": fine, "taps": taps}


def code_sources(segments):
    """PWL sources for coarse[1:0] and fine[6:0], changing shortly before a DQS rising edge."""
    bits = {f"coarse{i}": (lambda code, i=i: (code[0] >> i) & 1) for i in range(2)}
    bits.update({f"fine{i}": (lambda code, i=i: (code[1] >> i) & 1) for i in range(7)})
    times, cycle = [], 0
    for segment in segments:
        times.append(START + cycle * PERIOD - LEAD)
        cycle += segment[2]
    lines = []
    for net, bit in bits.items():
        level = bit(segments[0])
        points = [f"0 {{{level}*vdd}}"]
        for when, segment in zip(times[1:], segments[1:]):
            new = bit(segment)
            if new != level:
                points.append(f"{when:.6e} {{{level}*vdd}} {when + 15e-12:.6e} {{{new}*vdd}}")
                level = new
        lines.append(f"V{net} {net} 0 pwl({' '.join(points)})")
    end = START + cycle * PERIOD + 1.5e-9
    return lines, times, end


def deck(segments, waves):
    sources, times, end = code_sources(segments)
    text = f"""* dqs_delay bench
{spice.header()}
* supplies ramp up so that the run starts without an operating point
Vdd vdd 0 pwl(0 0 200p {{vdd}})
Vddq vddq 0 pwl(0 0 200p {{vdd}})
Vss vss 0 0

* DQS pair: 34 ohm drivers, 200 fF pads, 40 ohm to VDDQ, static preamble
Vdqs_t drive_t 0 pulse(0 {{vdd}} {START - 10e-12:.6e} 20p 20p 105p 250p)
Vdqs_c drive_c 0 pulse({{vdd}} 0 {START - 10e-12:.6e} 20p 20p 105p 250p)
Rsrc_t drive_t pad_t 34
Rsrc_c drive_c pad_c 34
Rodt_t pad_t vddq 40
Rodt_c pad_c vddq 40
Cpad_t pad_t 0 200f
Cpad_c pad_c 0 200f

* receiver, the clk_c path loaded by a second delay line input
Xrx pad_t pad_c clk_t clk_c vdd vss dqs_rx
Cclk_c clk_c 0 {CLK_C_LOAD}

* fine-code decoder, which the two lines of a byte share
Xdec {FINE_NETS} {CODE_NETS} vdd vss dqs_decode

* delay line into 60 fF of wire, 16 slicer clocks and 8 deserialiser clocks
Xdl clk_t coarse1 coarse0 {CODE_NETS} clk_out vdd vss dqs_delay
Cload clk_out 0 {LOAD}

{chr(10).join(sources)}

.tran 2p {end:.6e} uic
.control
run
wrdata {waves} v(pad_t) v(pad_c) v(clk_t) v(clk_out) v(xdl.f34) v(xdl.c1_12) v(xdl.c2_12) v(xdl.c3_12) v(xdl.enb0) v(xdl.enb1) v(xdl.enb2) v(xdl.enb3) i(vdd)
.endc
.end
"""
    return text, times, end


COLUMNS = ["pad_t", "pad_c", "clk_t", "clk_out", "tap0", "tap1", "tap2", "tap3", "enb0", "enb1", "enb2", "enb3", "idd"]


class Waves:
    def __init__(self, path, vdd):
        self.time, self.v = spice.read_wrdata(path, COLUMNS)
        self.vdd = vdd
        self.pad = delay.crossings(self.time, self.v["pad_t"] - self.v["pad_c"], 0.0, True)
        if len(self.pad) < 10:
            raise delay.DelayError("the DQS pair hardly toggled")
        self.out = delay.crossings(self.time, self.v["clk_out"], vdd / 2, True)
        # Pair tap 0 with the DQS edges by count, and each later tap with the tap before it, so that a pulse
        # lost inside the coarse chain after a large fine code jump shifts no other edge.
        first = delay.crossings(self.time, self.v["tap0"], vdd / 2, True)
        self.taps = [first[first > self.pad[0]]]
        self.lost = [max(0, len(self.pad) - len(self.taps[0]))]
        for tap in range(1, 4):
            edges = delay.crossings(self.time, self.v[f"tap{tap}"], vdd / 2, True)
            paired = np.full(len(self.taps[0]), np.nan)
            for k, before in enumerate(self.taps[tap - 1]):
                found = edges[(edges > before) & (edges <= before + 0.9 * PERIOD)]
                if np.isfinite(before) and len(found):
                    paired[k] = found[0]
            self.lost.append(int(np.sum(np.isnan(paired))))
            self.taps.append(paired)

    def enabled(self, when):
        """The taps whose enable is asserted at a time (enb is active low)."""
        return [tap for tap in range(4) if np.interp(when, self.time, self.v[f"enb{tap}"]) < self.vdd / 2]

    def through(self, index, tap):
        """Delay from DQS edge index to clk_out along the given tap, with the times of its tap and output edges."""
        tap_edge = self.taps[tap][index]
        if not np.isfinite(tap_edge):
            raise delay.DelayError(f"DQS edge {index} never reached tap {tap}")
        out_edge = delay.next_edge(self.out, tap_edge, PERIOD / 2)
        return out_edge - self.pad[index], tap_edge, out_edge

    def edges_between(self, start, stop):
        return np.where((self.pad > start) & (self.pad < stop))[0]

    def passed(self, index, tap, stop):
        """Whether DQS edge index reached clk_out along the tap before stop."""
        try:
            return self.through(index, tap)[2] < stop
        except delay.DelayError:
            return False


def check_lost(runs):
    """Edges lost at each tap, added over the runs, must not exceed LOST_LIMIT.

    Each run also counts its last DQS edges, which reach the taps after its transient has ended.
    """
    for tap in range(4):
        lost = sum(waves.lost[tap] for waves in runs)
        if lost > LOST_LIMIT:
            against = "the DQS pair" if tap == 0 else f"tap {tap - 1}"
            raise delay.DelayError(f"tap {tap} lost {lost} edges against {against}")


def simulate(decks, folder):
    """Run the decks, spice.POOL at once, and raise on any failed run once all have ended."""
    def timed(name):
        began = time.monotonic()
        spice.run(decks[name], folder, f"dqs_delay_{name}")
        print(f"{name} run done in {time.monotonic() - began:.0f} s", flush=True)

    with ThreadPoolExecutor(max_workers=min(len(decks), spice.POOL)) as pool:
        jobs = [pool.submit(timed, name) for name in decks]
        for job in jobs:
            job.result()


def measure_fine(waves, segments, times):
    """Delay of each fine code on tap 0, from a DQS edge that saw only that code.

    The first edge after a change is skipped, because the plates that have just been switched in still share charge.
    """
    found = {}
    for k, (coarse, fine, _, kind) in enumerate(segments):
        if kind != "fine":
            continue
        best = None
        for index in waves.edges_between(times[k] + SETTLE, times[k + 1])[1:]:
            if waves.taps[0][index] < times[k + 1]:
                best = waves.through(index, 0)[0]
        if best is None:
            raise delay.DelayError(f"fine code {fine} has no DQS edge that crossed the fine line within its hold")
        found[fine] = best
    return found


def measure_taps(waves, segments, times):
    """Static delay of each tap, and each change's reached delay, cycles to complete and narrowest pulse."""
    static = {tap: [] for tap in range(4)}
    changes = []
    for k, (coarse, fine, hold, kind) in enumerate(segments):
        if kind != "tap":
            continue
        edges = waves.edges_between(times[k] + SETTLE, times[k + 1])
        complete = [index for index in edges if waves.passed(index, coarse, times[k + 1] - 20e-12)]
        if len(edges) < REACHED_EDGE or not complete or complete[-1] < edges[REACHED_EDGE - 1]:
            raise delay.DelayError(f"the hold on tap {coarse} is too short for its delay")
        value, _, out_edge = waves.through(complete[-1], coarse)
        if waves.enabled(out_edge) != [coarse]:
            raise delay.DelayError(f"tap {coarse} was not the only enabled tap at the end of its hold")
        static[coarse].append(value)
        previous = segments[k - 1][0]
        if previous != coarse:
            changes.append((previous, coarse, times[k], edges[REACHED_EDGE - 1], times[k + 1]))
    for tap in range(4):
        if not static[tap]:
            raise delay.DelayError(f"tap {tap} was never held")
        if np.ptp(static[tap]) > 0.5:
            raise delay.DelayError(f"tap {tap} repeats within {np.ptp(static[tap]):.2f} ps only")
    static = {tap: float(np.mean(values)) for tap, values in static.items()}

    error, cycles, narrowest = 0.0, 0.0, np.inf
    for old, new, when, index, stop in changes:
        target = waves.pad[index] + static[new] - PERIOD / 2
        reached = delay.next_edge(waves.out, target, PERIOD) - waves.pad[index]
        error = max(error, abs(reached - static[new]))
        grid = waves.time[(waves.time > when) & (waves.time < stop)]
        alone = [t for t in grid if waves.enabled(t) == [new]]
        if not alone:
            raise delay.DelayError(f"the change from tap {old} to tap {new} never completed")
        cycles = max(cycles, (alone[0] - when) / PERIOD)
        narrowest = min(narrowest, delay.narrowest_pulse(waves.time, waves.v["clk_out"], waves.vdd / 2, when, stop))
    return static, error, cycles, narrowest


def slowest_edge(time, values, vdd, start, stop):
    """The slowest 20-80 % rising or 80-20 % falling edge that begins in the window."""
    slowest = []
    for rising in (True, False):
        begun, ended = delay.transitions(time, values, 0.2 * vdd, 0.8 * vdd, rising)
        inside = (begun >= start) & (begun <= stop)
        if not np.any(inside):
            kind = "rising" if rising else "falling"
            raise delay.DelayError(f"no whole {kind} edge between {start:.4g} and {stop:.4g} s")
        slowest.append(float(np.max(ended[inside] - begun[inside])))
    return max(slowest)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in FINE_HOLD:
        raise SystemExit(f"unknown corner '{corner}'; run this bench through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.run_folder()
    segments = schedule(corner)
    decks, times = {}, {}
    for name, part in segments.items():
        decks[name], starts, end = deck(part, f"waves_{name}.txt")
        times[name] = starts + [end - 1.5e-9 - LEAD]
        print(f"dqs_delay at {corner}, {name} run: {len(part)} code segments, {end * 1e9:.1f} ns of transient", flush=True)

    # Run the fine sweep and the tap changes at once
    simulate(decks, folder)
    print("both transients done, reading the waveforms", flush=True)
    runs = {name: Waves(folder / f"waves_{name}.txt", vdd) for name in segments}
    check_lost(runs.values())
    waves, tap_waves = runs["fine"], runs["taps"]
    ps = 1e12

    # Build the fine table on tap 0
    print("fine codes on tap 0", flush=True)
    measured = {code: value * ps for code, value in measure_fine(waves, segments["fine"], times["fine"]).items()}
    fine, model_error = delay.compose_fine(measured)

    # Add the coarse taps
    print("coarse taps and tap changes", flush=True)
    static, change_error, change_cycles, narrowest = measure_taps(tap_waves, segments["taps"], times["taps"])
    offsets = [(static[tap] - static[0]) * ps for tap in range(4)]
    table = [fine + offset for offset in offsets]
    fine_end = times["fine"][-1]

    # Check tap 3 at the top fine code
    corner_index = [k for k, s in enumerate(segments["taps"]) if s[3] == "corner"][0]
    corner_start, corner_stop = times["taps"][corner_index], times["taps"][corner_index + 1]
    corner_delay = None
    for index in tap_waves.edges_between(corner_start + SETTLE, corner_stop)[1:]:
        if tap_waves.taps[0][index] < corner_stop:
            corner_delay = tap_waves.through(index, 3)[0] * ps
    if corner_delay is None:
        raise delay.DelayError("tap 3 at fine code 127 has no clean DQS edge")
    additivity = abs(corner_delay - table[3][127])
    tap0_agreement = abs(static[0] * ps - measured[0])
    if tap0_agreement > 5:
        raise delay.DelayError(f"tap 0 moved by {tap0_agreement:.1f} ps between the fine run and the tap run")

    # Walk the delays in rising order across the overlapping taps
    path = delay.continuous_path(table)
    largest, smallest = steps.worst_steps(fine)
    window = (waves.time > START + 4 * PERIOD) & (waves.time < fine_end)
    duty = delay.duty_error(waves.time, waves.v["clk_t"], vdd / 2, PERIOD, START + 4 * PERIOD, fine_end)
    current = -float(np.mean(waves.v["idd"][window]))
    # Measure the output edge
    low_mark = delay.crossings(waves.time, waves.v["clk_out"], 0.2 * vdd, True)
    high_mark = delay.crossings(waves.time, waves.v["clk_out"], 0.8 * vdd, True)
    low_mark = low_mark[(low_mark > START + 4 * PERIOD) & (low_mark < fine_end)]
    rise = [high_mark[high_mark > t][0] - t for t in low_mark if np.any(high_mark > t)]
    out_high, _ = delay.pulses(waves.time, waves.v["clk_out"], vdd / 2, START + 4 * PERIOD, fine_end)

    # Measure the output edge and swing on a steady code, because a code change can shorten one pulse
    edge = slowest_edge(waves.time, waves.v["clk_out"], vdd, *STEADY)
    shortfall = delay.plateau_shortfall(waves.time, waves.v["clk_out"], 0.0, vdd, *STEADY)

    # Write the delay table
    with open(folder / "delay_table.csv", "w") as out:
        out.write("fine," + ",".join(f"tap{tap}_ps" for tap in range(4)) + ",measured\n")
        for code in range(128):
            row = ",".join(f"{table[tap][code]:.2f}" for tap in range(4))
            out.write(f"{code},{row},{int(code in measured)}\n")
    print(f"delay table written to {folder / 'delay_table.csv'}", flush=True)

    figures = {
        "step_max_ps": delay.largest_step(path),
        "range_ps": delay.range_without_gap(path, STEP_LIMIT),
        "fine_step_ps": (fine[127] - fine[0]) / 127,
        "fine_step_max_ps": largest,
        "fine_step_min_ps": smallest,
        "fine_range_ps": fine[127] - fine[0],
        "coarse_spacing_ps": offsets[3] / 3,
        "min_pulse_ps": narrowest * ps,
        "tap_change_error_ps": change_error * ps,
        "tap_change_cycles": change_cycles,
        "duty_error_ps": duty * ps,
        "out_rise_ps": float(np.median(rise)) * ps,
        "out_high_ps": float(np.median(out_high)) * ps,
        "out_edge_ps": edge * ps,
        "out_swing_shortfall_mv": shortfall * 1e3,
        "delay_min_ps": path[0],
        "fine_codes_measured": len(measured),
        "fine_model_error_ps": model_error,
        "additivity_error_ps": additivity,
        "tap0_repeat_error_ps": tap0_agreement,
        "supply_current_ua": current * 1e6,
    }
    for tap in range(4):
        figures[f"tap{tap}_delay_ps"] = static[tap] * ps
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (delay.DelayError, spice.SimulationError, ValueError, KeyError) as error:
        print(f"dqs_delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
