bocca-dq datasheet
==================

bocca-dq is one DQ slice of a memory-controller PHY: a POD receiver with per-bit trimmed thresholds
and a POD driver, for 8 Gb/s NRZ with a forwarded 4 GHz DQS, on ASAP7 at 0.7 V. Every figure on
this page is pre-layout. A figure marked *schematic* comes from ngspice on the transistor schematics
of the leaves, with 0.15 fF of wire load on every leaf net and the junction geometry described
below on every device. A figure marked *bench* comes from the project's own bench models, one marked
*model* from the real-number model of the slice, whose tables come from transistor runs at the same
corner, and one marked *RTL* from simulation of the logic. The run that made each figure is named
beside it.

Junction capacitance
--------------------

The kit's BSIM-CMG cards take the source and drain junction capacitance only from each instance's
junction areas and perimeters (ASEJ, ADEJ, PSEJ, PDEJ), which default to zero, while the leaves give
only ``l`` and ``nfin``. The build adds them to every device from its fin count
(``spice/junctions.py``): one diffusion of nfin fin pitches (27 nm) by 27 nm, and its whole
perimeter. An operating point of one nmos_lvt with 4 fins at tt, gate at 0.7 V and drain at 0.35 V
(a scratch deck of two devices, not a bench of the project) printed a drain capacitance of
0.055 fF without the geometry and 0.179 fF with it, of which 0.124 fF is the junction.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD = VDDQ
     - Temperature
     - R and C
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 100 C
     - +15 %
   * - ff
     - ff
     - 0.735 V
     - 0 C
     - -15 %

Channel (bench)
---------------

The channel is the project's own coupled RLGC model of three DQ lines and a DQS pair, with skin and
dielectric loss, about 800 ps of flight time. Its insertion loss at 4 GHz, referred to 40 ohm, is
5.00 dB, with near-end crosstalk of 5.9 % and far-end crosstalk of 2.5 % for a 125 ps pulse on both
aggressors (``signoff sim signoff/bocca_dq.toml channel``). The loss is plotted in
``doc/img/channel_loss.png``, made by ``benches/channel/plot.py``.

Vref DAC and buffer (schematic)
-------------------------------

