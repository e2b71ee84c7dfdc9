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
leaves (*schematic*), training figures from the real-number model whose tables those schematics give
at the same corner (*model*), and logic figures from RTL simulation (*RTL*); the channel is the
project's own bench model (*bench*). The lane gives counts of bits simulated and claims no error rate.
The model's error-rate figures are estimates from the statistical eye of `model/budget.py`, which
assumes Gaussian receiver noise of 1.5 mV rms and DQS jitter of 1 ps rms (the plan's budget limits,
not measured) and independent random bits on the victim and its two neighbours. Every figure below is
from `.ci/run` on a clean clone of commit a8bc5b0 (2026-12-22, eight cores, `signoff run -j 8
signoff/bocca_dq.toml`), which ended with the verdict SIGNOFF OPEN and exit code 0 after 51.6 minutes,
with 48 of 55 spec items met and the three planted faults caught. Since the last whole run before it
(commit 940481d, 44.2 minutes), the receiver's leaves changed (commit 4d3ac18: an lvt preamp pair with a
4x tail and 2.1 kohm loads, and an 8-fin latch pair in each slicer), with new logic cases and tables
(commits a0276a6 to b6082d9) and cheaper decks for the write direction, the `mismatch` and `clock_load`
benches and the logic bench (commits 19ce949 to 950d563). The logic's cell count is what `make logic`
printed on the same commit. The bench is named in the last column.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 read on the trained codes, errors in bits compared | 0 errors | 0 in 264 | 0 in 264 | 0 in 264 | schematic | lane |
| PRBS7 write on the calibrated codes, errors in bits compared | 0 errors | 0 in 256 | 0 in 256 | 0 in 256 | schematic | lane |
| Read eye height at the pad, at the worse slicer's trained threshold | at least 100 mV at ss | 221.5 mV | 207.3 mV | 240.0 mV | schematic | lane |
| Read eye width at the pad, at the worse slicer's trained threshold | at least 0.55 UI at ss | 0.883 UI | 0.875 UI | 0.898 UI | schematic | lane |
| Model against transistors, eye height | within 20 % | 1.29 % | 3.26 % | 0.354 % | model, schematic | lane |
| Model against transistors, eye width | within 20 % | 0.885 % | 1.79 % | 0 % | model, schematic | lane |
| Model's sampling instant against the lane's, even / odd slicer (project) | at most 2 fine steps | 0.25 / 0.25 | 0.94 / 0.92 | 0.63 / 0.43 | model, schematic | lane |
| Read energy, DQS shared by 8 DQs | at most 1.5 pJ/bit at tt | 0.546 pJ/bit | 0.495 | 0.604 | schematic | lane |
| Write energy | at most 1.3 pJ/bit at tt | 0.465 pJ/bit | 0.425 | 0.504 | schematic | lane |
| Write eye height at the far end (project) | at least 100 mV | 237.2 mV | 217.1 mV | 245.7 mV | schematic | lane |
| Write eye width at the far end (project) | at least 0.55 UI | 0.856 UI | 0.816 UI | 0.880 UI | schematic | lane |
| Read direction, CPU s per bit sent (296 bits) | none (aim 2) | 3.46 | 2.80 | 3.81 | | lane |
| Write direction, CPU s per bit sent (312 bits) | none (aim 1.5) | 0.92 | 0.92 | 1.09 | | lane |
| Model tables, CPU s a run | none (aim 240) | 470.0 | 467.6 | 476.7 | | model, lane |
| Training on the model, DQ0's trims even / odd | | +1 / -1 | +1 / -1 | +1 / -1 | model | model |
| Training failures on the model | 0 | 0 | 0 | 0 | model | model |
| Slicer windows above the Vref DAC's top at the trained trim (project) | 0 | 0 | 0 | 0 | model | model |
| Timing margin at 1e-12, estimate (stretch) | at least 0.3 UI | 0.777 UI | 0.778 UI | 0.781 UI | model | model |
| Errors with codes held over 0 to 100 C, in 2,097,152 bits (stretch) | 0 | 0 | 35,762 | 0 | model | model |
| Driver pull-up after ZQ | 30.6 to 37.4 ohm | 34.1 | 33.3 | 34.4 | schematic | zq |
| Driver pull-down after ZQ | 30.6 to 37.4 ohm | 34.8 | 34.0 | 34.7 | schematic | zq |
| ODT after ZQ | 36 to 44 ohm | 39.8 | 38.8 | 40.1 | schematic | zq |
| Offset before trim, worst of 20 seeds | none | 14.6 mV | 15.4 mV | 16.1 mV | schematic | offset |
| Offset after trim, worst of 20 seeds | at most 10 mV | 4.88 mV | 5.63 mV | 4.88 mV | schematic | offset |
| Trim reach up, worst of 20 seeds | at least 40 mV | 54.1 mV | 60.5 mV | 54.6 mV | schematic | offset |
| Trim reach down, worst of 20 seeds | at least 40 mV | 51.4 mV | 56.3 mV | 50.2 mV | schematic | offset |
| Searched trim codes outside the pad's levels, worst seed (project) | 0 | 0 | 0 | 0 | schematic | offset |
| Top trim code's preamp output as a fraction of its output at the pad's edge, worst seed (project) | at most 0.7 | 0.605 | 0.674 | 0.608 | schematic | offset |
| DQS delay largest step | at most 5 ps | 2.48 ps | 3.55 ps | 1.84 ps | schematic | dqs_delay |
| DQS delay range | at least 150 ps | 624.3 ps | 919.4 ps | 447.9 ps | schematic | dqs_delay |
| Byte clock 20-80 % edge into eight real DQs | at most 30 ps (project) | 15.0 ps | 22.7 ps | 11.1 ps | schematic | clock_load |
| Clock stand-ins against real DQs, delay | at most 1 ps (project) | 0.235 ps | 0.309 ps | 0.202 ps | schematic | clock_load |
| Vref DAC lowest output | at most 0.55 VDDQ | 0.535 | 0.536 | 0.535 | schematic | vref_dac |
| Vref DAC highest output | at least 0.80 VDDQ | 0.927 | 0.925 | 0.927 | schematic | vref_dac |
| Vref DAC largest step | at most 5 mV | 4.40 mV | 4.19 mV | 4.62 mV | schematic | vref_dac |
| Vref DAC smallest step (monotonic) | at least 0.5 mV | 3.72 mV | 3.31 mV | 3.83 mV | schematic | vref_dac |
| Vref buffer offset, worst of 10 seeds | at most 3.9 mV (project) | 2.65 mV | 3.45 mV | 2.54 mV | schematic | mismatch |
| ZQ comparator error after swap averaging, worst of 20 | at most 0.5 % (project) | 0.112 % | 0.118 % | 0.0638 % | schematic | mismatch |
| ZQ replica against driver and ODT legs, worst of 10 seeds | at most 1 % (project) | 0.196 % | 0.246 % | 0.167 % | schematic | mismatch |
| Even against odd DQS line, one seed pair | at most 3 ps (project) | 16.3 ps | 39.4 ps | 10.8 ps | schematic | mismatch |
| Channel loss at 4 GHz | 4.75 to 5.25 dB | 5.00 dB | | | bench | channel |
| Logic bench around the model, failed checks in the cases run | 0 | 0 in 15 cases | | | RTL, model | logic |
| Outputs unknown after reset | 0 | 0 | | | RTL | reset |
| Logic cells on the kit's RVT cells at the slow corner | at most 8,000 (plan) | 7,503 | | | synthesis | `make logic` |
| Flow slack and routing | | not built | | | | |

