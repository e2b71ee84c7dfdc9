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

RESULTS_TABLE

## Running it

You need a machine with `signoff`, ngspice, xschem and the ASAP7 kit under `$PDK_ROOT` (the `chip`
machine image has them). `signoff` is the project's sign-off tool: its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`), which is printed by CI.

Run the transistor lane at the typical corner and print its results (this builds the netlists and
installs the Python packages first):

    make lane

Run the tests (the command that CI runs):

    make test

`.ci/run` installs what it uses, builds every netlist, runs the tests, runs
`signoff run signoff/bocca_dq.toml` on the whole configuration and prints the pending list.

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