The 64-tap ladder spans 0.534 to 0.930 VDDQ and is read at the buffer output, loaded with 100 fF (eight
preamp inputs and the byte's wire). Every tap lies above 0.35 V, so the tap tree is PMOS-only. Figures
from the ``vref_dac`` bench in the CI run on a clean clone of commit 48b5af2 (2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest output (VDDQ)
     - 0.5346
     - 0.5358
     - 0.5345
     - at most 0.55
   * - Highest output (VDDQ)
     - 0.9273
     - 0.9248
     - 0.9272
     - at least 0.80
   * - Largest step (mV)
     - 4.40
     - 4.19
     - 4.62
     - at most 5
   * - Smallest step (mV)
     - 3.72
     - 3.31
     - 3.83
     - at least 0.5 (monotonic)
   * - Settling to 1 mV, full-scale step (ns)
     - 10.0
     - 13.3
     - 7.0
     -
   * - Ladder current (uA)
     - 11.0
     - 9.1
     - 13.6
     -
   * - Buffer output against its tap, largest error (mV)
     - -2.28
     - -3.78
     - -2.45
     -

The buffer was enlarged to meet its offset row (see "Mismatch beyond the receiver"), and it now settles
in about twice the time that it took in the CI run of commit b5d0287 (4.7, 6.6 and 3.3 ns at tt, ss
and ff), inside the 20 ns that the architecture allows. Its largest error against the tap is at the
top code, where the degenerated output device takes part of the headroom. The input pair is lvt, so
that it stays saturated up to the top tap at 0.93 VDDQ, which lies above the top edge of every
slicer's window (see "Training on the model").

Receiver offset and trim (schematic)
------------------------------------

One preamp drives the even and odd slicers. Each slicer has a 5-bit sign-magnitude current-DAC trim:
binary sources on each side of the StrongARM, biased from the preamp's output common mode, with a
sign switch that returns one side's bank to the tail. The sign switch sets the full scale, so that
code 15 plus a slicer's own offset stays within what the preamp's output can balance. Offsets and
reach are referred to the pad, as the worst of 20 fixed mismatch seeds (threshold shifts of 20 mV /
sqrt(fins) per device) and of both slicers. Every reach search is bounded by the pad's low and high
levels at the corner, which the bench takes from an operating point of the bench DRAM driving the
channel into 40 ohm to VDDQ, and a code that does not flip inside them fails the bench.

The top codes must balance well inside the preamp's output. For each seed, slicer and sign, the bench
takes the preamp's differential output at the measured threshold of code +15 or -15 from an operating
point of the seed's own preamp and slicers, and divides it by the output with the pad at VDDQ (for +15)
or at the pad's low level (for -15). A code whose threshold lies outside the pad's levels counts at the
pad's edge, 1.0 at the top. The worst fraction of the 20 seeds must stay at most 0.7, about where a
differential pair's incremental gain has fallen to half, and it is printed before a code outside the
pad stops the bench. Figures from the ``offset`` bench run by hand on commit 4d3ac18 (``signoff sim
signoff/bocca_dq.toml offset --corner tt``, and ss and ff):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Offset before trim (mV)
     - 14.6
     - 15.4
     - 16.1
     -
   * - Offset after trim (mV)
     - 4.9
     - 5.6
     - 4.9
     - at most 10
   * - Trim reach up (mV)
     - 54.1
     - 60.5
     - 54.6
     - at least 40
   * - Trim reach down (mV)
     - 51.4
     - 56.3
     - 50.2
     - at least 40
   * - Searched codes outside the pad's levels, worst seed
     - 0
     - 0
     - 0
     - 0 (project)
   * - Top code's output as a fraction of the output at the pad's edge, worst seed
     - 0.605
     - 0.674
     - 0.608
     - at most 0.7 (project)
   * - The same on the leaves of commit 72d742a
     - above 0.74
     - 0.885
     - 1.0 at ff, 0.665 V, 100 C
     -
   * - Pad's levels (V)
     - 0.341 to 0.700
     - 0.324 to 0.665
     - 0.358 to 0.735
     -
   * - Preamp gain
     - 1.93
     - 1.77
     - 2.13
     - 1.5 to 2.0 planned
   * - Preamp bandwidth (GHz)
     - 15.0
     - 14.9
     - 15.1
     - above 6 planned
   * - Preamp supply current (uA)
     - 171
     - 180
     - 212
     -
   * - Slicer supply current (uA)
     - 61
     - 57
     - 69
     -

The trim steps are uneven, about 8.5 mV next to code 0 and 0.5 to 3 mV at the ends, because the DAC
draws current from one side only and the sign switch saturates at the top codes. The preamp has an
lvt input pair, a tail of four times its bias reference and 2.1 kohm loads, so that its output keeps
its swing with the pad near VDDQ at 100 C. Its gain at ff, 2.13, lies above the plan's 1.5 to 2.0.
The slicer's latch pair is 8 fins, because its mismatch moved the top codes most. On the leaves of
commit 72d742a the worst top code reached 0.885 of the preamp's output at ss (seed 18's odd slicer,
``offset`` bench of commit 4d3ac18 run by hand on those leaves) and lay beyond the pad's high
level at ff, 0.665 V and 100 C; a run at tt was stopped after ten seeds at 0.741. The residual after
trim meets its limit but not the plan's 3 mV budget. The attempts at the reach rows are kept in
``doc/attempts``.

``make trim-codes`` searches all 31 codes of each slicer, one slicer at a time with the other's
decision held, on the 20 fixed seeds at tt, ss and ff, to 0.1 mV. It was run whole by ``SPICE_POOL=2
make trim-codes`` on commit e125e2b (the cells of this design), beside other runs,
in 45, 49 and 43 minutes of wall time and 4,517, 5,090 and 4,412 CPU s at tt, ss and ff. No seed
failed and no code lay outside the pad's levels at any corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Smallest step between neighbouring codes (mV)
     - 0.6
     - -0.7
     - 0.7
   * - Largest step (mV)
     - 11.2
     - 13.3
     - 11.2
   * - Steps next to code 0, smallest / median (mV)
     - 7.3 / 8.8
     - 7.2 / 8.7
     - 7.1 / 9.0
   * - Steps at the ends, smallest / median (mV)
     - 0.7 / 1.1
     - -0.7 / 1.1
     - 0.7 / 1.2
   * - Steps of 0 mV or less
     - 0
     - 4
     - 0
   * - Codes outside the pad's levels
     - 0
     - 0
     - 0

The four steps that do not rise at ss are all on odd slicers and all at the outer codes: seed 2 from
+14 to +15 (-0.7 mV), seed 20 from +14 to +15 (-0.6 mV), seed 17 from -15 to -14 (-0.2 mV) and seed
15 from -13 to -12 (-0.1 mV). A step from +14 to +15 only adds the smallest source, so its sign comes
from the circuit's dynamics or from the bench rather than from source mismatch; the design notes say
what is and is not known.

The sweep now starts every decision from one state. Both latches are held resolved at the operating
point, the pad starts at the held slicer's level, the odd level is stepped in through the pad's 40 ohm
and 200 fF at t = 0, and the slicers are clocked and read one period (250 ps) later than in the
``offset`` bench, because the preamp settles slowly. The sweep above solved each odd decision's
operating point at the searched level instead, and on the same leaves its four falling steps do not
fall with the new start (see the design notes). With the leaves of commit 4d3ac18, the new sweep
was run whole at ss on commit d293582 by ``SPICE_POOL=2 signoff sim signoff/bocca_dq.toml trim_codes
--corner ss``, beside other runs, in 71.5 minutes of wall time and 8,500 CPU s. No seed failed and
no code lay outside the pad's levels:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
   * - Smallest step between neighbouring codes (mV)
     - 0.4
   * - Largest step (mV)
     - 12.2
   * - Steps next to code 0, smallest / median (mV)
     - 6.9 / 8.6
   * - Steps at the ends, smallest / median (mV)
     - 0.4 / 0.8
   * - Steps of 0 mV or less
     - 0
   * - Codes outside the pad's levels
     - 0
   * - Failed seeds
     - 0

The smallest step is seed 7's odd slicer from -15 to -14, and all nine steps of 0.5 mV or less lie
between -15 and -14. The preamp has not quite settled at the odd decision: with the pad stepped 125 ps
later, seeds 7 and 18 moved their odd thresholds by up to 0.2 mV, most at the outer codes, whose levels
lie furthest from the held level. That error varies smoothly with the level, so neighbouring codes
share it and no step's sign depends on it. The new sweep has not been run at tt or ff, so those
columns above still come from the earlier start.

DQS delay (schematic)
---------------------

The DQS receiver drives two matched delay lines with four coarse taps and 128 fine steps each, loaded
with 142 fF in the bench. One decoder turns the 7-bit fine code into segment and thermometer lines
for both lines. Each coarse tap adds less delay than the fine line spans, so neighbouring taps
overlap, and in code order (coarse × 128 + fine) the delay falls back at every tap change. Figures
from the ``dqs_delay`` bench in the CI run on a clean clone of commit 351fb26 (2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Largest step (ps)
     - 2.48
     - 3.55
     - 1.84
     - at most 5
   * - Range without a gap, in order of delay (ps)
     - 624
     - 919
     - 448
     - at least 150
   * - Narrowest pulse during a tap change (ps)
     - 105.9
     - 101.5
     - 107.7
     - at least 100 (project row)
   * - Tap change error (ps)
     - 0.0003
     - 0.0015
     - 0.0001
     - at most 5 (project row)
   * - Output 20-80 % edge into 142 fF (ps)
     - 19.3
     - 28.3
     - 14.3
     -
   * - DQS receiver duty error (ps)
     - 8.2
     - 9.5
     - 7.6
     -

The receiver's duty error rose from under 1.5 ps to about 8 ps when its loads were widened so that
it works at ss. It moves the odd slicer's sampling point against the even one's, and no row holds it
yet.

Byte clock (schematic)
----------------------

Each delay line drives the byte's clock: 60 fF of wire and eight DQs' clock pins. The lane carries one
real DQ and seven ``dq_clock_load`` stand-ins, small inverters and gate loads of kit transistors,
because no single capacitor follows the real pins' charge over the corners (4.4 fF at ss, 5.0 fF at
tt and 5.8 fF at ff on clk_even). Figures from the ``clock_load`` bench in the same CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Slowest 20-80 % edge of clk_even and clk_odd, eight real DQs (ps)
     - 15.0
     - 22.8
     - 11.1
     - at most 30 (project row)
   * - Plateau shortfall from the rails (mV)
     - 0
     - 0
     - 0
     - at most 10 (project row)
   * - Stand-ins against real DQs, largest delay change (ps)
     - 0.23
     - 0.32
     - 0.20
     - at most 1 (project row)
   * - Stand-ins against real DQs, largest edge change (ps)
     - 0.15
     - 0.20
     - 0.19
     - at most 1 (project row)

Driver and ODT after ZQ calibration (schematic)
-----------------------------------------------

Each leg is 240 ohm at 0.5 VDDQ when its 7-bit code is set, seven in parallel give 34 ohm and six
give the 40 ohm ODT. Parallel legs are one instance of the leaf with ``legs=N``, which multiplies
its devices and divides its resistors. ZQ calibration finds the codes against the 240 ohm bench
resistor: the logic's ``zq_cal`` searches the PU code with a replica leg on the ZQ pin, then the PD
code against a PU replica, each with ``zq_comp``'s inputs straight and swapped, and sums the two
6-bit codes. The ``zq`` bench measures the replica legs and the comparator's trip points on
transistors, runs ``zq_cal`` in Icarus on them with the resistor at 0.99 and 1.01 of 240 ohm, and
measures the driver and the ODT on transistors at the codes found, at 0.5 VDDQ. Each impedance is the
worse of the two resistor ends. Figures from the ``zq`` bench in the CI run on a clean clone of commit
351fb26:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Driver pull-up (ohm)
     - 34.1
     - 33.3
     - 34.4
     - 30.6 to 37.4
   * - Driver pull-down (ohm)
     - 34.8
     - 34.0
     - 34.7
     - 30.6 to 37.4
   * - ODT (ohm)
     - 39.8
     - 38.8
     - 40.1
     - 36 to 44
   * - PU / PD code, resistor at 0.99 of 240 ohm
     - 65 / 63
     - 83 / 77
     - 53 / 53
     -
   * - PU / PD code, resistor at 1.01 of 240 ohm
     - 65 / 63
     - 81 / 77
     - 53 / 53
     -
   * - Comparator trip from VDDQ/2, swap off / on (mV)
     - 1.07 / 1.07
     - 1.26 / 1.26
     - 0.680 / 0.680
     -

Both swap states trip at the same point, 0.68 to 1.26 mV above VDDQ/2. The sense input now carries
the same filter as the reference (10 kohm and 500 fF), and the shift is that filter's lag behind the
bench's ramp, which strobes the comparator every nanosecond. Because both states shift alike, the
offset that the bench hands to the model is 0 at every corner. The ``mismatch`` bench holds the
comparator and the replica legs over seeds (see "Mismatch beyond the receiver").

Lane (schematic)
----------------

The lane carries PRBS7 at 8 Gb/s through pads and channel with every block of its data path as
transistors. On a read, the DRAM bench drives the DQ through the coupled channel with two aggressors,
and the DQ's pad carries its ODT legs, pre-driver and receiver, with the byte's DQS path and Vref. On
a write, the serialiser and driver send to the far end's 40 ohm termination. The lane bench first
builds the model's tables and trains the logic on the model at the corner, as the ``model`` bench
does, and then runs both directions on the codes that the logic found: byte 0's Vref and DQS codes,
DQ0's two trims, and the ZQ codes for the legs. The lane's DQ is the model's DQ0, with the same
mismatch seed (100) on its preamp and slicers. The seed was chosen so that the two slicers need trims
of opposite signs, at least two codes each, at every corner, so that the transistor lane runs the
per-bit trim. Its offsets before trim and the trims that the logic found on the model are:

.. list-table::
   :header-rows: 1

   * - Slicer
     - tt
     - ss
     - ff
   * - Even: offset before trim (mV), nulling trim, trained trim
     - -15.6, +2, +2
     - -13.7, +2, +2
     - -11.8, +2, +1
   * - Odd: offset before trim (mV), nulling trim, trained trim
     - +13.7, -2, -1
     - +13.3, -2, -1
     - +14.8, -2, -2

The offsets and nulling trims come from the tables' trim run at each corner, in the ``lane`` runs by
hand on commit e125e2b (``signoff sim signoff/bocca_dq.toml lane --corner
CORNER``). The nulling trim is the code whose threshold lies nearest Vref; training centres each
slicer in its own eye instead, which can end one code nearer zero. Before the preamp's tail was
raised the same seed sat at -24.2 and +17.4 mV at tt.

The write direction has no DQS receiver of its own, so the bench receiver at the far end places its
sampling point from the waveform. It folds the far-end pad voltage over one UI at 125 phases, takes
the phase with the widest vertical gap to label each bit without knowing the data, moves to the
centre of the labelled eye and puts its threshold midway between the lowest 1 and the highest 0
there. The write eye's height and width are then measured around that threshold with the bits
that were sent, so a wrong decision closes the eye. The write eye rows hold it to the read eye's
limits, 100 mV and 0.55 UI, at every corner.

Figures from the ``lane`` bench in the CI run on a clean clone of commit a8bc5b0:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Read bits compared, errors
     - 264, 0
     - 264, 0
     - 264, 0
     - 0 errors
   * - Write bits compared, errors
     - 256, 0
     - 256, 0
     - 256, 0
     - 0 errors
   * - Read eye at the pad, height (mV), worse slicer
     - 221.5
     - 207.3
     - 240.0
     - at least 100 at ss
   * - Read eye at the pad, width (UI), worse slicer
     - 0.883
     - 0.875
     - 0.898
     - at least 0.55 at ss
   * - Model's eye against the lane's, height / width (%)
     - 1.29 / 0.89
     - 3.26 / 1.79
     - 0.35 / 0
     - at most 20
   * - Model's sampling instant against the lane's, even / odd (fine steps)
     - 0.25 / 0.25
     - 0.94 / 0.92
     - 0.63 / 0.43
     - at most 2 (project)
   * - Read Vref level (V)
     - 0.519
     - 0.493
     - 0.545
     -
   * - Read energy (pJ/bit)
     - 0.546
     - 0.495
     - 0.604
     - at most 1.5 at tt
   * - of which termination / receiver and Vref share / DQS share
     - 0.391 / 0.034 / 0.121
     - 0.354 / 0.032 / 0.109
     - 0.429 / 0.042 / 0.133
     -
   * - Write energy (pJ/bit)
     - 0.465
     - 0.425
     - 0.504
     - at most 1.3 at tt
   * - of which termination / legs / serialiser and pre-drivers / clock generator share
     - 0.405 / 0.043 / 0.009 / 0.008
     - 0.370 / 0.039 / 0.008 / 0.008
     - 0.437 / 0.049 / 0.010 / 0.008
     -
   * - Far-end write eye, height (mV) and width (UI)
     - 237.2, 0.856
     - 217.1, 0.816
     - 245.7, 0.880
     - at least 100 and 0.55 (project)
   * - Trained read codes: Vref, DQS coarse/fine, trim even/odd
     - 33, 0/53, +1/-1
     - 33, 0/39, +1/-1
     - 33, 0/39, +1/-1
     -
   * - Calibrated leg codes, PU / PD
     - 65 / 65
     - 81 / 77
     - 53 / 53
     -
   * - Model stage, CPU s of the tables / of the training
     - 464.6 / 24.2
     - 468.3 / 21.2
     - 475.6 / 19.6
     -
   * - Read direction, CPU s per bit sent
     - 3.46
     - 2.8
     - 3.81
     -
   * - Write direction, CPU s per bit sent
     - 0.923
     - 0.924
     - 1.09
     -


These are counts of bits simulated, not error rates. The read eyes at tt and ss in
``doc/img/read_eye_tt.png`` and ``doc/img/read_eye_ss.png`` are drawn from the pad waveforms of the
``lane`` runs by hand at tt and ss on commit e125e2b (``benches/lane/plot_eye.py`` on each corner's
``read_eye.npz``), on the earlier receiver leaves; each marks both slicers' trained thresholds. The CPU
figures come from a loaded run, with eight benches at once on eight cores, and the same deck's CPU time
varies by 15 to 40 % with the machine's load. The plan aims at 2 CPU s a bit on a read, 1.5 on a write
and 4 CPU minutes for a run's tables. The read energy counts the DQ's termination and pre-driver, its receiver, an eighth of the Vref and
of the DQS path, and the stand-ins' share of the DQS supply.

The lane sets the read budget's energy roll-up (``model/budget.py``) beside its measured breakdown. The
termination is worked out from the tables' pad levels and the ODT leg table at the trained code (0.5
VDDQ resistance, PRBS7's share of zeros); the other two pieces are the plan's figures. At tt, in the same
CI run:

.. list-table::
   :header-rows: 1

   * - Piece (pJ/bit)
     - Budget
     - From
     - Plan
     - Lane, measured
   * - Termination of the DQ
     - 0.391
     - tables
     - 0.40
     - 0.391
   * - DQS path, shared by 8 DQs
     - 0.13
     - plan
     - 0.13
     - 0.121
   * - Receiver and Vref share
     - 0.08
     - plan
     - 0.08
     - 0.034
   * - Read total (limit 1.5)
     - 0.601
     -
     - 0.61
     - 0.546

The receiver measured well under its planned share, and the termination agrees with the figure worked
out from the tables.

Training on the model (model)
-----------------------------

The logic calibrates ZQ and trains the read path on the real-number model of both bytes, whose tables
come from transistor runs at the same corner (``benches/model/tables.py``, each table one ngspice run).
The model adds receiver noise of 1.5 mV rms and DQS jitter of 1 ps rms, which are the plan's budget
limits and not measured figures. The model's eye is that of DQ0's noise-free pad waveform at the trained
Vref level, with the lane's own bit pattern, measured as the lane measures its own. Figures from the
``model`` bench in the CI run on a clean clone of commit 940481d:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Training failures
     - 0
     - 0
     - 0
     - 0
   * - Slicers flagged
     - 0
     - 0
     - 0
     -
   * - Worst trained threshold from its eye middle (mV)
     - 5.02
     - 5.97
     - 6.53
     -
   * - Slicer windows above the Vref DAC's top less 3.9 mV, at the trained trim
     - 0
     - 0
     - 0
     - 0 (project)
   * - Least room between a window's top edge and that lowered top (mV)
     - 15.2
     - 12.0
     - 16.3
     -
   * - Byte 0 codes: Vref, DQS coarse/fine
     - 33, 0/54
     - 33, 0/39
     - 33, 0/41
     -
   * - DQ0 trims, even / odd
     - +2 / -1
     - +2 / -1
     - +1 / -2
     -
   * - ZQ codes, PU / PD
     - 65 / 65
     - 81 / 77
     - 53 / 53
     -
   * - DQ0 eye at the pad, height (mV) and width (UI), worse slicer
     - 222.5, 0.898
     - 210.7, 0.898
     - 234.7, 0.883
     -
   * - Timing margin at 1e-12, estimate (UI, stretch limit)
     - 0.771
     - 0.768
     - 0.772
     - 0.3
   * - Eye height at 1e-12 at the trained phase, estimate (mV)
     - 179.5
     - 167.6
     - 189.2
     -
   * - Errors with codes held over 0 to 100 C, both directions (stretch limit)
     - 0
     - 100,863
     - 0
     - 0
   * - Simulated training time (us)
     - 388.2
     - 331.0
     - 375.5
     -
   * - CPU time of the tables / of the training (s)
     - 351.2 / 29.5
     - 358.5 / 22.3
     - 349.9 / 26.0
     -
   * - Drift stage, tables made at (C) / CPU time (s)
     - 0 and 100 / 745.8
     - 0 / 379.7
     - 100 / 357.0
     -

The timing margin and the eye height at 1e-12 are estimates from the statistical eye of
``model/budget.py`` on the same tables at the trained codes, for the worse of DQ0's two slicers. They
rest on the assumed noise and jitter above, and on independent random bits on the victim and its two
neighbours. The lane itself simulated 264 read bits a corner.

The held-code errors come from the ``model`` bench's drift stage, which makes the tables at the end or
ends of 0 to 100 C that the corner does not sit at and trains the logic at each end. It ran 4,096 words
on each of the 16 DQs in each direction (2,097,152 bits), with the codes trained at 0 C run on the
100 C tables and the other way round, at the corner's process and supply. At ss training chose DQS fine
codes 58 and 58 at 0 C and 39 and 39 at 100 C, and the codes of 0 C made 100,853 errors on the 100 C
tables, 51 % of them in byte 0, while the codes of 100 C made 10 on the 0 C tables. In the earlier CI
run of commit 91b9534 the sampling instant at a held DQS code moved by about 57 ps (0.46 UI) between 0
and 100 C at ss, so the held codes fail there.

Every ``model`` and ``lane`` run makes its own tables. They cost 351.2, 358.5 and 349.9 CPU s at tt, ss
and ff in the ``model`` bench and 348.2, 362.1 and 364.7 CPU s in the ``lane`` bench, against the plan's
4 CPU minutes, in a CI run with eight benches at once on eight cores.

Further seeds
~~~~~~~~~~~~~

``make model-seeds`` ran the ``model`` bench at tt and ss with DQ0's preamp and slicers drawn on
seeds 21 to 25, outside the fixed set, and wrote ``build/seeds/seeds.md``. It was run by
``SPICE_POOL=2 make model-seeds MODEL_SEED_JOBS=2`` on commit e125e2b, beside other
runs, in 105 minutes of wall time and 151 CPU minutes. All ten runs trained DQ0 with no failure, no
slicer flagged and no window clipped:

.. list-table::
   :header-rows: 1

   * - Seed
     - Corner
     - Offsets even / odd (mV)
     - Trims even / odd
     - Threshold from eye middle (mV)
     - DQ0 eye (mV)
     - Timing margin (UI, estimate)
   * - 21
     - tt
     - -15.2 / -3.9
     - +2 / +0
     - 5.71
     - 219.2
     - 0.765
   * - 21
     - ss
     - -13.7 / -4.7
     - +2 / +1
     - 6.42
     - 210.7
     - 0.768
   * - 22
     - tt
     - +8.1 / +11.1
     - +0 / -1
     - 6.54
     - 221.4
     - 0.769
   * - 22
     - ss
     - +7.7 / +11.1
     - +0 / -1
     - 6.27
     - 211.4
     - 0.771
   * - 23
     - tt
     - +3.6 / +12.6
     - +0 / -1
     - 4.88
     - 225.4
     - 0.778
   * - 23
     - ss
     - +4.7 / +11.8
     - +0 / -1
     - 5.43
     - 214.9
     - 0.779
   * - 24
     - tt
     - +7.3 / +9.2
     - +0 / +0
     - 5.90
     - 223.3
     - 0.773
   * - 24
     - ss
     - +7.3 / +6.9
     - +0 / +0
     - 4.36
     - 214.0
     - 0.776
   * - 25
     - tt
     - -11.4 / -6.9
     - +1 / +1
     - 6.60
     - 223.2
     - 0.774
   * - 25
     - ss
     - -11.8 / -5.8
     - +1 / +0
     - 5.62
     - 213.4
     - 0.776

The drift stage of each run made its tables at 0 C and 100 C (tt) or 0 C (ss) on the seed as well.
At tt the held codes made no error on any seed; at ss they made 68,801 to 209,283 errors in 2,097,152
bits, as on seed 100 (the stretch row drift_held). At 0 C and tt the trim walk found seed 25's even
slicer 3.8 mV higher at code -15 than at -14, and searched that code again past its window.

Mismatch beyond the receiver (schematic)
----------------------------------------

The ``mismatch`` bench draws the project's seeded threshold mismatch (20 mV over the square root of
the fins) on the blocks whose matching the plan budgets beyond the preamp and slicers, at every corner:
the Vref buffer at DAC code 32 into the byte's seven preamp loads and route (10 seeds, operating
points), the ZQ comparators of the PU and PD replicas bisected with the swap off and on (20
comparators), the ZQ replica legs against the driver's PU and PD legs and the ODT legs at one code
(10 seeds, operating points), and the even and odd DQS lines behind one receiver (one seed pair, at
fine codes 0 and 127 on tap 0 and fine 127 on tap 3). Figures from the ``mismatch`` bench in the CI
run on a clean clone of commit 48b5af2:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit (project)
   * - Vref buffer offset, worst (mV)
     - 2.65
     - 3.45
     - 2.54
     - 3.9
   * - ZQ comparator error after swap averaging, worst (% of 240 ohm)
     - 0.112
     - 0.118
     - 0.0638
     - 0.5
   * - The same without mismatch (%)
     - 0.0223
     - -0.0235
     - 0.0212
     -
   * - ZQ replica against driver and ODT legs, worst (%)
     - 0.196
     - 0.246
     - 0.167
     - 1.0
   * - Even against odd DQS line, worst (ps)
     - 16.3
     - 39.4
     - 10.8
     - 3