The read eyes at tt and ss are plotted in `doc/img/read_eye_tt.png` and `doc/img/read_eye_ss.png`, drawn
by `benches/lane/plot_eye.py` from the pad waveforms of the `lane` runs by hand at tt and ss on commit
e125e2b, on the earlier receiver leaves. Each plot marks both slicers' trained thresholds. The lane's codes
(Vref, DQS delay, trims and leg codes) are the ones that the logic found on the model at the same corner,
and the lane draws one mismatch seed (100) on its preamp and slicers, the model's DQ0. On the present
leaves its slicers need trims of opposite signs to null their offsets (+1 and -1 at every corner), and
they train to +1 and -1. Every open row and part is listed, with its reason, in `signoff/pending`.

Only one row was missed in that run, the even-to-odd DQS line skew, a row of the project's own on the
`mismatch` bench. It is on the pending list and still missed after three attempts (`doc/attempts/`). The
stretch row drift_held fails at ss with 35,762 errors. The plan aims at 2 CPU s a bit on a read, 1.5 on a
write and 4 CPU minutes for a run's tables. In that run the write met its aim at every corner (0.92 to
1.09 CPU s a bit), and the read (2.80 to 3.81) and the tables (465 to 477 CPU s a run) at none. These CPU
figures come from a loaded run, in which eight benches ran side by side on the eight cores, and the same
deck's CPU time varies by 15 to 40 % with the machine's load.

