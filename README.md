# bocca-dq

bocca-dq is the DQ slice of a memory-controller PHY for an accelerator SoC. It receives and transmits
one single-ended pseudo-open-drain (POD) bit at 8 Gb/s, with a forwarded differential DQS at 4 GHz that
two half-rate slicers sample on both edges. Each slicer's threshold is one global VrefDQ code per byte
plus a signed offset code of its own, so that read training can place every bit where its top and
bottom margins are equal. The design is pre-layout, on the ASAP7 predictive FinFET kit at 0.7 V.

```
 DRAM bench                channel (bench)                       bocca-dq slice
 34 ohm, 0..VDDQ  -->  coupled RLGC, 5 dB @ 4 GHz  -->  pad (200 fF) -+- pu_leg x6 (ODT 40 ohm to VDDQ)
 150 fF pad            + 2 aggressor DQs                              +- pu_leg x7 / pd_leg x7 <- tx_predrv <- ser_8to1 <- words
                                                                      +- rx_preamp (vs vref_buf <- vref_dac)
                                                                            +- sa_slicer even --+
                                                                            +- sa_slicer odd  --+-> deser_1to8 -> words, on rclk
 DQS bench (diff) --> DQS channel --> DQS pads + ODT -> dqs_rx -> dqs_delay (t) -> clk_even --+ (8 DQs)
                                                             -> dqs_delay (c) -> clk_odd   |
                                              fine code -> dqs_decode (shared by both lines)  |
                                                                  rx_clkdiv (per byte) <---+-> rclk (1 GHz)
 4 GHz clock (bench) --> tx_clkgen (one per PHY) --> ck4, ck2, ck1 to the serialisers
```

## Results

The slice is pre-layout. Block and lane figures come from ngspice on the transistor schematics of the
leaves (*schematic*); the channel is the project's own bench model (*bench*). No figure comes from a
model of the slice, because the real-number model is not built, and no error rate is claimed: the
lane gives counts of bits simulated. Every figure below is from `.ci/run` on a clean clone of commit
1e2ade7 (2026-12-20, `signoff run signoff/bocca_dq.toml`, verdict SIGNOFF OPEN), by the bench named
in the last column.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 read, errors in bits compared | 0 errors | 0 in 264 | 0 in 264 | 0 in 264 | schematic | lane |
| PRBS7 write, errors in bits compared | 0 errors | 0 in 256 | 0 in 256 | 0 in 256 | schematic | lane |
| Read eye height at the pad, around the threshold | at least 100 mV at ss | 224 mV | 210 mV | 230 mV | schematic | lane |
| Read eye width at the pad, at the threshold | at least 0.55 UI at ss | 0.89 UI | 0.88 UI | 0.88 UI | schematic | lane |
| Read energy, DQS shared by 8 DQs | at most 1.5 pJ/bit at tt | 0.544 pJ/bit | 0.493 | 0.604 | schematic | lane |
| Write energy | at most 1.3 pJ/bit at tt | 0.417 pJ/bit | 0.379 | 0.470 | schematic | lane |
| Read direction, CPU s per bit sent (296 bits, searches included) | none (aim 2) | 3.84 | 3.34 | 4.29 | | lane |
| Write direction, CPU s per bit sent (312 bits) | none (aim 2) | 1.87 | 1.80 | 1.92 | | lane |
| Offset before trim, worst of 20 seeds | none | 19.9 mV | 19.1 mV | 19.1 mV | schematic | offset |
| Offset after trim, worst of 20 seeds | at most 10 mV | 5.6 mV | 6.4 mV | 5.6 mV | schematic | offset |
| Trim reach up, worst of 20 seeds | at least 40 mV | 68.0 mV | 71.1 mV | 66.4 mV | schematic | offset |
| Trim reach down, worst of 20 seeds | at least 40 mV | 60.2 mV | 63.3 mV | 60.2 mV | schematic | offset |
| DQS delay largest step | at most 5 ps | 2.48 ps | 3.55 ps | 1.84 ps | schematic | dqs_delay |
| DQS delay range | at least 150 ps | 624 ps | 919 ps | 448 ps | schematic | dqs_delay |
| Byte clock 20-80 % edge into eight real DQs | at most 30 ps (project) | 15.0 ps | 22.8 ps | 11.1 ps | schematic | clock_load |
| Clock stand-ins against real DQs, delay | at most 1 ps (project) | 0.23 ps | 0.32 ps | 0.20 ps | schematic | clock_load |
| Vref DAC lowest output | at most 0.55 VDDQ | 0.530 | 0.531 | 0.530 | schematic | vref_dac |
| Vref DAC highest output | at least 0.80 VDDQ | 0.899 | 0.898 | 0.899 | schematic | vref_dac |
| Vref DAC largest step | at most 5 mV | 4.11 mV | 3.91 mV | 4.31 mV | schematic | vref_dac |
| Vref DAC smallest step (monotonic) | at least 0.5 mV | 3.95 mV | 3.65 mV | 4.17 mV | schematic | vref_dac |
| Channel loss at 4 GHz | 4.75 to 5.25 dB | 5.00 dB | | | bench | channel |
| Driver and ODT impedance after ZQ | within 10 % | not built | | | | |
| Model rows, logic, flow | | not built | | | | |

