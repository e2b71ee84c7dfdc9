bocca-dq datasheet
==================

bocca-dq is one DQ slice of a memory-controller PHY: a POD receiver with per-bit trimmed thresholds
and a POD driver, for 8 Gb/s NRZ with a forwarded 4 GHz DQS, on ASAP7 at 0.7 V. Every figure on
this page is pre-layout. A figure marked *schematic* comes from ngspice on the transistor schematics
of the leaves, with 0.15 fF of wire load on every leaf net and the junction geometry described
below on every device. A figure marked *bench* comes from the project's own bench models. No figure
comes from a model of the slice yet, because the real-number model is not built. The run that made
each figure is named beside it.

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

The 64-tap ladder spans 0.53 to 0.90 VDDQ and is read at the buffer output, loaded with 100 fF (eight
preamp inputs and the byte's wire). Every tap lies above 0.35 V, so the tap tree is PMOS-only. Figures
from the ``vref_dac`` bench in the CI run on a clean clone of commit 1e2ade7 (2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest output (VDDQ)
     - 0.5303
     - 0.5308
     - 0.5303
     - at most 0.55
   * - Highest output (VDDQ)
     - 0.8990
     - 0.8981
     - 0.8991
     - at least 0.80
   * - Largest step (mV)
     - 4.11
     - 3.91
     - 4.31
     - at most 5
   * - Smallest step (mV)
     - 3.95
     - 3.65
     - 4.17
     - at least 0.5 (monotonic)
   * - Settling to 1 mV, full-scale step (ns)
     - 4.7
     - 6.6
     - 3.3
     -
   * - Ladder current (uA)
     - 10.3
     - 8.5
     - 12.7
     -

Receiver offset and trim (schematic)
------------------------------------

One preamp drives the even and odd slicers. Each slicer has a 5-bit sign-magnitude current-DAC trim:
binary sources on each side of the StrongARM, biased from the preamp's output common mode, with a
sign switch that returns one side's bank to the tail. Offsets and reach are referred to the pad, as
the worst of 20 fixed mismatch seeds (threshold shifts of 20 mV / sqrt(fins) per device) and of both
slicers. Figures from the ``offset`` bench in the CI run on a clean clone of commit 1e2ade7
(2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Offset before trim (mV)
     - 19.9
     - 19.1
     - 19.1
     -
   * - Offset after trim (mV)
     - 5.6
     - 6.4
     - 5.6
     - at most 10
   * - Trim reach up (mV)
     - 68.0
     - 71.1
     - 66.4
     - at least 40
   * - Trim reach down (mV)
     - 60.2
     - 63.3
     - 60.2
     - at least 40
   * - Preamp gain
     - 1.68
     - 1.57
     - 1.87
     - 1.5 to 2.0 planned
   * - Preamp bandwidth (GHz)
     - 13.7
     - 13.7
     - 13.8
     - above 6 planned
   * - Slicer supply current (uA)
     - 62
     - 58
     - 70
     -

The trim steps are uneven, 9 to 13 mV next to code 0 and 2 to 4 mV at the ends, because the DAC draws
current from one side only. The trim stays monotonic, and the residual after trim meets its limit
but not the plan's 3 mV budget. The attempts at the reach rows are kept in ``doc/attempts``.

DQS delay (schematic)
---------------------

The DQS receiver drives two matched delay lines with four coarse taps and 128 fine steps each, loaded
with 142 fF in the bench. One decoder turns the 7-bit fine code into segment and thermometer lines
for both lines. Coarse and fine form one continuous delay. Figures from the ``dqs_delay`` bench in
the CI run on a clean clone of commit 1e2ade7 (2026-12-20):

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
   * - Range without a gap (ps)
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
     - 0.0005
     - 0.0031
     - 0.0001
     - at most 5 (project row)
   * - Output 20-80 % edge into 142 fF (ps)
     - 19.3
     - 28.3
     - 14.2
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

Driver legs (schematic)
-----------------------

Each leg is 240 ohm at 0.5 VDDQ when its 7-bit code is set, seven in parallel give 34 ohm and six
give the 40 ohm ODT. Parallel legs are one instance of the leaf with ``legs=N``, which multiplies
its devices and divides its resistors. ZQ calibration is not built, so these codes come from the ``legs`` bench's own
search (``signoff sim signoff/bocca_dq.toml legs --corner C``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Pull-up / pull-down code
     - 65 / 64
     - 81 / 76
     - 53 / 54
   * - Seven legs, pull-up / pull-down (ohm)
     - 34.1 / 34.3
     - 34.1 / 34.4
     - 34.4 / 34.1
   * - Six legs as ODT (ohm)
     - 39.8
     - 39.8
     - 40.1

Lane (schematic)
----------------

The lane carries PRBS7 at 8 Gb/s through pads and channel with every block of its data path as
transistors. On a read, the DRAM bench drives the DQ through the coupled channel with two aggressors,
and the DQ's pad carries its ODT legs, pre-driver and receiver, with the byte's DQS path and Vref. On
a write, the serialiser and driver send to the far end's 40 ohm termination. Its codes come from a
short search in its own bench script, because read training is not built. Figures from the ``lane``
bench in the CI run on a clean clone of commit 1e2ade7 (2026-12-20):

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
   * - Read eye at the pad, height (mV)
     - 224
     - 210
     - 230
     - at least 100 at ss
   * - Read eye at the pad, width (UI)
     - 0.89
     - 0.88
     - 0.88
     - at least 0.55 at ss
   * - Read threshold (V)
     - 0.519
     - 0.493
     - 0.541
     -
   * - Read energy (pJ/bit)
     - 0.544
     - 0.493
     - 0.604
     - at most 1.5 at tt
   * - of which termination / receiver and Vref share / DQS share
     - 0.391 / 0.033 / 0.119
     - 0.354 / 0.030 / 0.109
     - 0.429 / 0.041 / 0.134
     -
   * - Write energy (pJ/bit)
     - 0.417
     - 0.379
     - 0.470
     - at most 1.3 at tt
   * - of which termination / legs / serialiser and pre-drivers / clock generator share
     - 0.366 / 0.032 / 0.011 / 0.008
     - 0.339 / 0.024 / 0.009 / 0.008
     - 0.411 / 0.039 / 0.013 / 0.008
     -
   * - Far-end write eye, height (mV) and width (UI)
     - 220, 0.76
     - 142, 0.45
     - 242, 0.85
     -
   * - Read codes: Vref, DQS coarse/fine, trim even/odd
     - 36, 1/6, -1/0
     - 36, 1/30, 0/0
     - 35, 1/70, -1/0
     -
   * - Read direction, CPU s per bit sent
     - 3.84
     - 3.34
     - 4.29
     -
   * - Write direction, CPU s per bit sent
     - 1.87
     - 1.80
     - 1.92
     -

These are counts of bits simulated, not error rates. The read eye at tt is in
``doc/img/read_eye_tt.png``. The read energy counts the DQ's termination and pre-driver, its
receiver, an eighth of the Vref and of the DQS path, and the stand-ins' share of the DQS supply.