### CPU budget

CI gives signoff one bench a core (`signoff run -j 8` on the eight cores of the run below), and each bench
starts one ngspice run at a time (`SPICE_POOL` unset), so at most eight ngspice runs go at once. The lane
runs its read and write directions one after the other. Every `model` and `lane` run makes its own tables,
and the `model` bench then runs its drift stage, which makes the tables at the end or ends of 0 to 100 C
that the corner does not sit at (two sets at tt, one at ss and ff). In the CI run of commit a8bc5b0 the
install and build took 101 s, the tests 47 s (643 passed) and signoff 2,947 s, of which the spec check
took 2,043 s and the planted faults 903 s. The whole `.ci/run` took 3,096 s (51.6 minutes), over the limit
of 45 minutes and the aim of 30. signoff runs the planted faults only once the spec check has ended, and
the model fault ran its tt and ss runs side by side and its ff run after them, so the faults added the
`model` bench's tables and training twice to the wall time. The lane at ff ended the spec check (33.3
minutes). This leaves no room for the flow's run in CI until the tables, the read direction and the faults
are made shorter.

Wall time of each bench run in that CI run, in minutes:

| Bench | tt | ss | ff |
|---|---|---|---|
| lane (tables, training, then read and write in turn) | 30.6 | 27.2 | 33.3 |
| model (tables, training, budget, drift stage) | 22.9 | 16.3 | 16.2 |
| dqs_delay (two runs in turn) | 13.9 | 15.9 | 14.1 |
| offset (20 seeds, trim headroom) | 12.5 | 12.6 | 12.3 |
| mismatch | 3.3 | 3.6 | 3.1 |
| clock_load | 3.6 | 2.8 | 3.3 |
| logic (15 cases) | 2.4 | | |
| vref_dac | 2.1 | 1.5 | 1.9 |
| zq | 1.3 | 1.3 | 1.3 |
| reset, channel | 0.0 | | |

Of the lane's time at tt, the read took 17.1 minutes and the write 5.1. The model's drift stage took
875 s of wall time at tt and 478 and 462 s at ss and ff. The planted faults ran as follows, in minutes of
wall time. The model fault's runs end after training fails, without the drift stage.

| Fault | Bench | tt | ss | ff |
|---|---|---|---|---|
| vref_top_resistor_decade | model | 7.2 | 7.4 | 7.8 |
| logic_counters_crossed | logic | 3.4 | | |
| vref_upper_taps_reversed | vref_dac | 1.6 | 1.5 | 1.9 |

## Logic

The logic (`rtl/`, SystemVerilog, one module a file) serves two bytes, 16 DQs. It runs on a 500 MHz word
clock with 16-bit words per DQ, divided from the PHY's 1 GHz ck1, behind a 2:1 gearbox at 1 GHz. Each
byte's read words arrive on that byte's rclk and cross into the word clock through a 4-entry
Gray-pointer FIFO (`rd_fifo`). `make logic` lints it with Verilator (`-Wall`) and maps it with Yosys onto
the kit's RVT standard cells at the slow corner, with the flow's list of cells not to use, and prints
the cell count (at most 8,000).

| Module | Function |
|---|---|
| phy_regs | Register block: codes, time-outs, start, status, per-slicer flags and error counts |
| phy_seq | Runs ZQ calibration, then read training, each step under its own time-out; done, fail and the cause |
| zq_cal | Binary search of the PU code against the ZQ pin, then of the PD code against a PU replica, each with the comparator's inputs straight and swapped; the 7-bit code is the sum of the two 6-bit results, and a search that ends at a rail fails |
| prbs7 | PRBS7 words for writes, and per-DQ checkers that lock on a valid segment and then run free, with an 8-bit saturating error counter for the even slicer and one for the odd slicer; an all-zero, all-one or run-length-breaking segment never locks a checker |
| rd_train | Read training in the plan's four steps (below) and the bit-slip |
| gearbox | Read 8 bits at 1 GHz to 16 bits at 500 MHz and write the reverse, with a log-shifter bit-slip and a one-word delay per byte |
| rd_fifo | The byte's clock-domain crossing from rclk |
| phy_logic | The top |

Read training runs in this order. Each sweep point counts errors over 16 words (256 bits per DQ), so
that both half-rate slicers meet all 127 PRBS7 patterns, and the deserialisers' words, the FIFO and the
checkers are flushed and re-locked after every DQS code write.