The read eye at tt is plotted in `doc/img/read_eye_tt.png`, drawn by `benches/lane/plot_eye.py`
from the pad waveform of that CI run. The
lane's codes (Vref, trim, DQS delay and leg codes) come from a short search in its own bench script,
because the logic that trains them is not built, and the lane draws one mismatch seed (1) on its
preamp and slicers. Every open row and part is listed, with its reason, in `signoff/pending`.

The read direction misses the plan's aim of 2 CPU s per bit. Its CPU time also depends on what else
the machine runs: the same read direction took 12.0 CPU minutes at tt (2.43 s per bit) in a
`signoff run` in which its own write direction and fewer other benches ran beside it, and 18.9
minutes in CI, where eight runs shared the eight cores.

### CPU budget

Wall time of each bench run in the CI run above (one ngspice thread each, the lane two, with
`signoff run -j 5` on eight cores), in minutes. The whole `.ci/run` took 29 minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane (read and write side by side) | 19.4 | 16.8 | 21.6 |
| dqs_delay | 9.8 | 12.3 | 11.1 |
| offset (20 seeds) | 8.8 | 9.0 | 7.9 |
| clock_load | 4.1 | 4.2 | 5.0 |
| vref_dac | 1.1 | 1.0 | 1.2 |
| channel | 0.0 | | |

## Running it

You need a machine with `signoff`, ngspice, xschem and the ASAP7 kit under `$PDK_ROOT` (the `chip`
machine image has them). `signoff` is the project's sign-off tool: its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`), which CI prints.

Run the transistor lane at the typical corner and print its results. This installs the Python
packages, builds the netlists and runs both directions side by side, about 14 minutes on two cores:

    make lane

Run the tests (the command that CI runs):

    make test

`.ci/run` installs what it uses, builds every netlist, runs the tests, runs
`signoff run signoff/bocca_dq.toml` on the whole configuration and prints the pending list.
`make eye` draws the read eye of the last `make lane` run into `doc/img/read_eye_tt.png`.

## How the leaves are simulated

Each leaf is an xschem schematic (`cells/*.sch`), edited in xschem or as text and netlisted by
`make netlists`. Resistors and capacitors are ideal elements scaled by the corner's `rscale` and
`cscale`, and every leaf net carries 0.15 fF of wire load (`spice/wire.spice`).

Junction capacitance must be given on the devices. The kit's BSIM-CMG cards take a source or drain
junction capacitance only from the instance's junction areas and perimeters (ASEJ, ADEJ, PSEJ,
PDEJ), which default to zero, and the leaves give only `l` and `nfin`. The build therefore adds them
to every device from its fin count (`spice/junctions.py`): one diffusion of nfin fin pitches
(27 nm) by 27 nm, with its whole perimeter. This was checked on one nmos_lvt at tt with its gate
on (0.7 V) and its drain at 0.35 V, printing the operating-point capacitances with ngspice's `show` (a
scratch deck of two devices, not a bench of the project):

| Device | cdd (fF) | css (fF) | cjdt / cjst (fF) |
|---|---|---|---|
| nmos_lvt, nfin=4, no geometry | 0.055 | 0.131 | 0 / 0 |
| nmos_lvt, nfin=4, geometry of `spice/junctions.py` | 0.179 | 0.268 | 0.124 / 0.136 |

ASAP7 ships no mismatch models, so the offset bench and the lane draw a threshold shift for each
device from fixed seeds, with a sigma of 20 mV over the square root of its fins
(`measure/mismatch.py`). The lane's seed is 1, and `LANE_SEED` runs another by hand. The kit's
standard cells that some leaves use (flip-flops and gates in the clock, deserialiser and delay-line
leaves) are simulated from the kit's schematic netlists with the same wire load on each inner net,
because their extracted netlists cost about twenty times the CPU time. `spice/kit_schematics.py`
appends them to each leaf's netlist.

Parallel driver legs are one leaf instance with `legs=N`, which multiplies every device line and
divides every resistor inside the leaf. An `m` on the instance line would not do it, because ngspice
does not multiply the devices of an OSDI model through a subcircuit's `m`. The lane's DQS path carries
one real DQ and seven `dq_clock_load` stand-ins for the other DQs' clock pins, and the `clock_load`
bench holds the stand-ins to seven real DQs within 1 ps of delay and edge at every corner.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaves, one block a file |
| netlist/ | hand-written SPICE levels above the leaves: dq_rx, dq_driver, dq_tx, dq_lane, dqs_path, vref, and the dq_clock_load stand-in |
| benches/ | the signoff benches (command scripts and decks) and the bench models of the DRAM and channel |
| measure/ | measurement code used by the benches: bit compare, eye, energy, steps, delay, offset, impedance |
| tests/ | pytest tests of the measurement code; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, plots |
