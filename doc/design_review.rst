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
       constant-gm·R bias. The slicer's current-DAC trim takes its source bias from the preamp
       output's common mode, which follows the preamp load, rather than from a separate replica.
     - ``offset`` bench at every corner (rows trim_reach_up, trim_reach_down), met at tt, ss and
       ff
   * - DR-2
     - A DAC top of 0.805 VDDQ is only about 50 mV above the POD mid level, so the top edge of any
       eye that passes the 100 mV row is out of reach and training centres low.
     - Degrades the eye margin
     - Ladder from 0.53 to 0.90 VDDQ (0.534 to 0.930 VDDQ since R4-5), buffer input range 0.35 to
       0.66 V, trim sweep continues past the top code, clipped windows are recorded, training starts
       near 0.74 VDDQ.
     - ``vref_dac`` bench at every corner (range and step rows). Training on the model carries the
       trim past the top code, and the ``model`` bench prints the worst distance of a trained
       threshold from its eye middle (threshold_error_mv): 6.11 mV at ss in the CI run of commit
       b5d0287, against the plan's 3 mV residual offset budget (open, see the design notes).
   * - DR-3
     - A self-synchronising PRBS7 checker spreads one wrong bit to bits n+6 and n+7, which have the
       other parity, so even and odd errors mix and neither slicer trains to its own offset.
     - Degrades the margin
     - The checker locks on a valid segment and then runs free, with separate even and odd
       counters.
     - ``logic`` bench case even_odd: each slicer of the DQ trained within one trim step of its own
       null
   * - DR-4
     - An all-zero stream is the LFSR's lock-up state and passes a self-synchronising checker, so
       a dead DQ trains as good.
     - Breaks the error cases
     - The checker never locks on an all-zero, all-one or run-length-breaking segment. The lane's
       own bit compare refuses a constant stream too.
     - ``logic`` bench cases stuck_low, stuck_high and missing_dqs, and the lane's bit-compare tests
       (constant streams fail)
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
       every corner. The ``logic`` bench fails any checker that starts counting after a DQS code
       write without a flush.
   * - DR-7
     - The model sampled the pad at DQS plus the delay table, while the lane samples the preamp
       output when the distributed clock arrives, leaving about 24 ps of skew unmodelled at ss.
     - Model and lane disagree
     - The model's delay table is referred to the pad, measured on a receive-path bench loaded
       with eight DQs.
     - ``model`` and ``lane`` benches: the sampling table is anchored by a vernier on the real DQS
       path and receiver at every corner, and the lane prints its agreement with the model (rows
       model_agrees_height, model_agrees_width): height within 1.32, 2.52 and 0.790 %, width
       within 0, 0.885 and 0 % at tt, ss and ff in the CI run of commit b5d0287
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
     - ``zq`` bench at every corner, with the bench resistor at 0.99 and 1.01 of 240 ohm (rows
       driver_pull_up, driver_pull_down, odt)
   * - DR-10
     - One slicer beyond the trim range stalls the common window or drags the byte's baseline, and
       two bad bits of opposite sign push good bits out of trim.
     - Breaks the out-of-range case
     - Per-slicer windows, medians for the byte's codes, flagged slicers left out, time-out only
       when fewer than half open.
     - ``logic`` bench cases offset_high and offset_low
   * - DR-11
     - CI time counted only the lane. Block tables, training and a logic of 13,000 to 17,000 cells
       pass 30 minutes.
     - Breaks the CI aim
     - Logic of at most 8,000 cells, flow started first, one ngspice run per block table, stage
       times in the CI log.
     - CI log of stage times, and the cell count that ``make logic`` prints in the build stage.
       The flow is not built.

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
     - ``logic`` bench cases skew_slip_a, skew_slip_b and skew_slip_c: user words arrive as sent and
       both bytes agree, with word boundaries off by 2, 4 and 6 decisions on each byte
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
       least 254 bits). Training counts 16 words per sweep point in ``rd_train``.
   * - R2-4
     - At ff a fine range of 130 ps with taps 125 ps apart can hold no whole eye, and at tt it can
       hold two. Taking the first and last pass as edges centres DQS in a closed region, or between
       two eyes when even and odd slicers pick different ones.
     - Training fails on a good link
     - Coarse and fine are swept in code order (coarse × 128 + fine), only an eye with both edges
       found is accepted, and every slicer uses the same eye.
     - ``dqs_delay`` bench counts the range without a gap in order of delay (row dqs_range).
       ``logic`` bench cases skew_slip_a, skew_slip_b and skew_slip_c, with DQS skews from 0 to 250 ps
       (2 UI).