1. DQS centring with every threshold at the start code (0.74 VDDQ, register TRAIN_VREF). Coarse and
   fine are swept in code order (coarse × 128 + fine), in which the delay falls back at each tap
   change, each slicer's window must show both edges, and the byte's code is the median of the
   slicers' centres in the same eye.
2. Global Vref sweep: each slicer's window, with a window clipped at either end of the DAC recorded.
3. Per-bit offsets: each slicer moves its trim towards the side with the larger margin, with the Vref
   stepping outwards from the baseline to find its top and bottom edges (the trim goes on past the top
   code), and keeps the trim with the most equal margins. The byte's Vref baseline is the median of the
   slicers' centres.
4. DQS centring again at the trained thresholds.

After the last DQS code write the DRAM sends a two-word marker (0x22F3, 0xB5C3), and each byte's bit-slip
and word delay are set so that its words match it, which also aligns the two bytes. A slicer that never
opens, or whose best trim is at -15 or +15 with margins unequal by more than one step, is flagged and left
out of the medians. A step fails as a failed margin check when fewer than half of a byte's slicers open.

### Registers

Registers are 16 bits wide on the word clock. Settings take effect at the falling edge of the word clock
after the write, and a read returns the register one clock after the address.

| Address | Name | Fields | Access | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | [0] start training, [1] run the PRBS check alone (both self-clearing), [4] PRBS write words, [5] write mode | RW | 0x0000 |
| 0x01 | STATUS | [0] busy, [1] done, [2] fail, [6:4] step, [9:8] cause | RO | 0x0000 |
| 0x02 | TRAIN_VREF | [5:0] Vref code of the first DQS centring | RW | 33 |
| 0x08 | TIMEOUT_A | [7:0] ZQ, [15:8] DQS | RW | 0x8004 |
| 0x09 | TIMEOUT_B | [7:0] Vref, [15:8] trim | RW | 0x8020 |
| 0x0A | TIMEOUT_C | [7:0] second DQS, [15:8] slip | RW | 0x0880 |
| 0x0B | TIMEOUT_D | [7:0] check | RW | 0x0008 |
| 0x10 | VREF | [5:0] byte 0, [13:8] byte 1 | RW | 0x2424 |
| 0x11, 0x12 | DQS0, DQS1 | [6:0] fine, [9:8] coarse | RW | 0x0000 |
| 0x13 | ZQ | [6:0] PU, [14:8] PD | RW | 0x4040 |
| 0x14 | SLIP | [3:0] byte 0 slip in bits, [7:4] byte 1, [8] byte 0 one-word delay, [9] byte 1 | RW | 0x0000 |
| 0x20 + n | TRIM n | [4:0] even, [12:8] odd, sign and magnitude (bit 4 set is negative) | RW | 0x0000 |
| 0x40 + n | FLAGS n | even [0] never opened, [1] beyond the trim reach, [2] window clipped; odd [8], [9], [10] | RO | 0x0000 |
| 0x60 + n | ERRORS n | [7:0] even slicer, [15:8] odd slicer, at every bit-slip | RO | 0x0000 |

Steps in STATUS are 1 ZQ, 2 DQS, 3 Vref, 4 trim, 5 second DQS, 6 slip and 7 check. Causes are 1 time-out,
2 failed margin check (fewer than half of a byte's slicers open) and 3 failed search (ZQ at a rail, or no
marker found). A time-out unit is 4,096 word clocks (8.192 us). The ERRORS registers hold the slicers'
window centres while training runs, and the error counts from the check step on. An odd bit-slip puts the
odd slicer's bits on the word's even bits, so the checker takes each slicer's bits by the parity of its
byte's slip, and a count always belongs to the slicer whose field holds it.

## Model

