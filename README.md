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
                                                                  rx_clkdiv (per byte) <---+-> rclk (1 GHz)
 4 GHz clock (bench) --> tx_clkgen (one per PHY) --> ck4, ck2, ck1 to the serialisers
```

## Results

The slice is pre-layout. Block figures come from ngspice on the transistor schematics of the leaves
(*schematic*); the channel is the project's own bench model (*bench*). No figure comes from a model of
the slice yet, and no error rate is claimed: the real-number model that would estimate one is not
built. The block figures are from `signoff run signoff/bocca_dq.toml` on a clean clone (2026-12-20,
verdict SIGNOFF OPEN), by the bench named in the last column; the lane's write figures are from
`signoff sim signoff/bocca_dq.toml lane --corner tt`, whose read direction failed.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Channel loss at 4 GHz | 4.75 to 5.25 dB | 5.00 dB | | | bench | channel |
| Vref DAC lowest output | at most 0.55 VDDQ | 0.530 | 0.531 | 0.530 | schematic | vref_dac |
| Vref DAC highest output | at least 0.80 VDDQ | 0.899 | 0.898 | 0.899 | schematic | vref_dac |
| Vref DAC largest step | at most 5 mV | 4.11 mV | 3.91 mV | 4.31 mV | schematic | vref_dac |
| Vref DAC smallest step (monotonic) | at least 0.5 mV | 3.95 mV | 3.65 mV | 4.17 mV | schematic | vref_dac |
| Offset before trim, worst of 20 seeds | none | 23.6 mV | 32.6 mV | 31.1 mV | schematic | offset |
| Offset after trim, worst of 20 seeds | at most 10 mV | 4.1 mV | 4.9 mV | 4.1 mV | schematic | offset |
| Trim reach up, worst of 20 seeds | at least 40 mV | 43.9 mV | **39.2 mV** | **27.3 mV** | schematic | offset |
| Trim reach down, worst of 20 seeds | at least 40 mV | 41.6 mV | **39.2 mV** | **29.7 mV** | schematic | offset |
| DQS delay largest step | at most 5 ps | 2.67 ps | 3.84 ps | 2.05 ps | schematic | dqs_delay |
| DQS delay range | at least 150 ps | 549 ps | 819 ps | 392 ps | schematic | dqs_delay |
| PRBS7 write, lane write direction alone | 0 errors | 0 in 256 bits | not run | not run | schematic | lane (write part) |
| Write energy, lane write direction alone | at most 1.3 pJ/bit | 0.405 pJ/bit | | | schematic | lane (write part) |
| PRBS7 read, read eye, read energy | see the specification | not met | not met | not met | schematic | lane |
| Driver and ODT impedance after ZQ | within 10 % | not built | | | | |
| Model rows, logic, flow | | not built | | | | |

Figures in bold miss their limit. The transistor lane's read direction does not yet finish within
its bench's time (about 90 CPU minutes per corner), so the lane bench fails and every lane row is on
the pending list, although its write direction passes at tt. The codes that the lane uses (Vref,
trim, DQS delay and leg codes) come from a short search in its own bench script, because the logic
that trains them is not built. Every open row and part is listed, with its reason, in
`signoff/pending`.

## Running it

You need a machine with `signoff`, ngspice, xschem and the ASAP7 kit under `$PDK_ROOT` (the `chip`
machine image has them). `signoff` is the project's sign-off tool: its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`), which is printed by CI.

Run the transistor lane at the typical corner and print its results (this builds the netlists and
installs the Python packages first). Its read direction does not finish yet within the bench's 30
minutes, so today it fails. The write figures and the code search are then in its log,
`build/signoff/bocca_dq.sim.lane/spec/lane/tt/command.log`:

    make lane

Run the tests (the command that CI runs):

    make test

`.ci/run` installs what it uses, builds every netlist, runs the tests, runs
`signoff run signoff/bocca_dq.toml` on the whole configuration and prints the pending list.

## How the leaves are simulated

Each leaf is an xschem schematic (`cells/*.sch`), edited in xschem or as text and netlisted by `make netlists`.
Resistors and capacitors are ideal elements scaled by the corner's `rscale` and `cscale`, and every
leaf net carries 0.15 fF of wire load (`spice/wire.spice`). ASAP7 ships no mismatch models, so the
offset bench and the lane draw a threshold shift for each device from fixed seeds, with a sigma of
20 mV over the square root of its fins (`measure/mismatch.py`). The kit's standard cells that some
leaves use (flip-flops and gates in the clock, deserialiser and delay-line leaves) are simulated from
the kit's schematic netlists with the same wire load on each inner net, like the project's own
leaves, because their extracted netlists cost about twenty times the CPU time.
`spice/kit_schematics.py` appends them to each leaf's netlist.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaves, one block a file |
| netlist/ | hand-written SPICE levels above the leaves: dq_rx, dq_tx, dq_lane, dqs_path, vref |
| benches/ | the signoff benches (command scripts and decks) and the bench models of the DRAM and channel |
| measure/ | measurement code used by the benches: bit compare, eye, energy, steps, delay, offset, impedance |
| tests/ | pytest tests of the measurement code; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, plots |