The Vref buffer offset and the ZQ comparator rows are met, the buffer with 0.45 mV to spare at ss. Only
the even-to-odd line skew misses, and it stays pending after three attempts
(``doc/attempts/dqs_line_skew-1.md`` to ``-3.md``). The skew grows with the fine code (6.6, 16.3 and
13.5 ps at fine 0 and 127 on tap 0 and fine 127 on tap 3, at tt). The design notes give the causes.


Wire loads doubled (schematic, open)
------------------------------------

No analog block is drawn on ASAP7, so the slice's layout step is a wire-load study: every leaf net's
load doubled from 0.15 to 0.30 fF and every route estimate of the levels above doubled with it. The
configuration's ``[vars]`` entry ``wires`` selects ``spice/wire_1x.spice`` (the default, which CI runs)
or ``spice/wire_2x.spice``, each setting ``cwire`` and the route scale ``wscale``. ``make wire-study``
runs the ``offset`` bench at tt, ss and ff, the ``dqs_delay`` bench at ss and the ``lane`` bench at tt
and ss with ``-D wires=2x``, and writes ``build/wires/wires.md`` beside the 1x figures of a CI run.
Its first run (``SPICE_POOL=2 make wire-study WIRE_JOBS=6`` on commit 639c3ea, 47.7 CPU minutes),
beside the CI run of commit 940481d at 1x:

.. list-table::
   :header-rows: 1

   * - Bench, corner: figure
     - 1x
     - 2x
   * - offset, tt: before / after trim, worst (mV)
     - 17.6 / 4.1
     - 17.6 / 4.9
   * - offset, tt: reach up / down, worst (mV)
     - 55.4 / 54.0
     - 55.9 / 52.5
   * - offset, ss: before / after trim, worst (mV)
     - 16.9 / 4.9
     - 16.9 / 4.1
   * - offset, ss: reach up / down, worst (mV)
     - 62.6 / 56.6
     - 62.6 / 56.9
   * - offset, ff: before / after trim, worst (mV)
     - 16.9 / 4.9
     - 16.9 / 4.9
   * - offset, ff: reach up / down, worst (mV)
     - 55.4 / 51.1
     - 54.6 / 51.5
   * - dqs_delay, ss: largest step / range (ps)
     - 3.55 / 919.4
     - failed: the fine line lost every edge at high fine codes
   * - lane, tt: read and write errors, eyes, energy
     - 0 in 264 and 256; 224.4 mV by 0.891 UI; 0.544 and 0.464 pJ/bit
     - failed in its model stage (delay table)
   * - lane, ss: read and write errors, eyes, energy
     - 0 in 264 and 256; 214.8 mV by 0.898 UI; 0.493 and 0.425 pJ/bit
     - failed in its model stage (delay table)