`model/phy_model.sv` is a real-number SystemVerilog model of both bytes, with the transistor PHY's ports
toward the logic and assertions on its inputs and tables. For every DQS edge k it forms each DQ's pad
voltage at the sampling instant of the slicer that edge clocks, k UI + sample_even[coarse][fine] or
k UI + sample_odd[coarse][fine], from the victim's pulse response and the two neighbours' crosstalk
responses over as many bits as the responses last (the table's `response_ui`, plus one), adds Gaussian
noise and jitter from seeded generators, and sets the
decision when that voltage exceeds vref[code] plus the slicer's offset plus trim[code]. Even edges feed
the even slicer. Each byte groups eight decisions a word from a word boundary
drawn with a fixed seed, so the bit-slip is exercised. DQ0 carries the transistor lane's own offsets
(seed 100), and the other 15 DQs draw theirs from the measured sigma with fixed seeds. The ZQ comparators
answer from the leg tables, the ZQ resistor and the comparator offset.

The tables come from transistor runs at the same corner, one ngspice run a table
(`benches/model/tables.py`): the pulse and crosstalk responses of the channel into the pad with its ODT
legs and preamp, each as long as the channel takes to settle, the Vref DAC at every code, the trim shift of DQ0's two seeded slicers at every code,
their offsets and the offset sigma of 18 seeded slicers, the leg tables, the ZQ comparator's trip points,
and each slicer's sampling instant referred to the pad. Those two tables are the DQS delay line's delay
at seven codes with the byte's clock load, interpolated linearly along the fine code and anchored by a
vernier run, in which a DQ whose edges slide against DQS finds where the decisions of the real receiver
and DQS path flip. The vernier runs each slicer at the trim that nulls its offset and reads its edges at
that slicer's own threshold, and each slicer's table is anchored at its own flip. Each slicer's sweep is
placed on its own around its clock edge, and a sweep that misses its flip is run again further out. Noise and jitter are not measured: they are set to the plan's budget limits, 1.5 mV rms at the
receiver input and 1 ps rms on the DQS path.

The `model` bench builds the tables, runs the logic's ZQ calibration and read training on the model
(`model/tb_train.sv` in Verilator), and prints the trained codes, the failures, the worst distance of a
trained threshold from its eye middle, and the eye of DQ0's noise-free pad waveform at the trained Vref
level. The `lane` bench runs the same stage and then the transistor lane on the codes that the logic
found, and prints how far the model's eye height and width are from the lane's (`agree_height_pct`,
`agree_width_pct`, in percent of the transistor figure), each eye taken at each slicer's own threshold
with the worse one kept, and how far each slicer's sampling instant in the model lies from the lane's
(`sample_error_even_steps`, `sample_error_odd_steps`, in fine steps of the DQS line). Each run of either bench makes its own tables in
its own run folder and prints what they cost (`tables_cpu_s`), because benches share no results.

`model/budget.py` (numpy) gives the statistical eye of DQ0 from the same tables at the trained codes: the
victim's cursors and its two neighbours' crosstalk, each an independent random bit, convolved on a
voltage grid, with the table's receiver noise (1.5 mV rms) added in voltage and its DQS jitter (1 ps
rms) in time. The `model` bench prints the timing margin at a bit error rate of 1e-12
(`timing_margin_ui`, the worse slicer) and the eye height at that rate (`budget_height_mv`). Both are
estimates, resting on the assumed noise and jitter. The `lane` bench prints the budget's read energy
roll-up beside its measured breakdown.

The `model` bench then holds trained codes through 0 to 100 C in its drift stage (`benches/model/drift.py`).
It makes the tables at the end or ends of that range that the corner does not sit at, trains the logic at
each end, and runs each end's codes on the other end's tables for 4,096 words on every DQ in a second
testbench (`model/tb_hold.sv`), printing the errors of both directions (`drift_errors`, the stretch row
drift_held). The stage runs at every corner of CI.

The `logic` bench (`benches/logic/tb_logic.sv`) runs the logic around the model, one case a run, on the
tt tables in `tests/cases/model_tables_tt.txt`, which `make logic-tables` copies from a `model` run at tt. The cases are in
`tests/cases/logic_*.case`, in the table file's syntax, with the keys listed at the top of the model.

| Case | What must happen |
|---|---|
| normal | done, every slicer trained within one trim step of its eye middle, PRBS error-free after training |
| asymmetric | the same with the ones level compressed, so the eye middle is not halfway between the levels |
| offset_high, offset_low | one DQ's slicers just beyond the trim reach, each sign: flagged and left out of the medians, the others trained |
| eye_closed | training fails with the margin cause |
| zq_open | ZQ can't calibrate: fails with the search cause at the ZQ step |
| stuck_low, stuck_high | the stuck DQ flagged, never trained as good, with errors in both its counts |
| missing_dqs | the byte without DQS fails training or is flagged |
| even_odd | opposite even and odd offsets on one DQ, each slicer trained within one trim step of its own null |
| skew_slip_a, b, c | DQS skews from 0 to 250 ps (2 UI) and word boundaries off by 2, 4 and 6 decisions on each byte: trained, error-free, and user words arrive as sent with both bytes aligned |
| split_pair_a, b | one slicer of four DQs in each byte 160 or 250 mV off, even and odd, each sign, with its partner normal, and each byte's slip odd in one case and even in the other: the bad slicer flagged with errors in its own count, the partner trained with 0 errors in its own |

