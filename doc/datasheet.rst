bocca-dq datasheet
==================

bocca-dq is one DQ slice of a memory-controller PHY: a POD receiver with per-bit trimmed thresholds
and a POD driver, for 8 Gb/s NRZ with a forwarded 4 GHz DQS, on ASAP7 at 0.7 V. Every figure on
this page is pre-layout. A figure marked *schematic* comes from ngspice on the transistor schematics
of the leaves (with 0.15 fF of wire load on every leaf net); a figure marked *bench* comes from the
project's own bench models. No figure comes from a model of the slice yet, because the real-number
model is not built. The run that made each figure is named beside it.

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
preamp inputs and the byte's wire). Figures from ``signoff run signoff/bocca_dq.toml`` on a clean clone
(2026-12-20), except settling and ladder current, from ``signoff sim signoff/bocca_dq.toml vref_dac
--corner C``:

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
     - 0.5302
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
     - 6.3
     - 3.5
     -
   * - Ladder current (uA)
     - 10.3
     - 8.6
     - 12.7
     -

Receiver offset and trim (schematic)
------------------------------------

One preamp drives the even and odd slicers. Each slicer has a 5-bit sign-magnitude trim. Offsets and
reach are referred to the pad, as the worst of 20 fixed mismatch seeds (threshold shifts of
20 mV / sqrt(fins) per device) and of both slicers. Figures from the ``offset`` bench in
``signoff run signoff/bocca_dq.toml`` on a clean clone (2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Offset before trim (mV)
     - 23.6
     - 32.6
     - 31.1
     -
   * - Offset after trim (mV)
     - 4.1
     - 4.9
     - 4.1
     - at most 10
   * - Trim reach up (mV)
     - 43.9
     - 39.2
     - 27.3
     - at least 40 (missed at ss and ff)
   * - Trim reach down (mV)
     - 41.6
     - 39.2
     - 29.7
     - at least 40 (missed at ss and ff)
   * - Preamp gain
     - 1.76
     - 1.65
     - 1.96
     - 1.5 to 2.0 planned
   * - Preamp bandwidth (GHz)
     - 10.4
     - 10.6
     - 10.3
     - above 6 planned

The trim reach misses its limit at ss and ff. It stays on the pending list, and the design notes
record the attempts.

DQS delay (schematic)
---------------------

The DQS receiver drives two matched delay lines with four coarse taps and 128 fine steps each,
loaded with a byte's clock load (142 fF). Coarse and fine form one continuous delay. Figures from
the ``dqs_delay`` bench in ``signoff run signoff/bocca_dq.toml`` on a clean clone (2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Largest step (ps)
     - 2.67
     - 3.84
     - 2.05
     - at most 5
   * - Range without a gap (ps)
     - 549
     - 819
     - 392
     - at least 150
   * - Mean fine step (ps)
     - 1.93
     - 2.84
     - 1.41
     -
   * - Coarse tap spacing (ps)
     - 101
     - 153
     - 71
     -
   * - Narrowest pulse during a tap change (ps)
     - 121
     - 122
     - 121
     - at least 100 (project row)
   * - Tap change error (ps)
     - 0.0000
     - 0.0007
     - 0.0014
     - at most 5 (project row)
   * - DQS receiver duty error (ps)
     - 0.68
     - 1.41
     - 0.46
     -

Only 44 of the 128 fine codes are simulated on tap 0; the rest are interpolated, and the bench
prints the interpolation error against measured codes (under 1 ps at every corner).

Driver legs (schematic)
-----------------------

Each leg is 240 ohm at 0.5 VDDQ when its 7-bit code is set, seven in parallel give 34 ohm and six
give the 40 ohm ODT. ZQ calibration is not built, so these codes come from the ``legs`` bench's own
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
transistors. Its codes come from a short search in its own bench script, because read training is
not built. Its write direction was run alone at tt (``signoff sim signoff/bocca_dq.toml lane
--corner tt``, whose read direction failed in its code search):

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Value
   * - Write bits compared
     - 256, 0 errors
   * - Write energy, PHY supplies and far-end termination
     - 0.405 pJ/bit (termination 0.360, legs 0.029, serialiser and pre-drivers 0.009, clock
       generator share 0.008)
   * - Far-end eye, height and width
     - 229 mV, 0.76 UI
   * - Reset release against the 4 GHz clock
     - 37 ps after a rising edge, words whole
   * - Leg codes from the bench's search
     - pull-up 65, pull-down 64

This is a count of bits simulated, not an error rate. The read direction does not finish within the
bench's time yet: its deck holds about 4,300 transistors and needs a 2 ps step, about 90 CPU
minutes per corner.