The offset margins hardly move: the preamp's bandwidth falls from 13.8 to 12.9 GHz at tt and the
offsets and reach change by under 1.5 mV. The margin that breaks is the DQS line's pulse width at ss:
at 1x its output's least high time is 101.5 ps against the 100 ps bar, and at 2x the pulses die in the
fine line's loaded stages once the fine code is high. The lanes stop in their model stage, at tt
because the delay table keeps edges that a fine-code change reaches (its hold times are fitted at 1x)
and at ss because the line is slower than the table's prediction and loses pulses. The study is still
open (signoff/pending): the lanes at 2x have given no eye, error count or energy yet. The design notes
give the causes.

Crossed corners (schematic)
---------------------------

The locked corners pair slow models with the low supply, 100 C and high R and C, and fast models with
the high supply, 0 C and low R and C. ``make crossed`` runs each block's shortest bench once, outside
CI, at four crossings that the specification's ranges also allow, each as ``signoff sim
signoff/bocca_dq.toml BENCH --corner ss|ff`` with the supply, temperature and R and C scales set by
``--at``. The run below was started by ``CROSSED_JOBS=4 make crossed`` on 2026-12-21 at 09:15, beside
other runs, on the work tree whose leaves and crossed benches are those of commit 9f329a3 (the 3x
preamp tail and 16-fin trim switches), and its runs add up to 103 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models
     - VDD (V)
     - Temperature (C)
     - R and C scale
   * - slow_cold
     - ss
     - 0.665
     - 0
     - 1.15
   * - fast_hot_low
     - ff
     - 0.665
     - 100
     - 0.85
   * - ss_passives_low
     - ss
     - 0.665
     - 100
     - 0.85
   * - ff_passives_high
     - ff
     - 0.735
     - 0
     - 1.15

