Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases by hand; nothing was simulated in the review.
Each finding below names the failing case, its severity, the fix taken into the design, and the test
or run that covers it. A run that does not exist yet says so, and the part stays on the pending list
(``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Trim reach set at the slicer input shrinks at the pad by the preamp gain. At a gain of 2.5,
       +-55 mV at the slicer is +-22 mV at the pad, and the gain spread over corners exceeds the
       margin.
     - Blocks the trim-range row
     - Reach and offset are stated at the pad. The preamp gain is held to 1.5 to 2.0 by a
       constant-gm·R bias. The trim legs take their gate bias from the slicer inputs, so they sit
       at the preamp output's common mode, which follows the preamp load, rather than on a separate
       replica.
     - ``offset`` bench at every corner (rows trim_reach_up, trim_reach_down). The reach is met at
       tt and missed at ss and ff, and stays on the pending list.
   * - DR-2
     - A DAC top of 0.805 VDDQ is only about 50 mV above the POD mid level, so the top edge of any
       eye that passes the 100 mV row is out of reach and training centres low.
     - Degrades the eye margin
     - Ladder from 0.53 to 0.90 VDDQ, buffer input range 0.35 to 0.66 V, trim sweep continues past
       the top code, clipped windows are recorded, training starts near 0.74 VDDQ.
     - ``vref_dac`` bench at every corner (range and step rows). The training parts are not built.
   * - DR-3
     - A self-synchronising PRBS7 checker spreads one wrong bit to bits n+6 and n+7, which have the
       other parity, so even and odd errors mix and neither slicer trains to its own offset.
     - Degrades the margin
     - The checker locks on a valid segment and then runs free, with separate even and odd
       counters.
     - Not built: the logic bench case with opposite even and odd offsets.
   * - DR-4
     - An all-zero stream is the LFSR's lock-up state and passes a self-synchronising checker, so
       a dead DQ trains as good.
     - Breaks the error cases
     - The checker never locks on an all-zero, all-one or run-length-breaking segment. The lane's
       own bit compare refuses a constant stream too.
     - Lane bit-compare tests (constant streams fail). The logic cases are not built.
   * - DR-5
     - Sixteen serialisers with their own dividers load up to 250 ps apart after a reset, inside
       the words' arrival window, and the same holds for a byte's deserialisers.
     - Write and read errors after some resets
     - One ``tx_clkgen`` per PHY and one ``rx_clkdiv`` per byte. Serialisers load on the falling
       edge of ck1. Divider resets come from the PHY reset, never from the logic.
     - ``lane`` write run with the reset released at an arbitrary phase of the 4 GHz clock
       (figure write_reset_phase_ps). The flow's constraint is not built.
   * - DR-6
     - A coarse DQS tap change while DQS runs leaves a runt on a slicer clock about 40 % of the
       time, which miscounts the divider and corrupts the FIFO pointers.
     - False training failures
     - Glitch-free coarse select in ``dqs_delay`` (see R2-2 for the form that was built). Training
       flushes the deserialisers and FIFO after every DQS code write.
     - ``dqs_delay`` bench, the project's row dqs_no_runt (narrowest pulse at least 100 ps) at
       every corner. The flush is logic and is not built.
   * - DR-7
     - The model sampled the pad at DQS plus the delay table, while the lane samples the preamp
       output when the distributed clock arrives, leaving about 24 ps of skew unmodelled at ss.
     - Model and lane disagree
     - The model's delay table is referred to the pad, measured on a receive-path bench loaded
       with eight DQs.
     - Not built: the ``model`` bench and the lane agreement rows.
   * - DR-8
     - A 2.5 ps fine step at tt becomes about 5 ps at ss, and at ff a 64-step fine range of about
       85 ps cannot hold both edges of a 90 ps eye.
     - Blocks the DQS step row
     - 128 fine steps of about 2 ps at tt and at most 4 ps at ss, fine range above 1 UI at ff,
       coarse taps spaced below the ff fine range.
     - ``dqs_delay`` bench at every corner (rows dqs_step, dqs_range)
   * - DR-9
     - ZQ errors add past 10 % at ff: resistor tolerance, a code step per search, truncation of the
       swap average, and the PD error stacked on the PU error.
     - Blocks the impedance rows
     - The sum of the two swap codes drives a half-step finger (7-bit code), and the ZQ error
       budget holds 6.2 % worst.
     - The legs and their half-step finger are built (``legs`` bench). The ``zq`` bench and
       zq_comp are not built.
   * - DR-10
     - One slicer beyond the trim range stalls the common window or drags the byte's baseline, and
       two bad bits of opposite sign push good bits out of trim.
     - Breaks the out-of-range case
     - Per-slicer windows, medians for the byte's codes, flagged slicers left out, time-out only
       when fewer than half open.
     - Not built: logic cases with a bit beyond the trim range of each sign.
   * - DR-11
     - CI time counted only the lane. Block tables, training and a logic of 13,000 to 17,000 cells
       pass 30 minutes.
     - Breaks the CI aim
     - Logic of at most 8,000 cells, flow started first, one ngspice run per block table, stage
       times in the CI log.
     - CI log of stage times. The flow is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Nothing in training sets the bit-slip. The byte's word boundary can sit 2, 4 or 6 bits off,
       PRBS traffic passes at any alignment, and user words then arrive shifted, with the two bytes
       possibly disagreeing.
     - Corrupts user data
     - After the last DQS code write, training aligns each byte on a known marker word that also
       aligns the two bytes, and holds the slip in the register block.
     - Not built: a logic bench case that compares non-PRBS words after training.
   * - R2-2
     - A coarse change that waits for both taps to be low never happens when the taps are about
       125 ps apart. Training writes the tap, the clock stays on the old one, and the change lands
       later in traffic, moving the sampling point by almost 1 UI.
     - Corrupts training
     - Break-before-make coarse select: the old tap is disabled during its own low phase, then the
       new tap is enabled during its own low phase, so a change completes within a few cycles at
       any spacing.
     - ``dqs_delay`` bench, all 12 tap-to-tap changes, the project's row dqs_tap_change (delay
       reached within 5 ps of the new tap's) at every corner
   * - R2-3
     - PRBS7 repeats every 127 bits, so a half-rate slicer meets every pattern only in 254 line
       bits. A run of about 160 bits can pass while one slicer fails the worst pattern, and a
       training point of 128 bits can pass beyond the true edge.
     - Hides errors, biases training
     - The lane compares at least 254 consecutive bits in each direction. Training counts 16 words
       per sweep point.
     - ``lane`` bench, the project's rows read_bits_both_slicers and write_bits_both_phases (at
       least 254 bits). The training count is not built.
   * - R2-4
     - At ff a fine range of 130 ps with taps 125 ps apart can hold no whole eye, and at tt it can
       hold two. Taking the first and last pass as edges centres DQS in a closed region, or between
       two eyes when even and odd slicers pick different ones.
     - Training fails on a good link
     - Coarse and fine are swept as one continuous delay, only an eye with both edges found is
       accepted, and every slicer uses the same eye.
     - ``dqs_delay`` bench checks that coarse and fine form one delay with no gap (row dqs_range).
       The training and a logic case with DQS skews across 2 UI are not built.