The `reset` bench runs the whole logic from reset in Icarus with every input known and fails on any
unknown output after the reset sequence.

## Running it

You need a machine with `signoff`, ngspice, xschem, Verilator, Icarus Verilog, Yosys and the ASAP7 kit
under `$PDK_ROOT` (the `chip` machine image has them). `signoff` is the project's sign-off tool: its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list (`signoff/pending`), which CI prints.

Run the lane at the typical corner and print its results. This installs the Python packages, builds the
netlists and the model's testbench, measures the model's tables on transistors, trains the logic on the
model, and then runs both directions of the transistor lane on the trained codes:

    make lane

Run the tests (the command that CI runs):

    make test

`.ci/run` installs what it uses, builds every netlist and both Verilator testbenches, counts the
logic's cells (`make logic`), runs the tests, runs `signoff run signoff/bocca_dq.toml` on the whole
configuration and prints the pending list. `make eye` draws the read eyes of the last lane runs at tt
and ss (`signoff sim signoff/bocca_dq.toml lane --corner tt`, and `--corner ss`) into `doc/img/`.

`make crossed` runs each block's shortest bench once, outside CI, at four crossings of the
specification's ranges that the locked corners leave out (ss at 0.665 V and 0 C, ff at 0.665 V and
100 C, and each process with R and C at the opposite end of their spread), with `CROSSED_JOBS` runs at
once (3 unless you set it), and writes `build/crossed/crossed.md`. The last run, with `CROSSED_JOBS=4`
beside other runs on eight cores, added up to 103 minutes of wall time over its 32 runs. The datasheet
records it. `make trim-codes` searches every trim code of both slicers on the 20 fixed seeds at tt, ss
and ff (8,500 CPU s at ss in the run on commit d293582), and `make model-seeds` runs the `model` bench
at tt and ss on ten seeds outside the fixed set (21 to 25, 27, 37, 58, 73 and 91); the datasheet records
both. `make lossy-channel` fits the bench channel to 6.5 dB at 4 GHz in `build/lossy` (`LOSSY_DB`) and
runs the `lane` bench on it at ss (`LOSSY_CORNER`), with `LANE_CHANNEL` naming that fit in place of
`benches/lib/channel.spice`. `make logic-tables` makes the logic bench's tables again from a `model` run
at tt. `make wire-study` runs the
`offset`, `dqs_delay` and `lane` benches with every wire load doubled (`signoff sim -D wires=2x`, the
configuration's `[vars]` entry `wires`, 1x by default) and writes `build/wires/wires.md` beside the 1x
figures of the last CI run (`WIRE_BASE`).

A bench starts one ngspice run at a time, so that `signoff run -j N` never runs more than N at once; CI
gives signoff one bench a core. `SPICE_POOL=N` lets a bench run by hand start N at once (the lane's read
and write directions side by side, or N of the tables' decks).

## How the leaves are simulated

Each leaf is an xschem schematic (`cells/*.sch`), edited in xschem or as text and netlisted by
`make netlists`. Resistors and capacitors are ideal elements scaled by the corner's `rscale` and
`cscale`, and every leaf net carries 0.15 fF of wire load (`spice/wire_1x.spice`).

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
(`measure/mismatch.py`). The lane's seed is 100, and `LANE_SEED` runs another by hand. The kit's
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
| netlist/ | hand-written SPICE levels above the leaves: dq_rx, dq_driver, dq_tx, dq_lane, dqs_path, vref, zq_cal, and the dq_clock_load stand-in |
| benches/ | the signoff benches (command scripts, decks and testbenches) and the bench models of the DRAM and channel |
| rtl/ | the logic, SystemVerilog, one module a file |
| model/ | the real-number model of the PHY, the testbenches that train the logic on it and hold trained codes, and the numpy read budget |
| measure/ | measurement code used by the benches: bit compare, eye, energy, steps, delay, offset, impedance, the model's tables, agreement |
| tests/ | pytest tests of the measurement code; tests/cases/ holds inputs the project wrote (the logic bench's cases and its generated tt tables); tests/faults/ holds the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, plots, and the records of design attempts on missed rows (doc/attempts/) |