Benches: ``vref_dac`` (vref_dac, vref_buf), ``offset`` (rx_preamp, sa_slicer), ``dqs_delay`` (dqs_rx,
dqs_decode, dqs_delay), ``zq`` (pu_leg, pd_leg, zq_comp, tx_predrv), ``legs``, ``clock_load`` (rx_clkdiv,
deser_1to8 and the byte clock), ``clocks_tx`` (tx_clkgen, ser_8to1) and ``clocks_rx``. Of 32 runs, 30
finished and every row that they print is met; both failed runs are the ``offset`` bench, and the one
at slow_cold met every row when run again after a fix to its bench:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - dqs_step (at most 5 ps)
     - 3.08
     - 2.40
     - 3.29
     - 2.00
   * - dqs_range (at least 150 ps)
     - 832
     - 548
     - 815
     - 502
   * - dqs_tap_change (at most 5 ps)
     - 0.001
     - 0.001
     - 0.0015
     - 0.0001
   * - dqs_no_runt (at least 100 ps)
     - 102.7
     - 104.6
     - 101.8
     - 107.8
   * - offset_trimmed, worst of 20 seeds (at most 10 mV)
     - 4.88 (rerun)
     - failed
     - 5.63
     - 4.88
   * - trim_reach_up / down (at least 40 mV)
     - 50.5 / 46.0 (rerun)
     - failed
     - 70.5 / 66.0
     - 50.1 / 46.2
   * - trim_inside_pad, codes outside the pad's levels (at most 0)
     - 0 (rerun)
     - 2 (failed)
     - 0
     - 0
   * - offset before trim, worst of 20 seeds (mV, stretch)
     - 18.4 (rerun)
     - failed
     - 18.4
     - 16.9
   * - clock_load_delay / edge (at most 1 ps)
     - 0.26 / 0.26
     - 0.23 / 0.21
     - 0.33 / 0.28
     - 0.22 / 0.09
   * - byte_clock_edge (at most 30 ps)
     - 19.3
     - 13.6
     - 19.7
     - 12.5
   * - byte_clock_swing (at most 10 mV)
     - 0
     - 0
     - 0
     - 0
   * - Vref lowest / highest output (VDDQ)
     - 0.535 / 0.929
     - 0.536 / 0.923
     - 0.535 / 0.925
     - 0.535 / 0.927
   * - Vref step largest / smallest (at most 5, at least 0.5 mV)
     - 4.18 / 3.81
     - 4.19 / 2.97
     - 4.19 / 3.31
     - 4.62 / 3.80
   * - Vref buffer settling to 1 mV after a full-scale step (ns)
     - 13.8
     - 7.9
     - 8.9
     - 10.3
   * - Driver PU / PD after ZQ (30.6 to 37.4 ohm)
     - 34.8 / 34.8
     - 34.0 / 34.7
     - 34.2 / 34.3
     - 34.6 / 33.5
   * - ODT after ZQ (36 to 44 ohm)
     - 40.6
     - 39.7
     - 39.9
     - 39.2
   * - clocks_tx: word errors in 48 bits, alignment shift between resets (ps)
     - 0, 0.006
     - 0, 0.001
     - 0, 0.013
     - 0, -0.002
   * - clocks_rx: word errors in 64 bits
     - 0
     - 0
     - 0
     - 0