Review at the first lane
------------------------

The first lane was read as it landed, a 3 ns stretch of its read deck was timed at tt, and the plan
for the work after it was reviewed once more against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The read deck held 4,289 MOSFETs, about 2,500 of them on static codes, and needed a 2 ps
       step cap, so it cost about 6.5 CPU s per bit and the lane bench timed out at every corner.
     - Blocks every lane row
     - The read deck carries the read path only (pad, pre-driver and legs, receiver, DQS path,
       Vref). Parallel legs are merged on the device lines inside the leg leaves. Seven DQs' clock
       loads are stand-ins held to the real loads by the ``clock_load`` bench. The DQS decoder is
       shared by both delay lines, and the Vref DAC tree is PMOS-only. The step cap was traced to
       diffusion nodes with no junction capacitance: every device now carries its junction geometry,
       and the step cap is 5 ps.
     - ``lane`` bench at every corner in the CI run, which prints lane_read_cpu_s_per_bit and
       lane_write_cpu_s_per_bit. The read direction still costs more than the 2 CPU s per bit
       that the plan budgets (see the README).
   * - R3-2
     - The leaves were written by a schematic writer, so a schematic could not be edited as a
       schematic.
     - Degrades maintenance
     - ``cells/*.sch`` are the sources, edited in xschem or as text. The writer is gone.
     - ``make netlists`` netlists ``cells/*.sch`` directly
   * - R3-3
     - The slicer trim switched extra input fingers, so its reach followed the pair's overdrive and
       fell to 39.2 mV at ss and 27.3 mV at ff, worst of 20 seeds. It was not a current DAC.
     - Blocks the trim-range rows
     - A current-DAC trim inside each slicer, its sources biased from the preamp's output common
       mode, so that its reach at the pad follows the preamp. Each attempt is kept as a record file
       in ``doc/attempts`` (five for each reach row, the fifth met).
     - ``offset`` bench at every corner (rows trim_reach_up, trim_reach_down, offset_trimmed), met
       at tt, ss and ff
   * - R3-4
     - CI's CPU did not add up: tables made twice per corner, the flow queued last on one thread,
       and a layout fault that reran the whole flow came to about 290 core-minutes against 280.
     - Breaks the CI aim
     - Locked rows stand longest bench first. Each bench's CPU time is logged and stated per
       corner in the README. The flow and faults come with the parts they test. A store of tables
       shared by the ``model`` and ``lane`` benches was tried next and taken out again at the corners
       review (R4-1), because benches share no results.
     - Stage times in the CI log and the budget table in the README
   * - R3-5
     - A trim bit at half weight is absorbed by training, so a fault aimed at it fails no row.
     - Blocks the faults check
     - Every fault is run once by hand and seen to fail its row before it is committed.
     - Faults vref_upper_taps_reversed (row vref_monotonic) and vref_top_resistor_decade (row
       model_trained), each run by hand at tt, ss and ff with the row failing, and the signoff faults
       check in CI
   * - R3-6
     - A row missed after three attempts can stand at a release only with an out_of_reach entry
       naming three record files, and attempts kept as paragraphs of one note cannot be named.
     - Blocks the release
     - One record file per attempt, ``doc/attempts/ROW-N.md``.
     - ``signoff run --release``, not run yet
   * - R3-7
     - Matching matters beyond the preamp and slicers (Vref buffer offset, ZQ comparator and
       replica legs, even and odd delay lines), and no seeded run covered it.
     - Degrades the margins
     - Short fixed-seed runs with rows of the project's own at every corner.
     - ``mismatch`` bench at every corner (rows vref_buf_offset, zq_comp_offset, zq_leg_mismatch,
       dqs_line_skew). The first three are met since the Vref buffer and ZQ comparator fixes went
       into their leaves. dqs_line_skew misses after three attempts and is pending (design notes,
       "Mismatch beyond the receiver").
   * - R3-8
     - Six DQs' clock loads on the DQS path were capacitors, a listed departure that no release can
       carry.
     - Blocks the release
     - Seven stand-in loads of kit transistors, because no single capacitor follows the pins'
       charge over the corners. The ``clock_load`` bench holds their delay and edge to seven real
       DQs.
     - ``clock_load`` bench at every corner (rows clock_load_delay, clock_load_edge)
   * - R3-9
     - At ss the delayed DQS clock reached only 0.614 V of 0.665 V with a 42.5 ps 20-80 % edge under
       the byte's load, so the slicers reset and decided on a sagging clock.
     - Degrades the ss read margin
     - The delay line's last stage is sized for the byte's load (60 fF of wire and eight DQs). The
       DQS receiver's loads were widened too, because its outputs stopped short of the squaring
       threshold at ss.
     - ``clock_load`` bench at every corner (rows byte_clock_edge, byte_clock_swing), and the
       ``lane`` bench at ss

Review at the corners
---------------------

What had landed was read as a designer reads it: the leaves, the levels above, the lane, model and
table benches, the pending list, and the waveforms of a clean-clone CI run of commit 5e95a15 (51.9
minutes, SIGNOFF OPEN with 39 of 48 spec items). Two short single-thread decks checked Vref kickback
and the DQS line's supply sensitivity at ss, the trim table's deck was run at tt on eight mismatch
seeds outside the fixed set, and the logic bench on six cases of its own. R4-1 to R4-7 are repaired
here, and R4-8 to R4-10 wait until the specification is built, because each changes the architecture
and is reviewed before it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The ``model`` and ``lane`` benches took one set of tables per corner from a store in
       ``build/tables`` that the first of them wrote, so a figure could come from another bench's
       run. The store's key left out LANE_SEED, so a run by hand on another seed was handed seed 1's
       tables.
     - Makes figures untrue
     - The store is gone. Every ``model`` and ``lane`` run makes its own tables in its own run
       folder, and both benches print tables_cpu_s.
     - Every ``model`` and ``lane`` run of CI, each with its own tables run in its log
   * - R4-2
     - CI took 51.9 minutes on 8 cores with the store (spec 39.1, faults 10.5), and would pass an
       hour without it. The tables cost about 12 CPU minutes a corner, the read direction 3.8 to 4.9
       CPU s a bit and the write 2.5 to 2.7, and ``signoff run -j 6`` with benches that each started
       2 to 4 ngspice runs kept the load at 8 to 14 on 8 cores.
     - Breaks the CI ceiling of 45 minutes
     - The tables lost the vernier's placing run, skip failing Newton attempts in the Vref, leg
       and sigma decks, leave the slicers out of the channel deck, end each trim and sigma step once
       the slicer has decided, and run each sigma seed on its own. The deserialiser, the byte clock
       divider, the serialiser and the transmit clock generator have lean flops in place of the kit's,
       and the seven DQs' clock stand-ins are one instance. Every bench starts one ngspice run at a
       time, and CI gives signoff one bench a core.
     - tables_cpu_s printed by every ``model`` and ``lane`` run, lane_read_cpu_s_per_bit and
       lane_write_cpu_s_per_bit, and the stage and bench times that ``.ci/run`` logs (README, CPU
       budget). The clean-clone CI run of commit 351fb26 took 38.1 minutes with no store. In it the
       tables cost 313 to 330 CPU s a run, the read 1.85 to 2.59 and the write 0.93 to 1.12 CPU s a
       bit, so the write aim is met and the tables and the read at tt and ff are not.
   * - R4-3
     - At ss the pull-down's falling edge depends on the pattern. After a lone 1 it comes 22 ps
       early, after two or more ones 40 ps late, and a lone 1 reaches only 0.58 to 0.60 V. The write
       eye at the far end is 142 mV by 0.456 UI at ss against 220 mV by 0.768 UI at tt, because the
       interlock waits on loaded enables through 1- and 2-fin gates. The write row passes only
       because the bench receiver samples at the centre of the eye that it measures.
     - Degrades the write margin to near failure at ss
     - The interlock is taken from ``up_n`` and ``dn_n``, the NAND outputs ahead of the leg loads,
       so the NOR and inverter on the loaded enables are gone, and both pad edges follow the
       five-inverter data delay. The far-end edges at ss now spread 8.6 ps (falling) and 4.9 ps
       (rising) by run length, against 61.6 ps of falling-edge spread before.
     - Rows write_eye_height and write_eye_width (at least 100 mV and 0.55 UI) on the ``lane``
       bench at every corner. At ss the width row missed at 0.448 UI on a copy with the old
       pre-driver, and the height row missed at 52.9 mV on a copy with one pull-down leg in place
       of seven.
   * - R4-4
     - On four of eight seeds outside the fixed set (tt), the trim table's walk puts a slicer's
       threshold below 0.3 V beyond about code -10, down to -6 V on one, and on another the trim
       deck finds no operating point, so the ``model`` bench fails. The ``offset`` bench reports a
       reach search that never flips as its 200 mV window, so a runaway code passes the reach rows.
       The trim's full scale exceeds what the preamp's output can balance.
     - Breaks training and the model on parts that the fixed seeds do not draw
     - The preamp's tail is three times its reference instead of two, which widens its output
       swing and raises its gain to 2.07 at tt, and the trim's sign switches are 16 fins, so code
       15 plus the slicer's offset stays inside that swing at tt, ss and ff and at 0 C on the lane's
       seed. At the crossing of ff models with 0.665 V and 100 C (``make crossed``) one fixed seed
       still puts code +15 above the pad's high level; that is on the pending list. Every reach search of the ``offset`` bench decides at the pad's level on its side and
       bisects up to it, and a code that does not flip there fails the bench. The trim table's walk
       cuts every window at the pad's levels, searches a code again in wider windows when it lies
       past its window, and fails naming the code and the level. In the CI run of commit 940481d
       the reach is 55.4/54.0, 62.6/56.6 and 55.4/51.1 mV up/down at tt, ss and ff.
     - The project's row trim_inside_pad (codes outside the pad's levels, worst of 20 seeds) at
       every corner, 0 at tt, ss and ff. With the 20-fin switches the bench found 3 codes outside
       at tt (1 on the worst seed) and failed. ``make trim-codes`` runs all 31 codes of both
       slicers on the 20 seeds, one slicer at a time, to 0.1 mV, and ``make model-seeds`` runs the
       ``model`` bench at tt and ss on seeds 21 to 25; the datasheet gives both.
   * - R4-5
     - The Vref DAC's top (0.90 VDDQ) sits on the eye's top edge. In the ``model`` bench 11, 13 and
       10 of 32 slicer windows are clipped by it at tt, ss and ff, so training finds their top edges
       only by trim past the top code, and a negative buffer offset clips them further.
     - Degrades the read threshold margin
     - Ladder from 0.534 to 0.930 VDDQ (R1 4.42 kohm, R3 34.0 kohm, the same 400 ohm steps), and an
       lvt input pair in ``vref_buf``, because the slvt pair went into triode above 0.90 VDDQ. The
       buffer's error at code 63 is -2.3 to -3.8 mV. Training starts at code 33, nearest 0.74 VDDQ.
     - The project's row windows_clipped on the ``model`` bench at every corner. It counts the
       windows whose top edge lies above the threshold that the slicer reaches at code 63 and its
       trained trim, less 3.9 mV. The count is 0 at tt, ss and ff in the runs of commit 22e524c,
       with at least 16.4, 14.5 and 16.7 mV to spare (clip_headroom_mv). The same count taken from
       the slicer lines of the CI run of commit 88b3b5c is 8, 19 and 7. The ``vref_dac`` bench
       keeps the range and step rows (largest step 4.62 mV at ff).
   * - R4-6
     - The model samples at the mean of the even and odd slicers' instants, so it can neither show
       an even-to-odd skew nor train one.
     - Makes the model's timing optimistic
     - Separate even and odd sampling tables with each slicer's vernier flip, each referred to the
       pad at code 0/64 by the vernier with every slicer at the trim that nulls its offset and its
       data edges read at its own threshold. The model decides each slicer's bits at its own
       instant and checks both tables, and the budget rates each slicer at its own instant.
     - The project's rows sample_instant_even and sample_instant_odd on the ``lane`` bench at every
       corner: the model's instant at the trained DQS code against the lane's clock edge, each from
       the start at the pad of the bit of the slicer's DQS edge, within two fine steps. On a copy
       with the flip's sign slipped they missed at 3.43 and 5.69 steps at tt while every other lane
       row was met. The two slicers' instants lie about 2 ps apart, because the tables draw no
       mismatch on the DQS lines (R4-8), so a swap of the two tables stays under two steps in the
       lane. The unit tests of the model and of the comparison fail on swapped tables.
   * - R4-7
     - The lane's seed 1 needs no trim (+4.3 and -2.4 mV at tt against an offset sigma of 12.4 mV),
       so no transistor lane has run a nonzero trim code. On a seed with slicers at +13 and +19 mV
       the ``lane`` bench stops at ss, because the vernier runs at trim 0 with a sweep placed for
       seed 1. The lane's eye is taken around the mean of the two slicers' thresholds (210.3 mV by
       0.883 UI at ss) rather than at each slicer's own (204.9 mV by 0.867 UI at the odd slicer).
     - Leaves per-bit trim untested on transistors, and the eye slightly optimistic
     - The lane's seed is 100, whose slicers sit at -15.6 and +13.7 mV at tt (-13.7 and +13.3 at ss,
       -11.8 and +14.8 at ff), need trims of +2 and -2 to null them at every corner, and train to
       +2 and -1 at tt and ss and +1 and -2 at ff. The vernier runs each slicer at the trim that
       nulls its offset and reads its edges at that slicer's own threshold. The read eye is taken
       at each slicer's own trained threshold and the worse one is reported, and the lane saves the
       slicers' clocks, inputs and outputs in its run folder.
     - ``lane`` bench at every corner, every row met on seed 100 (0 errors in 264 read bits, worse
       eye 224.4, 214.8 and 233.3 mV by 0.891, 0.898 and 0.883 UI at tt, ss and ff), in runs by
       hand of the ``lane`` bench on commit e125e2b and again in the CI run of commit 940481d.
       ``make model-seeds`` runs the ``model`` bench on seeds 21 to 25 at tt and ss.
   * - R4-8
     - The even and odd DQS lines differ by up to 39.4 ps at ss on one seed pair, which cuts the
       deserialiser's half-UI capture slack from about 55 to about 25 ps at code 0/127. The lane and
       the tables draw no mismatch on the DQS path.
     - Can block the read row at ss on real parts
     - A fine code per line, trained per phase, with line mismatch drawn in the lane and the tables.
       Waits until the specification is built.
     - Row dqs_line_skew on the ``mismatch`` bench, missed and pending after three attempts
   * - R4-9
     - The DQS path holds about 4.5 UI of unregulated CMOS delay, 1.26 ps per mV of supply and 0.57
       ps per degree at ss, so held codes drift 0.46 UI over 0 to 100 C, and the budget's 1 ps rms
       jitter leaves supply noise out.
     - Makes the timing margin estimate optimistic, and fails the drift stretch row
     - A shorter insertion delay, a delay locked to the clock period or a regulated line supply,
       and supply noise in the budget. Waits until the specification is built.
     - Stretch row drift_held, measured by the ``model`` bench at every corner of CI
   * - R4-10
     - The agreement rows compare the model's pad eye (superposed pulse responses of the transistor
       channel) with the lane's pad eye, so the model's receiver (sampling instant, trim, offset) is
       never compared with transistors.
     - The agreement figures check superposition, not the model
     - A margin scan of the transistor lane, DQS and Vref codes stepped to the first errors, set
       beside the model's margins. Waits until the specification is built.
     - A margin scan make target, not built yet

Review at the wire-load study
-----------------------------

What had landed was read as a designer reads it: the changed leaves (tx_predrv, vref_dac, vref_buf,
rx_preamp, sa_slicer), the per-slicer sampling tables, the wire-load switch, the pending list and the
run folders of a clean-clone CI run of commit 72d742a (41.8 minutes, 241 CPU minutes, SIGNOFF OPEN with
47 of 54 spec items). Short single-thread decks checked the pre-driver at tt, ss and ff, the DQS
receiver with both delay lines at ss, and the preamp's operating point at ff and at ff, 0.665 V and
100 C. The logic bench ran on cases outside the project's set, and the ``model`` and ``lane`` benches
on mismatch seeds and a channel outside it. R5-4, R5-5, R5-7 and R5-8 are repaired here; R5-1 to R5-3
and R5-6 wait for the DQS clock and the wire-load study, which follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Some bench loads do not scale with the wire-load switch. The ``dqs_delay`` bench loads the
       line with a fixed 142 fF and clk_c with 0.4 fF, and the ``offset`` bench has a fixed 60 fF on
       Vref and no preamp-to-slicer route, so the 2x figures of ``make wire-study`` are not at the
       loads they name.
     - Makes figures untrue
     - Every bench load and route taken from the real next stage or the level above's estimate times
       cscale and wscale, with a test that fails on an unscaled bench capacitor; those that must not
       scale listed by name. Not built yet.
     - ``make wire-study`` and that test, not built yet
   * - R5-2
     - The DQS clock's narrow phase falls under 100 ps at high fine codes, where no row looks. At ss,
       tap 0, clk_even is high 147.6 ps and low 102.4 ps at fine 0 and low 96.5 ps at fine 127. The
       receiver adds 10.3 ps of duty error, the tap mux and output stage 11.4 ps and the line 5.7 ps,
       and at 2x the fine line loses its pulses.
     - Degrades a margin, blocks the wire-load study
     - Row dqs_no_runt over the whole fine run and at fine 127 on every tap, receiver duty within
       2 ps, rising and falling edges treated alike in the tap mux and switched loads. Not built yet.
     - ``dqs_delay`` bench at every corner, not built yet
   * - R5-3
     - The odd sampling table is the even line's curve moved by the odd vernier's instant at one
       code, the delay deck simulates the even line alone, and neither the tables nor the lane draw
       DQS-line mismatch, so sample_instant_even and sample_instant_odd cannot fail on a wrong odd
       table.
     - Makes the sampling rows untrue as checks
     - Both lines in the delay run with their byte loads and drawn mismatch, and sampling rows at
       fine 0 and 127 on the odd-minus-even instant. Not built yet.
     - Sampling rows on the ``lane`` bench, not built yet
   * - R5-4
     - The top trim codes ask for more than the preamp's output gives at a crossing inside the
       specification's range. At ff, 0.665 V and 100 C the slvt pair's output saturated at 209 mV
       with the pad at VDDQ, and seed 18's code +15 lay above the pad's high level. No row at the
       locked corners showed how close the top codes came: a row that does read 0.885 at ss on those
       leaves.
     - Blocks trim_inside_pad at a crossing the specification allows
     - Row trim_headroom on the ``offset`` bench (the preamp's output at a top code's threshold as a
       fraction of its output at the pad's edge, worst of 20 seeds, at most 0.7), seen failing on the
       old leaves at ss (0.885) and at ff, 0.665 V, 100 C (1.0). An lvt input pair with a 4x tail and
       2.1 kohm loads, and an 8-fin latch pair in the slicer, whose mismatch moved the top codes most.
     - ``offset`` bench at every corner: 0.605, 0.674 and 0.608 at tt, ss and ff (runs by hand on
       commit 4d3ac18); ``make crossed`` on the offset bench alone
   * - R5-5
     - With one slicer of a DQ far past the trim reach and its partner normal, the partner's count in
       the check run reads 11 to 255 errors at every odd bit-slip, and the bad slicer's own reads 0,
       while the bench's placement check passes. The checker took the word's even bits as the even
       slicer's.
     - Names the wrong slicer in the error report
     - Each checker lane takes its own slicer's bits by the parity of its byte's slip. Logic cases
       split_pair_a and split_pair_b put one slicer of four DQs a byte far off, every phase and sign,
       in both bytes and at both slip parities, and the bench checks that a slicer far outside its eye
       counts its own errors.
     - ``logic`` bench (15 cases); both new cases failed 8 of 117 checks each on the logic of commit
       72d742a
   * - R5-6
     - CI took 41.8 minutes and 241 CPU minutes on 8 cores, and the flow, about 40 CPU minutes, would
       take it past 45, and past 120 minutes on a 2-core machine.
     - Blocks the flow in CI
     - Less CPU in the tables, the read direction, ``dqs_delay`` and ``offset``, to the plan's budget
       table. In part: the write deck lets its step pass source corners closer than the step cap and
       takes a looser truncation tolerance (1.82 to 1.40 CPU s a bit at tt, run side by side), the
       ``mismatch`` bench finds its operating points by source stepping, ``clock_load`` starts 0.3 ns
       earlier, the logic bench is built at -O3 with the model's tap sums out of line, and the tables'
       ZQ ramp is half as long. The tables, the read direction, ``dqs_delay`` and ``offset`` are not at
       their budgets yet, and the trials that moved their figures are in the design notes.
     - ``.ci/run`` of commit a8bc5b0: 51.6 minutes (spec 34.0, faults 15.1), over the 45-minute limit
   * - R5-7
     - The ``model`` bench at ss on mismatch seed 58 stopped in its tables: the vernier's sweep lay
       wholly after the odd slicer's flip, so every decision was 1.
     - Stops the model bench on a seed the specification allows
     - The vernier's sweep placed per slicer around the instant that its residual and the pad's
       measured slope predict, and widened in bounded steps before it fails.
     - ``make model-seeds``, which now holds seed 58: run whole on commit 2681d97 (the leaves of commit
       72d742a, before the trim headroom change), 19 of 20 runs
       trained, seed 58 at ss among them; seed 25 at tt stopped on a flip where two neighbouring
       samples mix, which commit 0e8c0c9 reads, and that run alone then trained. The records for the
       datasheet come with the wire-load study, on the final leaves.
   * - R5-8
     - With the bench channel fitted to 6.5 dB at 4 GHz the tables stopped: the victim's step still
       moved 0.52 mV at the end of a fixed response length, and the model's channel memory was a
       fixed 25 UI.
     - Limits the characterisation to the specification's channel
     - The response length taken from the channel's measured settling, and the model's memory
       following it.
     - ``make lossy-channel`` fits the bench channel to 6.5 dB at 4 GHz and runs the ``lane`` bench
       at ss on it: run on commit 2681d97 (leaves of 72d742a), every row met, 0 errors in 264 read bits, read eye 174.3 mV
       by 0.844 UI, responses of 22 UI