At slow_cold the ``offset`` bench stopped in its nominal deck: with the pad at Vref, both slicers'
evaluating latches had no operating point that converged for the second AC run, which measures the
clock's input capacitance. That deck now holds the pad 50 mV above Vref for the clock measurements
(commit a264ca1). The ``offset`` bench was then run again by hand at slow_cold with the crossing's
options on commit 363725d, whose leaves are the same, and met every row; the column above marks those
figures "rerun". At fast_hot_low fixed seed 18 put code +15 of both
slicers above the pad's high level, 0.665 V: its two slicers reached more than 162 and 174 mV up,
against 68 to 113 mV on the other seeds, whose down reach was 59 to 84 mV. The trim grows upward
there because the preamp compresses at high pad levels. The same seed's odd
slicer did the same at ff with a 4x preamp tail (see the design notes), so the likely cause is its
preamp's input pair leaving saturation at high pad levels when the supply is low and the tail current
high. This crossing is outside the locked corners and is on the pending list.

The table above is from the leaves before the trim headroom change. On the leaves of commit 4d3ac18
(lvt preamp pair with a 4x tail and 2.1 kohm loads, 8-fin latch pair) the ``offset`` bench alone was
run again at the four crossings by ``make crossed CROSSED_BENCHES=offset CROSSED_JOBS=4`` on
2026-12-21 at 16:59, beside other runs (52.1 CPU minutes). No searched code lay outside the pad's
levels at any crossing, so trim_inside_pad is met at fast_hot_low too. The trim headroom is missed
there:

.. list-table::
   :header-rows: 1

   * - Figure (worst of 20 seeds)
     - slow_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Top code's output as a fraction of the output at the pad's edge (at most 0.7)
     - 0.700
     - 0.860
     - 0.669
     - 0.611
   * - Searched codes outside the pad's levels
     - 0
     - 0
     - 0
     - 0
   * - Offset after trim (mV)
     - 4.1
     - 5.6
     - 6.4
     - 4.1
   * - Trim reach up / down (mV)
     - 47.3 / 45.3
     - 62.0 / 55.7
     - 67.6 / 63.8
     - 47.3 / 45.9
   * - Preamp gain
     - 1.73
     - 2.00
     - 1.46
     - 2.59
   * - Preamp supply current (uA)
     - 116
     - 289
     - 225
     - 174

At fast_hot_low seed 18 is again the worst: its odd slicer's code +15 sits at 0.860 of the preamp's
output with the pad at VDDQ, and both of its slicers reach 99 and 115 mV up against 65 and 76 mV
down. The constant-gm bias raises the preamp's current to 289 uA there, and a scratch DC sweep of the
nominal preamp put its output common mode at 0.478 V, the lowest of the corners and crossings swept
(0.510 V at ss). slow_cold is met by 0.0002. Reach at slow_cold and
ff_passives_high lies under the plan's 48 mV and above the specification's 40 mV.

The ``clock_load`` bench, which stopped at ss_passives_low in the crossed run on commit 1dca3dc
because the byte clock divider left reset one clk_even period apart in its two runs, ran there this
time and met its rows; nothing in that bench or its leaves was changed to that end, so the runt at
the divider's reset that was the likely cause may still be there. The ``clocks_tx`` deck starts from 0
V with its supplies ramped, as the lane decks do. The tightest margin is dqs_no_runt at
ss_passives_low, 1.8 ps above its bar. The clock decks read no R scale, so signoff refuses one for
them and their R scale stays the base corner's. The ``clock_load`` bench keeps the base corner's ODT
code and the ``dqs_delay`` bench its hold cycles, because both look them up by corner name. The whole
table, with the figures that no row reads, is what ``make crossed`` writes to
``build/crossed/crossed.md``.

Logic (RTL)
-----------

The logic maps to 7,518 cells on the kit's RVT standard cells at the slow corner (``make logic`` on
commit 940481d, limit 8,000). The ``logic`` bench ran 13 cases around the model with 0 failed checks in
4.66 CPU minutes, and the ``reset`` bench found 0 unknown outputs after reset in Icarus (CI run on a
clean clone of commit 940481d).

The read check's error counts are kept per slicer. Each count belongs to the slicer named by its
field at every bit-slip, because an odd slip puts the odd slicer's bits on the word's even bits and
the checker takes each slicer's bits by the parity of its byte's slip.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0x60 + n
     - ERRORS n
     - [7:0] errors of DQ n's even slicer, [15:8] of its odd slicer, saturating at 255, after the
       check step; the slicers' window centres while training runs
   * - 0x40 + n
     - FLAGS n
     - even slicer [0] never opened, [1] beyond the trim reach, [2] window clipped; odd slicer [8],
       [9], [10]

