Design notes
============

Each note is a design failure met while building the slice, with its cause and the fix that was
kept. The figures name the run that showed them.

Channel
-------

Line impedance far from 40 ohm
   The first ladder put more internal inductance and dielectric capacitance in each section than
   the section's own L and C, so the line looked like about 58 ohm at low frequency. Each section
   now keeps 10 ps of its own delay, and ideal T lines carry the rest of the flight time.

Reflections at 4 GHz multiples
   Sections spread evenly along the line, with ideal lines of about 123 ps between them, reflected
   near 4, 8, 12 and 16 GHz (S11 up to -4 dB). The lossy sections now sit together, with the bulk
   delay at the two ends.

Timestep too small
   A negative capacitor appeared where each section's own dielectric capacitance was subtracted from
   its C, and the transient stopped at a zero time step. The mean over all sections is subtracted
   now, and ``benches/channel/fit.py`` refuses to write an element that is not positive.

Large shunt branches
   Dielectric poles shared out between sections put 34 ohm shunt branches in single sections and
   raised S11. Every section now has one dielectric pole at 5 GHz. S11 stays near -15.6 dB up to
   8 GHz in the ABCD model of ``fit.py``.

Incomplete inductive coupling
   ngspice warned about an incomplete set of K couplings while the two aggressors had none between
   them. They are coupled with k = 0.03.

Build
-----

Bus ports left floating
   xschem writes a bus pin as ``code[5],code[4],...`` on the ``.subckt`` line. ngspice reads that
   as one port name with no error and leaves the bits floating, so every node of the first DAC sat
   near 3 mV. The Makefile now splits such pins into one port per bit, and the leaves draw one pin
   per bit as well.

Vref DAC and buffer
-------------------

DC sweep stopped at ss
   A ``.dc`` sweep with ``floor()`` B-source bit drivers hit "timestep too small" between codes 42
   and 43. The bench now solves 64 separate operating points, with the bits set by ``alter``.

Readings too coarse
   ``echo`` of a vector prints six significant digits, too few for 4 mV steps read as fractions.
   The bench writes its readings with ``wrdata``.

Buffer error at the top code
   With 20 nm pair and mirror devices the buffer erred by -6.9 mV at ss, because the output PMOS
   has only 0.1 VDD of headroom there. A 40 nm pair and mirror and an output device at the mirror's
   current density bring the systematic error under 1.3 mV (``vref_dac`` bench, all corners). The
   degenerated output device that now meets the offset row (see "Vref buffer offset over one Vref
   step") takes 24 mV of that headroom, and the error at code 63 is -2.13 to -2.64 mV.

Buffer offset
   A 16-fin input pair gave an offset sigma of 10 mV over 20 seeds. With 128 fins it is 3.6 mV at
   tt (a scratch run of 20 fixed seeds, not a bench of the project). The pair is now 512 fins (see
   "Vref buffer offset over one Vref step").

Slow settling
   Scaling the pair moved the compensation zero below crossover (Cc = 240 fF, Rz = 5 kohm) and
   settling took 7 ns. Cc = 320 fF with Rz = 1 kohm settles in 4.7 ns at tt and 6.3 ns at ss. The
   larger buffer that meets the offset row settles in 9.6 and 12.8 ns with the same compensation.

Static DAC slowing the lane
   The transmission-gate tree and its two inverter rows held 276 MOSFETs. ngspice evaluates each
   of them at every Newton iteration of the read lane, although the code never moves during a read.
   No tap is below 0.53 VDDQ, so a lone PMOS passes every tap with at least 0.35 V of Vsg (about
   13 kohm for 2 fins at ss and 100 C). The tree is now PMOS only, gated by the code and by one
   inverter per bit, and the DAC holds 138 devices. In the ``vref_dac`` bench the steps moved by
   less than 1 uV and the settling time by at most 0.13 ns at tt, ss and ff. A 20 ns transient of
   the DAC alone at tt took 33 CPU s instead of 60 (a scratch run, not a bench of the project).

Buffer in triode above 0.90 VDDQ
   Raising the ladder's top from 0.90 to 0.93 VDDQ gained little at first, because the buffer's
   slvt input pair ran in triode there. In a scratch DC sweep of ``vref_buf`` alone (not a bench of
   the project) its error at 0.93 VDDQ in was -9.1, -9.0 and -11.1 mV at tt, ss and ff, and at ss
   with 0.92 VDDQ in the pair had only 58 mV across it. The pair is now lvt at the same 512 fins
   and 40 nm, whose larger gate-source voltage drops the tail and keeps the pair saturated. The
   same sweep gave -2.2, -3.7 and -2.3 mV at 0.93 VDDQ in, and the tail still holds 0.19 V at the
   bottom tap. A 1536-fin output device was tried too and dropped, because it moved the bottom
   tap's error to +5 mV at ss.

Windows clipped at the ladder's top
   With the top at 0.90 VDDQ, 8, 19 and 7 of the 32 slicer windows at tt, ss and ff lay above the
   threshold reached at code 63 with 3.9 mV taken off for the buffer's offset, the worst by 6.28 mV
   at ss (the slicer lines of the ``model`` bench in the CI run of commit 88b3b5c). The ladder now
   runs from 0.534 to 0.930 VDDQ in steps of 0.396/63 VDDQ (4.62 mV at ff), and training starts
   at code 33, near 0.74 VDDQ as before. No window is above the lowered top, with at least 14.5 mV
   to spare (``model`` bench at tt, ss and ff on commit 22e524c). With every drawn offset scaled
   by 0.9 and 1.1 in scratch runs of ``tb_train`` on those tables, the least headroom was 12.2 mV.
   The logic's own clip flag still marks DQ1's even slicer at ss, because it is set in the Vref
   sweep at trim 0, where that slicer's -19.6 mV offset leaves its window open at code 63. At its
   trained trim of +2 the window has 21.5 mV to spare.

Driver legs and pre-driver
--------------------------

Leg supplies floating
   The first leg netlist carried the comma-joined code bus on its port line, so ngspice read one
   node there and left vddq, vss and pad floating inside the leg. Every operating point failed and
   the currents read zero. The bus split in the Makefile fixed it.

Parsing broken by convergence notes
   At code 70 ngspice printed gmin-stepping notes into the middle of a printed value. The ``legs``
   bench writes every operating point with ``wrdata`` instead, and the shared runner now runs
   ngspice line-buffered.

Uneven pad edges
   The break-before-make interlock delayed only the pull-down turn-on, so the pad fell 11.6 ps later
   than it rose at tt. A five-inverter delay on the pull-down's data path cut the difference to
   4.8 ps at tt, 8.8 ps at ss and 2.3 ps at ff (``legs`` bench). It is still not balanced.

Falling edge set by the pattern
   The pull-down waited on ``pu_off``, a NOR of the loaded ``pu_on_a`` and ``pu_on_b`` through
   2-fin series PMOS, and the pull-up waited on ``pd_off`` from a 1-fin inverter on ``pd_on``.
   After a lone 1 the pull-up's enable had not reached its rail, so ``pu_off`` rose early, and
   after a run of ones it rose late. At ss the far-end falling edges after a lone 1 came 31.6 ps
   early and after three or more ones 30.0 ps late, and the write eye was 139.2 mV by 0.448 UI
   (write direction alone on the codes of the CI run of commit 88b3b5c). The interlock now takes
   ``up_n`` and ``dn_n``, the NAND outputs ahead of the leg loads, so both pad edges follow the
   five-inverter data delay and ``pd_on`` alone, and the NOR and the inverter are gone. The
   late-arriving ``dout_n`` moved to the top of the pull-down NAND's stack. In the same run at ss
   the falling edges spread 8.6 ps and the rising 4.9 ps by run length, and the eye is 221.5 mV
   by 0.808 UI. The write energy rose from 0.381 to 0.425 pJ/bit at ss, because the pad now stays
   low for its whole bit and the pull-up is on for its whole bit. On the ``legs`` bench the enables
   now leave 16, 12.5 and 10 ps between ``pd_on`` falling and ``pu_on_a`` rising, and 31, 24 and
   19.5 ps between ``pu_on_a`` falling and ``pd_on`` rising (ss, tt, ff), and the pad falls 4.6 to
   5.5 ps sooner after the data than it rises.

Code range
   One shared series resistor per leg would need about three times the code range to cover ss to
   ff. Each finger now carries its own resistor, scaled with its weight, so the code only covers
   the transistor spread: 65/64 at tt, 81/76 at ss and 53/54 at ff (pull-up/pull-down, ``legs``
   bench).

Preamp and slicer
-----------------

Latch hysteresis of 30 mV
   A NAND latch straight on the StrongARM outputs loaded them differently by state. Inverter
   buffers and a NOR latch took it out.

Lopsided trim ends
   Codes +15 and -15 gave +109 and -177 mV at the slicer, because one sign switch was driven by a
   weak inverter that dipped on tail kickback. Both sign polarities now come from matched
   inverters.

Offset at code 0
   Shared sign switches left the off side's leg nodes floating, and they dumped charge into the
   latch (-54 mV at code 0, an oversized first step). Each leg now has its own enable, a
   transmission gate with a pull-down, and its switch at the source.

Non-monotonic trim
   A switch at the leg's drain added capacitance to the selected side, which worked against the
   trim. The switch moved to the source side. A 1-fin enable gate dipped between codes 7 and 8, so
   the enable gates now scale with the bit weight.

Reach lost on back-to-back decisions
   2-fin precharge devices did not reset the latch within 105 ps, and the reach fell by 30 %.
   They are 8 fins now, and the ``offset`` bench precedes every decision with a real precharge.

Preamp start-up stuck on
   The start-up inverter of the constant-gm bias stayed on and injected current. A diode-connected
   start-up device releases once the bias is up.

Preamp gain spread with mismatch
   The bias reference and tail mirror ran in weak inversion, so a small threshold shift moved the
   current by about 20 % and the gain spread from 0.98 to 2.19 over seeds. Wider devices (reference
   128 fins, tail 256 fins) give 1.57 to 1.89 over 8 seeds, and 1.65 to 1.96 nominal over corners.

ss operating point
   The balanced latch gave a NaN operating point at ss. A nodeset starts every latch resolved,
   and ``rshunt`` holds the floating nodes of the off trim legs.

Trim reach short of 40 mV
   The first trim switched extra input fingers onto one side of the slicer, so its reach followed
   the input pair's overdrive and the preamp gain, and fell to 39.2 mV at ss and 27.3 mV at ff
   (worst of 20 seeds). It is now a current DAC in each slicer. Two banks of 2-fin sources
   (m = 8, 4, 2, 1) hang on dp and dm, each source in series with its trim_mag switch, and a 20-fin
   sign switch returns one bank to the tail (sign 0 selects dm and raises the threshold). The
   source gates are biased from the preamp's output common mode, tapped from inp and inm through
   100 kohm and pulled 77 % of the way to vdd by 15 kohm, with 100 fF against kickback. The
   nominal full scale is near 85 mV at the pad at every corner. The notes above on lopsided trim
   ends, the offset at code 0 and the non-monotonic trim concern the finger trim. The slicer went
   from 67 to 45 MOSFETs. Worst of 20 seeds and both slicers (``offset`` bench,
   ``signoff sim signoff/bocca_dq.toml offset --corner CORNER``):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Reach up (mV)
        - 68.0
        - 71.1
        - 66.4
      * - Reach down (mV)
        - 60.2
        - 63.3
        - 60.2
      * - Offset after trim (mV)
        - 5.6
        - 6.4
        - 5.6
      * - Offset before trim (mV)
        - 19.9
        - 19.1
        - 19.1
      * - Bench CPU time (s)
        - 486
        - 493
        - 517

Trim moved the wrong way
   The first DAC drew current from dp for positive codes and lowered the threshold, because current
   drawn from dp acts like a higher inp. The dm bank now serves positive codes.

Offset at code 0 from a shared DAC node
   One DAC node switched onto dp or dm loaded the selected side with its capacitance even at code
   0, and the threshold sat 22 mV below Vref (tt, nominal devices, scratch run). Each side now has
   its own bank, whose sources load dp and dm alike at every code, with the switches below the
   sources.

Trim too weak at a low bias
   With the source gates at 0.30 to 0.45 V, the sources turned on only after the tail node fell,
   and dp and dm discharge within about 8 ps at tt, so code 15 moved the threshold by under 3 mV
   (scratch runs). The bias now sits near the preamp's output common mode, as the input fingers'
   gates do.

Lopsided reach from the sign gates
   With trim_sign straight on one sign switch and a 2-fin inverter on the other, kickback through a
   32-fin switch pulled the inverter output from 0.74 to 0.55 V, and the nominal reach at tt was
   44.5 mV up against 63.3 mV down (scratch run). Matched 4-fin inverters drive both sign switches,
   and the nominal reach is now equal within 3 mV.

Bias node lifted above vdd
   With 20 fF on the bias node, each precharge edge of dp and dm lifted it to 0.756 V at ff, above
   vdd (scratch run). It carries 100 fF now.

Full scale set by the sign switch
   Widening the sign switches from 16 to 32 fins raised the nominal reach at tt from 69 to 107 mV
   (scratch runs), so each source, its switch and the sign switch set the current together, and
   the 20-fin sign switch sets the full scale. Variants in which the sources alone set the current
   were tried on nominal devices and not kept: 1-fin sources with 4-fin switches and 64-fin sign
   switches reached only 54 mV at tt once their junctions were counted, and a DAC with its own
   clocked foot, so that its current no longer lifts the tail node, made the first step 14.6 mV at
   tt. A bias from a diode and a resistor to vdd spread the nominal reach to 62, 79 and 48 mV at
   tt, ss and ff, against 82 to 88 mV for the tap from the preamp's common mode (nominal
   devices, scratch runs). The sign switch is now 16 fins, beside a preamp tail of three times its
   reference (see "Trim past the preamp's output" and "Trim ran past the pad at 0 C").

Gate-steered trials
   Two trials steered the sign through the source gates and shared each bit's source node between
   the two sides (a PMOS pass per bank, and a pair per bit with its gates at vdd and the preamp's
   common mode). At code 0 that node floated and put charge into one side, which moved the
   threshold by 14.6 and 17 mV at the pad (tt, nominal, scratch runs). The banks keep their own
   sources and switches.

Preamp loaded by the bias taps
   40 kohm taps in both slicers loaded each preamp output with 20 kohm, and the preamp gain at tt
   fell from 1.76 to 1.57 (``offset`` bench, first current DAC). The taps are 100 kohm now, and the
   gain was 1.68 at tt, 1.57 at ss and 1.87 at ff with the 2x tail (2.07 at tt with the 3x tail).

Slicer output late at ss
   The ``offset`` bench stopped at ss on a decision within microvolts of the threshold. The
   StrongARM resolved about 60 ps after the clock edge and the 2-fin NOR latch took 45 ps more, so
   q was still moving when it was read 110 ps after the decision. Junction geometry, added to the
   leaf netlists at the same time, slowed both. The output inverters and NOR latch are now 4 fins
   with 8-fin pull-ups, which cuts the latch's share from about 42 to 30 ps at ss (nominal devices,
   2 mV at the pad), and the bench reads each output about 150 ps after its decision, while the
   latch holds it through precharge.

Uneven trim steps
   The DAC draws current from one side only, so it also speeds the common discharge of dp and dm
   and shortens the integration. Its steps at the pad shrink from 9 to 13 mV next to code 0 to 2
   to 4 mV at the ends. Every code bisected to 1 mV (nominal devices at tt, ss and ff, and seeds 6
   and 18 at ss, scratch runs) gave a monotonic trim, and the worst offset after trim is 6.4 mV at
   ss. A DAC that steers each unit between dp and dm would keep the steps even.

Top codes beyond the preamp's range (open)
   The DAC's full scale plus the slicer's own offset can exceed the preamp's differential output of
   0.15 to 0.20 V, and then code +15 or -15 never flips the slicer (seed 4 at ff on the first
   current DAC, a scratch sweep to 300 mV). The ``offset`` bench counts such a search as its
   200 mV window, a lower bound, and prints how many there were (one of 80 at tt and at ff). Read
   training sees those codes as the end of the trim range. A preamp with a wider linear range would
   remove them.

Even and odd slicers interact
   One slicer's precharge edge moves the other's threshold by 1.5 to 2 mV at the pad, depending on
   its last decision. It is inside the trimmed-offset budget, and it is left as it is.

Trim past the preamp's output
   With 20-fin sign switches in the trim DAC, the ``offset`` bench with its searches bounded by the
   pad's levels found 3 codes whose threshold lay outside 0.341 to 0.700 V at tt (seed 2 odd +15,
   seed 4 even +15, seed 5 odd -15), and failed. The old 200 mV window had passed two of them as
   reach. In a scratch DC sweep of the nominal preamp its output could not go below -156 mV at tt,
   while code 15 needed about 135 mV at the slicer's input, so a slicer offset of about 20 mV on
   the same side left no pad level to balance it. The sign switches (M28 and M38) are now 12 fins,
   which sets the full scale. With 16 and 14 fins the fixed seeds passed at tt, but at 14 fins the
   even slicer of seed 25, outside the fixed set, did not flip at code -15 down to the pad's low
   level (scratch runs). Both slicers of that seed reach far both ways, which points at a preamp
   drawn with a low tail current, and the DAC's bias does not scale with the preamp's current. At
   12 fins that slicer flipped 113.3 mV below its untrimmed threshold.

Trim steps that do not rise at ss
   With the 12-fin switches, ``make trim-codes`` was stopped after seeds 1 to 15, 1 to 14 and 1 to
   16 at tt, ss and ff; at ss 8 steps between neighbouring codes were 0 mV or less, the lowest
   -1.20 mV. On the 3x preamp tail and 16-fin switches the whole run (commit e125e2b of the work
   branch) found 4 such steps at ss and none at tt or ff, the lowest -0.7 mV (seed 2's odd slicer
   from +14 to +15). All of them lie on odd slicers at codes beyond 11 in size, where the steps are
   about 1 mV. A step from +14 to +15 only adds the smallest source, so source mismatch cannot
   make it fall. Each odd decision starts from an operating point solved with the pad at the
   searched level, and one slicer's precharge moves the other's threshold by up to 2 mV (see "Even
   and odd slicers interact"), so the bench's start state is the likeliest cause; charge that the
   added source's node shares with the latch's input node when it switches in is another. The
   logic bench's table, made by the walk on seed 100 at tt, reads the even slicer's code +13 0.47
   mV below +12, inside the walk's resolution there (five bisection steps over a 14 mV window, 0.44
   mV). It is a listed miss of the tests and on the pending list. In ``make model-seeds`` the walk
   at tt and 0 C found seed 25's even slicer 3.8 mV higher at code -15 than at -14, more than the
   start state explains, so the largest codes may also lose current where the sign switch
   saturates; no bench separates the two yet. The next note separates them for the sweep. The walk
   still solves each decision's operating point at the searched levels. On the leaves of commit
   4d3ac18 the logic bench's table, made again by ``make logic-tables`` (commit b6082d9), rises at
   every code of both slicers, so the test is no longer a listed miss and the pending row is gone.

Sweep decisions started in Newton's latch state
   Each odd decision of the ``trim_codes`` bench started from an operating point solved with the
   pad at the searched level and both clocks high, so both latches were evaluating there, and
   Newton left each of them in either state or balanced, depending on the code. In scratch
   operating points of seed 17 at ss on the leaves of commit 72d742a, with the pad at one level
   47 mV above Vref, the odd latch started in one state at codes +13 and +14 and in the other at
   +15. The even latch sat balanced with both nodes near 0.33 V and resolved on the pad within the
   first 100 ps, so a pad step at t = 0 or 40 ps later sent it different ways and moved the odd
   slicer's thresholds by up to 1.5 mV (a first try that only fixed the pad's starting level).
   The bench now holds both latches resolved at the operating point (``.ic`` at the nodesets'
   values), starts the pad at the held slicer's level, steps it to the odd level at t = 0 and
   clocks and reads the walks one period (250 ps) later than the ``offset`` bench. The delay is
   needed because the preamp settles slowly: at ss its output was 0.48 mV from settled 125 ps
   after a 67 mV step at the pad, 0.13 mV after 250 ps and 0.04 mV after 375 ps (scratch decks of
   seed 17). Stepping the pad 125 ps later changed no threshold of seeds 17 and 20 by more than
   0.1 mV. On the leaves of 72d742a at ss, the four seeds of the falling steps (2, 15, 17 and 20,
   with the bench limited to them by a switch that was not committed) gave the same four steps
   again on the earlier bench, and none on the bench of commit 27f9045, whose smallest step was
   0.8 mV. Odd thresholds moved by up to 2.3 mV and even ones by at most 0.2 mV, so on these seeds
   the steps fell because of the bench's start state and not because of the DAC. The bench took
   1,592 CPU s for the four seeds against 1,207 s before. The whole run at ss on commit d293582,
   with the leaves of 4d3ac18, found no step of 0 mV or less. The datasheet gives its figures. The
   new preamp settles more slowly still: on those leaves, stepping the pad 125 ps later moved the
   odd thresholds of seeds 7 and 18 by up to 0.2 mV (a run of the same bench limited to those seeds
   by the uncommitted switch).

Trim reach after the change
   With the 12-fin switches the reach fell to 49.4/46.5, 51.4/48.8 and 49.0/43.4 mV up/down at tt,
   ss and ff (``offset`` bench on commit 3d33d33), inside the specification's
   40 mV and below the plan's 48 mV. The next note replaces that design.

Trim ran past the pad at 0 C
   The clean-clone CI run of commit 8268ee1 ended in SIGNOFF ERROR: the
   ``model`` bench's drift stage, which makes the tables again at 0 C, stopped on the lane's seed
   100 at tt with "trim code -11 of the even slicer (seed 100) puts its threshold below the pad's
   low level of 0.3410 V". That slicer sits 24 mV low, and its negative codes add to its offset.
   The preamp's constant-gm bias lowers its tail current at 0 C, so its output swing (tail current
   times load) falls, while the DAC's bias, tapped from the preamp's output common mode, rises
   towards vdd as that current falls. A scratch deck of the seed-100 circuit at tt and 0 C, taken
   from that run and bisected over the whole pad range at six codes, gave these thresholds from
   Vref (mV; "past" is below the pad's low level):

   .. list-table::
      :header-rows: 1

      * - Preamp tail, sign switch
        - Even -15 / -8 / 0 / +15
        - Odd -15 / 0 / +8 / +15
      * - 2x, 12 fins (as built)
        - past / -113.1 / -25.6 / +22.7
        - -40.9 / +17.8 / +76.2 / +98.5
      * - 2x, 10 fins
        - -166.0 / -87.0 / -25.8 / +18.5
        - -31.4 / +18.0 / +68.3 / +83.0
      * - 3x, 16 fins
        - -98.4 / -70.2 / -14.8 / +32.9
        - -46.8 / +16.1 / +69.7 / +89.0
      * - 4x, 16 fins
        - -76.6 / -60.2 / -10.4 / +36.1
        - -42.6 / +12.1 / +62.7 / +78.1

   A narrower switch only moves the cliff, and costs reach on the other side. A larger tail widens
   the preamp's swing and raises its gain, so the slicer's own offset refers to less at the pad
   and the trim grows more evenly. At 4x the ``offset`` bench at ff failed on fixed seed 18: its
   odd slicer's code +15 lay above the pad's high level (0.735 V) with 16 and with 20 fins, and
   both of its slicers reached over 100 mV up, because at high pad levels the input pair's drain
   falls below its gate less a threshold. The tail (M3 of ``rx_preamp``) is now three times the
   reference, 384 fins, and the sign switches are 16 fins. The preamp draws about 30 uA more and
   its gain is 2.07 at tt, against 1.68 before. The ``offset`` bench on the work tree of commit
   e125e2b, run by hand at each corner:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Reach up / down, worst (mV)
        - Offset before / after trim, worst (mV)
        - Codes outside the pad
      * - tt
        - 55.4 / 54.0
        - 17.6 / 4.1
        - 0
      * - ss
        - 62.6 / 56.6
        - 16.9 / 4.9
        - 0
      * - ff
        - 55.4 / 51.1
        - 16.9 / 4.9
        - 0

   The ``model`` bench then made its tables at 25 C and 0 C on seed 100 at tt and ss and trained
   with no failure.

Trim walk lost a code at ss and 0 C
   In the same CI run the drift stage at ss stopped with "trim code +8 of the odd slicer did not
   flip inside its window 0.5604 to 0.5744 V". Code +8 switches the DAC's largest source in and
   the three smaller ones out, and its step was more than 12 mV, past the walk's window, which
   reached 2.5 times the step before it or 12 mV ahead, whichever is more. A code whose bisection decided one way throughout its
   window is now searched again in a window past that side, overlapping the old one by 2 mV and
   twice as wide, cut at the pad's levels, at most four times. Only the decisions of its last
   window count, and a window cut at the pad's level that still does not flip fails naming the
   level, as before.

Top trim codes near the preamp's saturated output
   The ``offset`` bench now takes, for each seed and sign, the preamp's differential output at the
   threshold of code +15 or -15 as a fraction of its output with the pad at VDDQ or at the pad's low
   level (row trim_headroom, at most 0.7). On the leaves of commit 72d742a it read 0.885 at ss (seed
   18's odd slicer at +15, up reach 113.5 mV against 59.9 mV down) and 1.000 at ff, 0.665 V and 100
   C with R and C at 0.85, where seed 18's code +15 of both slicers lay above the pad's high level;
   a run at tt stopped after ten seeds had already read 0.741 (seed 4). Setting the delvtrand of
   single device groups of seed 18's odd slicer to zero (scratch runs of its seed deck at ss) showed
   the cause: with the latch pair M5 and M6 matched, its untrimmed offset went from +10.9 to -0.4 mV
   and its reach from 113/60 to 83/66 mV, while the trim sources, the input pair and the PMOS
   devices changed nothing. The latch pair's mismatch moves the top codes most, most likely because
   it is referred to the input through a gain that falls as the trim current grows. The latch pair
   is 8 fins now. That cut the reach by about a fifth, and the preamp supplies the rest of the
   margin: an lvt input pair, whose far side turns off with the pad near VDDQ where the slvt pair's
   stayed on, and a 4x tail with 2.1 kohm loads, which keeps the output common mode. The sign
   switches stay at 16 fins (18 fins read 0.717 at ss, 17 fins 0.694).

Degenerated preamp trials
   A preamp with its tail split in two and 400 or 500 ohm between the sources (lvt pair, a 5x tail
   in two halves, 2 kohm loads) kept its gain to a larger input in a scratch DC sweep (its output at
   the pad's edge divided by its gain rose from 113 to 139 mV at ss), but the ``offset`` bench at ss
   read worse headroom (0.98 on seed 18 at 400 ohm, a code outside the pad at 500 ohm) and a
   smallest reach of 82 mV up. The trim's full scale is set in the slicer, so a lower preamp gain
   only lengthened the reach at the pad. Its output common mode was also lower (0.484 V at ss
   against 0.513 V), which leaves the slicer's input pair less overdrive.
   Raising the DAC's bias resistor R3 from 15 to 30 kohm moved the reach by only a tenth, because
   the sources sit in strong inversion. The design keeps the single tail.

Nominal deck without an operating point at tt
   With the first trial of the new leaves the ``offset`` bench's nominal deck stopped at tt with no
   operating point (gmin stepping, source stepping and the transient start all failed). It now
   carries the same 1 Tohm shunt on every node as the seed decks, which left the gain, bandwidth and
   clock capacitance unchanged to the printed digit on the leaves that had converged.

Headroom deck without an operating point at tt
   The first headroom deck held both slicers in precharge, and its operating point failed at tt on
   seed 1. With the clock high and each latch started resolved by a nodeset, as in the seed decks,
   every level converged in about a second. On the leaves of commit 72d742a at ss the two decks gave
   the same worst fraction, 0.885, and agreed within 0.001 on all 80 top codes.

Lane
----

Transistor lane too slow to run
   The first read run of the whole lane cost about 5 CPU s per UI for the DQ part alone, so the
   read direction would have taken about 1 h 45 min per corner, and the write direction 28 CPU
   minutes. The kit's standard cells came from its extracted netlists, whose parasitic networks
   multiply the node count and force small time steps: 16 flops over 10 ns took 140 s of CPU
   extracted and 7 s from the kit's schematic view. The build now appends the schematic view of
   every standard cell that a leaf uses to the leaf's netlist, with the project's wire load on each
   inner net, the same treatment as the project's own leaves. The deserialiser bench then ran 3.4
   times faster with the same words.

No operating point
   The kit flops and the pre-driver's cross-coupled interlock left ngspice with no DC solution, or
   minutes of gmin stepping. Every lane transient starts from 0 V (``uic``) with the supplies ramped
   while the resets are held, and with ``.options klu``.

Timestep too small on the bench clock
   The write run stopped at node ck_t after 2 to 13 ns with a 4 or 5 ps maximum step. KLU and a
   2 ps maximum step cleared it. The cap is 5 ps again since the cause was found (see "Write deck
   stopped above a 2.5 ps step").

Far-end eye cut by the fold window
   The bench receiver folded the far-end waveform on a window fixed to the UI grid, which cut the
   eye and moved the centre. The window is now re-centred on the sampling instant until the centre
   stops moving.

Stand-in flops
   The behavioural stand-in flops had held nodes with no DC path (a singular matrix) and
   overlapping thresholds that let the divider race. They needed shunts and 0.3/0.7 VDD
   thresholds. The stand-ins are gone now that every leaf is drawn.

Read deck stopped above a 2 ps step
   The read deck stopped on "timestep too small" at static nets (drv_en, coarse0, rst) whenever
   its step cap was above 2 to 4 ps. A deck of the delay line alone and one of rx_clkdiv alone, both
   fed by a clean clock, failed the same way at 5 ps, while the DQ receiver without a clock ran. A
   1 fF wire load on every net, or 0.3 fF, let both through, which pointed at nets with almost no
   capacitance. The device lines carried no junction geometry, and BSIM-CMG takes the source and
   drain junction capacitance only from the instance's areas and perimeters (ASEJ, ADEJ, PSEJ,
   PDEJ), so the diffusion nodes between stacked devices in the kit flops held little more than
   their 0.15 fF wire load. The build now gives every device its junction geometry from its fin
   count (``spice/junctions.py``), and the read deck runs with a 5 ps cap. At 8 ps the fine-step
   deck still stopped, and so did the write deck at 5 ps until its word flops got the same geometry
   (see "Write deck stopped above a 2.5 ps step").

Read direction too slow
   The first read deck cost about 6.5 CPU s per bit, and the lane bench timed out at every corner.
   Each lever below was timed on the read deck at tt, on a short run of a few bits or on the whole
   lane, and the last column divides by eight bits a nanosecond, so it leaves out the searches and
   the start of each run. The machine carried other runs at the same time, so the figures are good
   to about 20 %.

   .. list-table::
      :header-rows: 1

      * - Lever
        - MOSFETs in the read deck
        - CPU s per simulated ns
        - CPU s per bit of simulated time
      * - As first built, 2 ps step cap
        - 4,289
        - 67
        - 8.4
      * - Read path only (no serialiser), parallel legs merged inside the leg leaves (``legs=N``)
        - 2,988
        - 50
        - 6.3
      * - Seven DQs' clock loads as ``dq_clock_load`` stand-ins
        - 2,426
        - 41
        - 5.1
      * - Junction geometry on every device, 5 ps step cap
        - 2,426
        - 23
        - 2.9
      * - DQS decoder shared by both lines, PMOS-only Vref tree, current-DAC slicer
        - 2,100
        - 15
        - 1.9

   With all of them, the whole read direction at tt took 809 CPU s for 296 bits (2.7 CPU s per bit):
   about 190 s of searches and 620 s for the 41 ns lane run (read.py run by hand with the corner's
   header, seed 1). The searches no longer run the lane itself: the DQS phase comes from the
   fine-step deck's edges and a deck of the pad, its ODT and the preamp. In the CI run on a clean
   clone of commit 1e2ade7, with eight runs on eight cores, the same direction took 3.84 CPU s per
   bit at tt, 3.34 at ss and 4.29 at ff, and the write direction 1.8 to 1.9. That missed the aim of
   2 CPU s per bit.

   The deserialiser and the byte clock divider then got lean flops (see "Kit flops too costly"), and
   the seven stand-ins became one instance (see "Seven stand-ins evaluated one by one"). The read deck
   went from 2,100 to 1,768 MOSFETs, and a copy run by hand at tt took 847 CPU s instead of 990. The
   ``lane`` bench (``SPICE_POOL=2``) gave 2.52 CPU s per bit for the read direction at tt on commit
   567ea05, against 3.08 before, and 1.78 at ss and 2.33 at ff on commit 645453a, which has the same
   netlists. The aim is still missed at tt and ff. Most of the rest sits in blocks left as they are:
   the two delay lines (768 MOSFETs, with eight of the kit's DFFLQNx1 flops), the driver legs and
   pre-driver (175), and the byte Vref with the seven preamp loads (202). A step cap above 5 ps
   would be the larger lever, and it is blocked by the failure below.

Read deck stops above a 5 ps step (open)
   A 6 ns stretch of the read deck at tt took 100.7 CPU s with a 20 ps cap against 138.6 with 5 ps,
   but the whole deck with the 20 ps cap stopped on "timestep too small" at 3.7 ns at tt and at
   0.33 ns at ff, during the supply ramp (copies of the deck run by hand). The step fell to
   2.5e-23 s without one converged Newton solution, at the same time point in every run. At ff none of
   these cleared it: 10 fF on every code net, the code nets driven through 1 milliohm, ``xmu=0.3``,
   Gear on the whole deck, and looser ``trtol``, ``itl4``, ``abstol`` and ``vntol`` on the DQS path.
   The net that ngspice names is not the cause, because it is named also when a source holds it. A
   cut-down deck fails as long as one ``dqs_delay`` is in it, also without its flops, with 1 Mohm
   bleeders or with the decoder outputs tied low, and a deck of the DQ side alone stopped too. No
   single node was found, and the read deck keeps its 5 ps cap.

Write deck stopped above a 2.5 ps step
   Copies of the write deck at tt with a 5 ps cap stopped on "timestep too small" after
   singular-matrix warnings inside a kit flop, first in ``ser_8to1``, then with that leaf's flops
   redrawn in ``tx_clkgen``, and at last in the bench's word flop. That flop is the kit's DFFHQNx1
   read from the kit's CDL, and ``write.py`` wrote it with no junction geometry and no wire load, so
   its stacked inner nodes held almost no charge, the cause already found in the read deck.
   ``word_flop()`` now gives its devices their junction geometry and each inner net the wire load.
   The whole 38.6 ns deck then ran with a 5 ps cap at tt, ss and ff, and at tt it took fewer Newton
   iterations with 5 ps (57,263) than with 2.5 ps (71,026) or 10 ps (60,174), so the cap is 5 ps.

Write direction over its CPU budget
   The write direction took 13.9 CPU minutes at tt in a CI run under load (2.67 CPU s per bit),
   against the 1.5 CPU s per bit of design review R4-2. With the flops of ``ser_8to1`` and
   ``tx_clkgen`` redrawn (see "Kit flops too costly") the write deck holds 747 MOSFETs instead of
   969, and with the 5 ps cap the ``lane`` bench gave 0.78 CPU s per bit at tt on commit 3bbf879
   (write direction alone, run build/sim/lane2_tt, on the tables of build/sim/model_tt through
   ``MODEL_TABLES``). Runs by hand on the same commit gave 0.54 at ss and 0.90 at ff. Every write
   row held, with 0 errors in 256 bits at tt and, by hand, at ss and ff, and 0.421 pJ/bit at tt. The
   far-end eye at tt is 213.1 mV by 0.768 UI (219.9 mV by 0.768 UI before, with the 2.5 ps cap).

Vref table sweep stopped
   The lane's ``.dc`` sweep of the DAC with ``floor()`` bit sources stopped at its second point once
   the tree was PMOS-only. The lane now runs the ``vref_dac`` bench's own sweep, one operating
   point a code.

Trim search outside its ramp
   The trim search's points at codes -8 and +8 and its ramp of +-70 mV were sized for the finger
   trim. The current DAC moves about 12 mV a step next to code 0, so code +8 never flipped inside
   the ramp. The search now uses codes -4, 0 and +4 on a ramp of +-90 mV.

Probe lines starved at ss
   The fine-step deck drove both probe lines from one DQS receiver, and at ss the pulses died in
   the lines after 2.5 ns. Each probe line now has its own receiver, as in ``dqs_path``.

Eye around the mean of the slicers' thresholds
   The read direction took its eye around the Vref buffer's output, between the two slicers'
   thresholds, so a slicer with an offset saw a smaller eye than the one reported. It now takes one
   eye at each slicer's own threshold, from the run's own tables at its trained trim, and the rows
   hold the worse height and the worse width. The model takes DQ0's eye the same way, so the
   agreement rows compare like with like. At ss on seed 1 the odd slicer's eye was 203.5 mV by
   0.867 UI against 213.6 mV by 0.906 UI at the even slicer's threshold.

Even and odd tables swapped, unseen on the lane
   The two slicers' sampling instants lie 1.7 to 2.2 ps apart, under one fine step, because the
   tables draw no mismatch on the DQS lines. With the two tables of the lane runs at tt and ss
   swapped by hand in the comparison, the sampling rows read 0.41 to 1.50 steps, under their limit
   of 2. The swap is caught by the unit tests of the model and of the comparison instead, and a
   slipped flip sign was caught by the rows at 3.43 and 5.69 steps at tt.

DQS receiver and delay line
---------------------------

No operating point
   Gmin and source stepping fail on the delay line (over 2,000 iterations), because the switched
   plates float when their switches are off. The plates have 1 Gohm bleeders to vss, and the
   ``dqs_delay`` bench starts from 0 V with a 200 ps supply ramp.

Fine line not monotonic
   The 0.15 fF wire load on each plate net was as large as a 0.15 fF unit plate, so single units
   were about 50 % stronger than merged segments. Each segment plate is now sized as eight unit
   plates including their wire loads (``8*C*cscale + 7*cwire``).

Rising and falling steps unequal
   An NMOS-only switch loads a rising node about twice as much as a falling one. Each unit is split
   into two half-units on a rising and falling node pair.

Slow output edges
   A 24-fin output stage gave 90 ps rise times into the 142 fF of a byte's clock load. Four 16-fin
   drivers behind 10 fins still took 51 ps at ss in the ``dqs_delay`` bench, and in the lane's runs
   at ss clk_even rose in 42.5 ps and peaked at 0.614 V, so the slicers reset and decided on a
   sagging clock. The output stage is now four 32-fin drivers behind 20 fins. Into the bench's
   142 fF the slowest 20-80 % edge is 19.3 ps at tt, 28.3 ps at ss and 14.2 ps at ff
   (``out_edge_ps``), and every plateau reaches its rail (``out_swing_shortfall_mv`` is 0). Into a
   byte's load as the lane first had it (60 fF of wire, one real DQ and six 6.1 fF stand-ins, fine
   code 64 on tap 1) the slowest clk_even edge at ss went from 40.7 to 23.2 ps, and it rose past
   vdd (scratch runs before and after, the first without junction areas).

Short pulses at code changes
   Measured over the whole fine sweep, the output's plateaus fell 9 mV short of the rails at ss,
   but only on pulses of 65 to 86 ps next to a large fine-code change. The output edge and swing are
   measured on the lead-in code, which now lasts 8 cycles.

Code settling in the bench
   The first edge after a fine change reads 2 to 6 ps late while the plates share charge. Once every
   device carried junction areas the pad-to-tap delay reached 479 ps at tt (code 95), and a 3-cycle
   hold left that code with no clean edge. The bench skips the first edge and holds each fine code
   4 cycles at tt and ff and 5 at ss, and each tap 6 cycles (8 at ss).

Large step into a segment
   With junction areas the unit steps grow along the code from 2.8 to 3.6 ps at ss, because the
   units all load the last four stages of the fine line, and a segment, built from the same 0.1 fF
   plates as 16 units, came to 16.3 unit steps. The step from code 63 to 64 was 4.86 ps at ss
   against the limit of 5 ps, and about the same with the decoded code from ideal sources (scratch
   run), so the shared decoder was not the cause. The segment plates now count 0.09 fF for each
   unit plate, and the largest step at ss is 3.62 ps.

Decoded code on a wrapped port line
   The fine decoder is its own leaf (``dqs_decode``), which the two lines of a byte share, so the
   two lines carry 894 MOSFETs instead of 1,108 (kit flops expanded). Its port line is too long for
   one netlist line, and xschem wrote the bus pin therm[15:1] comma-joined on the continuation line,
   which the build's comma split does not reach, so the code came out as one net. The decoded code
   is drawn as single-bit pins on both leaves.

Edge pairing after a lost pulse
   At ss a pulse lost in the coarse chain during a tap change shifted the bench's edge pairing by
   one period for taps 1 to 3, and the first ss run printed a false 38 ps step. Edges are now
   paired stage by stage.

Fine-code jumps
   A large fine-code jump while DQS runs can swallow a clock pulse (seen for 127 to 0). Training must
   step fine codes in small increments or flush the deserialisers after each write, which the plan's
   flush after every DQS code write covers.

DQS receiver stuck at ss
   In the ss lane, clk_c stopped toggling 1.25 ns after the start and the odd slicer never
   clocked, so every received word read 0. The receiver's 1-fin triode loads left its amplifier
   outputs between 0.13 and 0.28 V at ss, below the squaring inverters' threshold, and the keeper
   pair then held one side. With an ideal 20 ohm source at 4 GHz the outputs swung 0.13 to 0.28 V at
   ss and clk_t was high for only 35 % of the period (scratch deck of the receiver alone). 2-fin
   loads lift the swing to 0.22 to 0.58 V at ss, and the same deck gives clocks with 54 to 55 %
   high time at tt, ss and ff.

Clock generator, serialiser, divider and deserialiser
-----------------------------------------------------

ck4 inverted
   The ck4 chain of ``tx_clkgen`` had an odd number of inversions, so ck2 switched 56 ps before
   ck4_t rose and 13 bits in 64 came out wrong. The chain is even now.

Setup margin at ss
   ck2 and ck1 trailed ck4_t by 65 ps, which left little setup margin at ss. Four INVx2 stages in
   both ck4 chains bring them to about 20 ps after ck4_t (22 ps at ss).

Deserialiser word register racing
   rclk arrives about 138 ps after clk_even, which left about 7 ps before a shift register clocked on
   clk_odd changed. Both registers now shift on clk_even, and the even bit is captured on clk_odd.

Transmit bench over its time
   The first transmit deck with the kit's extracted cells ran past 30 minutes at ss. One serialiser
   copy with two reset releases, fewer words, fewer saved vectors and XSPICE launch flops bring it to
   about 4.5 minutes. The launch flops are XSPICE because a deck that instantiates a kit cell by name
   defines it before the leaves do, and ngspice then keeps that extracted definition for the leaves
   too, with only a warning.

ngspice control language
   ``v[a + b]`` reads as ``v[a] + b``, ``vector(n)`` holds 0 to n-1 rather than zeros, and
   ``linearize`` switches the current plot. Both clock decks were corrected for each.

Kit flops too costly
   The kit's DFFHQNx1 (24 MOSFETs) and DFFASRHQNx1 (32) buffer their own clock and carry clocked
   feedback stacks, and the deserialiser's 17 of them made a fifth of the read deck. The flops of
   ``deser_1to8``, ``rx_clkdiv``, ``ser_8to1`` and ``tx_clkgen`` are now drawn in the leaves as a
   transmission-gate master and slave, each latch held by a 1-fin keeper (12 MOSFETs). The flops of
   one clock share one complementary phase, and in ``tx_clkgen`` a NAND and a NOR take the place of
   the inverters, so that set and reset force both latches. The deserialiser went from 428 to 222
   MOSFETs, the divider from 138 to 72, the serialiser from 410 to 242 and the clock generator from
   192 to 138. ``clocks_rx`` gave 0 word errors in 64 bits at tt, ss and ff on the same word boundary
   as the kit's flops, and ``clocks_tx`` gave 0 word errors with an alignment shift under 0.06 ps
   (commit 3bbf879). The delay lines keep the kit's flops.

Divider reset released in the clock's high phase
   The first lean divider flop forced only its slave latch. The synchroniser releases the reset just
   after a rising edge of clk_even, while the masters follow D, so the open slave would have passed
   that value at once and moved rclk by a clk_even cycle (found on paper before any run). Reset now
   forces both latches, through a 6-fin NMOS on the master node and a 2-fin PMOS on the slave node,
   and ``clocks_rx`` gives the kit flops' word boundary at tt, ss and ff. rclk comes 7 to 16 ps
   earlier than with the kit's flops.

Dividers held in reset at ss
   In the first redrawn ``tx_clkgen`` the set flop's master NOR had two 2-fin PMOS in series. At ss
   and 100 C it could not overcome the slave's keeper, ``stop`` stayed near 0.6 V, ck1 never toggled,
   and the write run at ss failed with "too few ck1 edges". The series PMOS of that NOR and of the
   dividers' slave NORs have 4 fins now. A deck of ``tx_clkgen`` alone gave its first ck1 edge at
   2.76, 2.71 and 2.69 ns at ss, tt and ff, the same divide-by-4 phase as with the kit's flops.

Write eye lower at ss
   The lean flops give Q where the kit's gave QN, and the first redrawn serialiser restored the
   polarity with an INVx1 after the multiplexer, which then drove the INVx3 at dout. At ss dout
   switched in 9.6 and 8.3 ps instead of 13.6 and 12.5 ps, and the far-end eye fell from 142.1 to
   131.8 mV (by hand, 2.5 ps cap), because the pre-driver's pull-down edge follows the shape of dout
   at ss (design review R4-3). The two ck4 flops now give QN through 3-fin inverters, as the kit
   flop's output stage did, and the INVx1 is gone. dout switches in 13.5 and 12.5 ps at ss, and the
   ss eye is 139.2 mV by 0.448 UI with the 5 ps cap (by hand on commit 3bbf879).

ck4 duty cycle at ss (open)
   ck4_t is high for 115 ps at ss (46 %), so even and odd bits at dout differ in width by about
   20 ps. It is left for the next pass on ``tx_clkgen``.

Serialiser ck1 pin above its estimate
   ``clocks_tx`` measured the serialiser's ck1 pin at 1.68 fF at tt and 1.92 fF at ff with the lean
   flops (1.56 fF at tt before), while ``benches/clocks/ser.sp`` and ``write.py`` placed 1.5 fF for
   each of the other 15 serialisers on ck1. Both now place 2 fF, and ``clocks_tx`` at tt still gave 0
   word errors in 48 bits (run build/sim/clocks_tx_tt on main).

Byte clock loads
----------------

Stand-in larger than the real load
   The first stand-in for one DQ's clock load was 6.1 fF on clk_even and clk_odd (4.1 fF of slicer
   clock and 2 fF of deserialiser pins). The ``clock_load`` bench measures the charge that one real
   DQ draws through each pin over a clock edge, and found 5.02 fF at tt, so with seven stand-ins
   clk_even came 2.1 ps late and its edge 1.1 ps slow (first ``clock_load`` run at tt).

Capacitors cannot follow the corners
   The real pin draws 4.46 fF at ss, 5.02 fF at tt and 5.88 fF at ff, because most of it is gate
   charge above threshold. A capacitor of 5.02 fF put clk_even 1.49 ps late at ss and left its
   edge 1.94 ps fast at ff. A capacitor of 5.25 fF met tt (0.84 ps of delay, 0.80 ps of edge) but
   put clk_even 1.85 ps late at ss. No single value meets 1 ps at every corner, so the stand-in is
   now made of kit devices, which follow the corners as the real gates do. These runs used the
   leaves before junction areas and the resized delay line output stage.

Gate stand-in too fast
   Gate capacitors with the fins of the real pins (51 n, 35 p, sources and drains on the rails) left
   the edges 2.0 ps fast at tt and 2.8 ps at ss. The slicer tail drain and the deserialiser inverter
   output switch with the clock, and their Miller charge lands late in each edge, where a fixed gate
   adds none. Part of each stand-in is now an inverter into a small capacitor.

Stand-in refitted for the faster clock
   An inverter of 38 n and 26 p fins into 1 fF matched within 0.31 ps at tt and ss. Once the delay
   line's output stage was resized (clk_even edge 15 ps at tt, 23 ps at ss), the same stand-in left
   the falling edge 1.13 ps slow at ss. The inverter's PMOS went down to 14 fins into 3 fF, which
   balances the rising and falling edges, and the PMOS gate capacitor went up to 13 fins. Scratch
   runs of the bench's case B against its case A gave at most 0.29 ps of delay and 0.13 ps of edge
   error over tt, ss and ff.

No rclk edge to measure at ss
   rclk starts toggling only after the divider's reset and two clk_even edges, and at ss its first
   edge came 50 ps before the end of the run, so the bench stopped on the rclk pin charge. No row
   needs that charge, so the bench now prints that it was not measured and goes on.

Bench over its CPU time
   The first bench simulated 3.25 ns (6,000 devices in case A at 0.2 CPU s per time point) and took
   461 CPU s at tt. DQS now starts right after the supply ramp, and three periods are measured once
   the delay line has settled, which takes 2.1 ns and about 280 CPU s per corner.

Singular matrix in the stand-in at ff
   The ff lane stopped on "timestep too small" after 17.7 ns, with singular-matrix warnings at the
   inner drain node of a stand-in's gate-only NMOS, whose source and drain sit on vss. While its
   channel is off, that node has no path but through the junction, and the hand-written stand-in
   carried no junction geometry. Its devices now carry the geometry of ``spice/junctions.py``, and
   the ff read ran through (CI run on a clean clone of commit 1e2ade7).

Seven stand-ins evaluated one by one
   The seven ``dq_clock_load`` instances of the read deck sit on the same nets and carry the same
   waveforms, yet ngspice evaluated their 70 MOSFETs separately. One instance now carries
   ``dqs=7``, which multiplies every device and capacitor of the stand-in, and the ``clock_load``
   bench reads the count from that parameter and still requires seven. With the lean deserialiser
   and divider, one real DQ's clk_even pin draws 4.39, 4.97 and 5.84 fF at ss, tt and ff (4.4, 5.0
   and 5.8 fF before), and the stand-in was not refitted.

ZQ calibration
--------------

Whole-step error from two upward searches
   Searching up with the comparator straight and again with it swapped ends each search on the
   strongest code that is still too weak, so the sum of the two 6-bit codes lands up to a whole
   step weak, where the error budget allows half a step. The swapped search now runs on the code's
   complement, so it ends on the weakest code that is too strong, and the sum lands within half a
   step of the target (``zq`` bench at every corner).

Calibration seen as done at once
   A done flag held high from an earlier calibration was taken as finished in the clock after the
   sequencer started ZQ. Done and fail are one-clock pulses now, with fail raised beside done.

Logic
-----

Cell count over 8,000
   The first complete logic mapped to 8,810 cells. Settings moved from flip-flops to latches written
   while the word clock is low, the slicer store became a shifting queue with no hold multiplexers,
   medians are found bit by bit, and the even and odd trim searches share one datapath. It maps to
   7,474 cells (``make logic``).

Slip step failed on the transistor tables
   With the tables of the transistor runs, DQS centring settles on an eye that puts the DRAM's odd
   bits on the even slicer, and a slip of even values only could not align the words, so training
   failed at the slip step. The slip now takes every value from 0 to 15.

Bytes a word apart
   A marker of one repeated word finds each byte's slip only within a word, so the two bytes could
   still differ by a whole word. The marker is two words now, and the byte that arrives a word early
   gets a one-word delay in the gearbox (``logic`` cases skew_slip_a to skew_slip_c).

Per-bit trims left at 0
   The trim search moved by half the margin gap counted in Vref codes, as though one trim code were
   one Vref code. Near trim 0 one trim code moves the threshold by about 10 mV, two and a half Vref
   codes, so the search overshot and swung wider each step, and slicers with offsets of 20 mV kept
   trim 0 and sat up to 25 mV from their eye middles. The search now takes only the sign of the gap,
   doubling its step until the sign changes and then halving, and the worst trained slicer sits
   7.4 mV from its eye middle at tt (``model`` bench by hand on the tt tables), where the trim's
   first step of about 10 mV leaves 5.5 mV at best.

Slicer beyond reach not flagged
   Past trim -14 the trim moves the threshold by less than a Vref step, so -14 and -15 measured the
   same margin gap, and the search kept -14. The beyond-reach flag is set only at -15 or +15, so a
   slicer 105 mV off was trained as good. On equal gaps the search now keeps the trim nearer the null
   (``logic`` case offset_high).

Model and tables
----------------

Pads still settling after power-up
   The channel's step responses drifted with the pads' slow settling after the supply ramp. Each
   stepped copy of the channel is now read against a quiet copy in the same run.

Delay run lost an edge at a tap change
   A coarse tap change while edges are in the line can swallow one edge, so pad and clock edges
   paired in order went one period wrong. The strobe pauses before the first code, and each later
   code pairs its edges with the clock edge nearest the previous code's delay.

Trim thresholds shift with the other slicer
   The even slicer's threshold moved by 2.1 mV at tt when the odd slicer's input level was moved from
   50 mV above Vref to 50 mV below it, through kickback on the shared preamp. The trim table carries
   this error of up to about 2 mV, and it is left open.

Tables too costly
   The tables took 11.6 to 14.3 CPU minutes a corner (``model`` bench in the CI run of commit
   1e7fdae), and the ``model`` and ``lane`` benches each made them at every corner. Design review
   R4-2 asks for at most 4 CPU minutes. Fewer vernier samples (11 instead of 16) and delay-run
   periods (73 instead of 87 at tt) saved about 85 CPU s. Trim codes interpolated from fewer measured
   codes missed the full table by 2.6 to 6 mV and were not kept. A store in ``build/tables`` that let
   the two benches share one set of tables a corner was removed, because benches share no
   results, so every ``model`` and ``lane`` run makes its own tables.

   The decks were then cut one by one (the notes below). The ``model`` bench's tables at tt took
   490.2 CPU s on commit d58cb79 and 402.3 CPU s on commit 5b1dc53 (``SPICE_POOL=2 signoff sim ...
   model --corner tt``, runs build/sim/model_tt_base and model_tt_d), and 377.5 and 341.6 CPU s at ss
   and ff on commit 5b1dc53 (model_ss_d, model_ff_d). Other designs' runs shared the cores (load 3
   to 7), and one deck's CPU time moved by up to 30 % from one run to the next. The tables still
   cost more than 4 CPU minutes, and the delay run with the vernier (about 200 CPU s) and the trim
   walk (about 100 CPU s) remain the bulk.

   .. list-table::
      :header-rows: 1

      * - Table at tt
        - model_tt_base (CPU s)
        - model_tt_d (CPU s)
      * - Sample
        - 255.1
        - 219.3
      * - Trim
        - 101.6
        - 97.7
      * - Offset sigma
        - 41.0
        - 39.7
      * - Vref
        - 33.3
        - 5.8
      * - ZQ
        - 25.9
        - 10.0
      * - Channel
        - 21.1
        - 19.6
      * - Legs
        - 11.8
        - 10.0
      * - All
        - 490.2
        - 402.3

   The channel deck no longer carries the seeded slicers behind its preamps, which moved its pulse
   responses by at most 2 uV. The ZQ trip points came from a coarse ramp of 8 strobes and a fine
   ramp of 20 strobes at the ``zq`` bench's slope (0.2 mV a strobe), and at tt they lay within one
   strobe of the bench's (+1.136 against +1.117 mV). Once the ZQ comparator filtered its sense input
   (5 ns), the coarse ramp outran the filter and its decisions never reached 1 (run
   build/sim/model_tt_drift on main), so the tables take the trip points on the ``zq`` bench's own
   deck again. Between the two runs at tt the trim table moved
   by at most one last bisection step (0.44 mV) and the sample table by 0.19 ps. Both gave 0
   training failures, an eye of 226.56 mV by 0.891 UI and a timing margin of 0.770 UI.
   threshold_error_mv went from 7.44 to 6.47 mV, because the slicers that set it trained to other
   trims on the slightly shifted sample table.

Operating points by gmin stepping
   ngspice's direct Newton attempt failed at every Vref code, in the leg run and at every trim and
   sigma transient, and dynamic gmin stepping then took about 750 iterations a Vref code. The Vref
   sweep and the leg run now go straight to source stepping (``noopiter gminsteps=0``). By hand at
   tt the Vref sweep took 5.0 CPU s instead of 33.3, with levels within 2.6 uV, and the leg currents
   moved by at most 0.009 %. On the trim and sigma decks source stepping moved thresholds by up to
   4.5 mV and four sigma offsets by one 4 mV step, because it settles the slicers' latches in other
   balanced states, from which each decision starts. Spice3 gmin stepping (``gminsteps=10``) moved
   them as much. Those two decks therefore keep dynamic gmin stepping and skip only the direct
   attempt (``noopiter``). Note that the trim and offset figures depend by several mV on the state
   that the solver finds.

Trim walk failed at 0 C
   With the direct Newton attempt skipped, the trim walk failed at 0 C on the tt models, in the
   ``model`` bench's drift stage (run build/sim/model_tt_drift on main). The even slicer's threshold
   at trim +15 came out below that of code +14 less the walk's 2 mV window, and the walk stopped on
   "every decision is 1, so the threshold lies outside 0.623197 to 0.634352". The same deck with the
   direct Newton attempt gave +15 at 0.6271 V, above +14 at 0.6227 V. The SR latch's starting state,
   which the operating point sets, moves a threshold by about 2 mV. The trim deck keeps the direct
   Newton attempt again, at about 40 CPU s more at tt (101.6 against 60.6 CPU s for the 0 C deck run
   by hand), and the sigma deck, whose windows do not walk, still skips it.

Trim and sigma transients ran on after the decision
   Every bisection step of the trim walk and the sigma deck simulated the offset bench's whole
   412 ps, although the even slicer's output latch had settled by 292 to 343 ps at tt. Each step now
   pauses on two ``stop when`` breakpoints, one for each outcome, once the even slicer's latch nodes
   have split beyond 0.9 and 0.1 VDD and its outputs agree with them, never before 292 ps. A step
   whose breakpoints never fire runs on and is read at 410 ps as before. At tt the trim walk took
   113,211 Newton iterations against 138,751, with every one of its 316 decisions the same (decks of
   commits 3be6d62 and 0409ea7 run side by side by hand). At ss one decision at trim +11 came out the
   other way, which moved the even slicer's thresholds at +11 to +15 by 0.32 to 0.44 mV, one last
   bisection step.

Eight sigma seeds in one circuit
   The sigma deck bisected eight seeds' preamps and slicers in one circuit, so each seed took every
   other seed's time steps and gmin steps. Each seed now runs on its own (18.9 against 25.4 CPU s at
   tt, same decisions). At ss four of the sixteen offsets moved by one 4 mV bisection step and the
   sigma from 10.88 to 10.64 mV, the same with and without the breakpoints above, so the split and not
   the early end moved them. The move is the table's own resolution and was kept.

Trim windows predicted from the codes before
   Narrower windows placed from the two codes before, widening on a miss, were replayed on the
   recorded decisions of run model_tt_d. The steps between neighbouring codes scatter by about 2 mV
   about their trend, so a linear prediction missed by up to 5.1 mV, and with both slicers sharing
   each transient the windows took 145 to 180 transients against the walk's 158. None was built.

Vernier placed from the delay run
   A short run of the delay line at the vernier's own code (24.7 CPU s at tt) placed the vernier. It
   is now placed from the delay run's delay at that code and starts after the delay run. Without the
   strobe's pause, each swept clock edge is the one nearest that delay after its pad edge. A sweep
   that started at the fourth strobe edge moved the byte clock's mean by 0.3 ps (model_tt_b),
   because that edge still passed the line 2.8 ps late at tt. The sweep starts at the fifth edge,
   and the run ends about 0.2 ns after the last decision it reads and fails if it ends sooner.

Merged clock load in the delay run
   The eight ``dq_clock_load`` stand-ins on the delay run's line were tried as one instance with
   every device and capacitor at m = 8. At tt the delays moved by up to 0.4 ps, but at ff the two
   measured edges at code 3/0 came out 3.7 ps apart (model_ff_c and a scratch run), where the eight
   separate stand-ins give 503.92 ps and pass the settled check. The stand-ins are kept apart. The
   strobe now pauses after one period instead of three.

Table figures not settled in the time step (open)
   With a 7 ps cap instead of 5 ps, a scratch copy of the former placing run at tt gave 470.7 ps
   at code 0/64 instead of 465.6 ps, and the trim deck with a 4 ps cap instead of 2 ps moved
   thresholds by up to 5 mV. A larger cap is therefore no way to cheaper tables, and no run has
   shown that the caps in use settle these figures.

CI over its time with the drift stage
   A clean-clone CI run of commit 91b9534 ran the drift stage in the ``model`` bench at every corner,
   which made four more sets of tables (23 CPU minutes at tt, 12 to 13 at ss and ff), with ``signoff
   run -j 5``. The machine stayed at a load of 11 to 13 on eight cores, and that run was stopped after
   44 minutes, with the short benches and the faults still to come. The stage then ran outside CI
   while the tables and the lanes were cut. It runs in every ``model`` bench run again, at every
   corner of CI, where signoff now runs one bench a core and each bench one ngspice at a time. These
   notes record no CI time with the stage back in place.

Slicer faults broke the trim walk
   Two slips tried as the planted circuit fault of the model (the trim's sign switch gated by the
   wrong signal, and a trim resistor tied to ground) stopped the tables run instead of failing its
   row. With a trim that hardly moves the threshold, the trim table's walk lost the threshold behind
   its 2 mV window and ended on "every decision is 0/1". The fault that was kept (a ladder resistor
   ten times its value in the Vref DAC) fails training at every corner. The walk still fails hard on
   such a slicer, which is the right outcome for a broken trim but not a measured one.

Sampling instant from the mean of the slicers
   The tables wrote one ``sample`` table, the line's delay moved to the mean of the even and odd
   instants at code 0/64, so the model decided both slicers' bits at one instant and could neither
   show nor train an even-to-odd skew. Each slicer now has its own table (``sample_even`` and
   ``sample_odd``) with its vernier flip, and the model decides each slicer's bits at its own
   instant. It checks that each table rises with the fine code, that the two lie within half a UI
   of each other and that each flip lies within a quarter UI of its clock edge.

Vernier flip moved by the slicer's offset
   The vernier ran both slicers at trim 0 and read the data edges where the pad crossed Vref. Each
   slicer meets edges of one polarity only, so a slicer whose threshold sits 30 mV from Vref flips
   about 3.3 ps early or late on a 9 mV/ps edge. The 22 ps sweep placed for seed 1 then lost the
   flip on a seed with slicers at +13.3 and +19.3 mV ("every decision is 1" at ss). The vernier now
   runs each slicer at the trim whose threshold lies nearest Vref and reads its edges at that
   slicer's own threshold. An offset beyond the trim reach fails with its own message. On that
   seed at ss it ran the slicers at trims -1 and -2 and found flips of -3.2 and -4.8 ps (run on
   commit fa9bc90).

Drift
-----

DQS delay moves half a UI from 0 to 100 C at ss
   With the codes trained at one end of 0 to 100 C held while the model ran on the tables of the
   other end, tt and ff gave no errors but ss gave 33,866 errors in 2,097,152 bits (``model`` bench
   in a clean-clone CI run of commit 91b9534, stopped after its model benches had finished). At a
   held fine code the sampling instant moved from 556 ps at 0 C to 615 ps at 100 C, against the eye
   centre at 559 ps: 57 ps, or 0.46 UI. At tt the same shift is 48 ps. A held DQS
   code does not survive the whole range at ss. The stretch row drift_held stays pending.
   Tracking the line's temperature (a replica line or periodic DQS retraining) is not built.

More held errors at ss on the raised ladder
   After the Vref ladder's top was raised, drift_held at ss rose from 31,998 to 100,418 errors in
   2,097,152 bits (``model`` bench on commit 22e524c). Of them 99,977 come from the codes trained
   at 0 C held at 100 C, over all eight DQs of byte 0, whose DQS code trained at 0/59 instead of
   0/58, one fine step further onto the eye's edge once the line has drifted. The ladder was not
   changed for it, because the cause is the DQS path's drift (design review R4-9).

Mismatch beyond the receiver
----------------------------

Vref buffer offset over one Vref step
   Over ten seeds the buffer's offset reached 7.1 to 7.3 mV (``mismatch`` bench by hand at tt, ss
   and ff), against one Vref step (3.9 mV), about one sigma of its input pair. Four times the fins in
   the pair and mirror alone left 4.8 mV at ss, because the offset without mismatch moved to -1.4 mV
   (``doc/attempts/vref_buf_offset-1.md``). Attempt 2, now in the ``vref_buf`` leaf (commit 6ae4e14),
   also grows the output device M7 from 192 to 768 fins, back to the mirror's current density, with
   400 ohm (R5) at its source and 1 kohm at each mirror source, and keeps the tail M2 at 48 fins. An
   earlier version of this note named the tail instead of M7. The ``mismatch`` bench
   (``SPICE_POOL=2 signoff sim``) gives 2.704, 3.699 and 2.579 mV at tt, ss and ff, so the row is met
   with 0.2 mV to spare at ss.

   The leaf holds 2,926 fins against 814. In the ``vref_dac`` bench the full-scale step settles to
   1 mV in 9.58, 12.81 and 6.69 ns at tt, ss and ff (4.69, 6.61 and 3.29 ns before), inside the
   architecture's 20 ns, and the rising step overshoots by 6.5 to 8.0 mV, because the larger gates
   and the degenerated output device leave less phase margin. The error at code 63 grew to -2.13,
   -2.37 and -2.64 mV, and every ``vref_dac`` row stays met. The ``model`` bench's clipped-window row,
   which leaves 3.9 mV at the top for this offset, was not rerun with the new leaf on branch
   h-mismatch. With eight receivers strobed on the Vref net at ss, the kickback stayed at 0.63 mV rms
   (scratch deck build/kick/kick.py, ss only, because the deck found no operating point at tt or ff
   on the earlier leaf).

ZQ comparator offset left after swap averaging
   After swap averaging the comparator left 0.9 to 1.1 % of resistance error over 20 seeded
   comparators, against the plan's 0.5 %. Without mismatch it left 0.3 to 0.6 %, an error common to
   both swap states that averaging cannot remove. The sense input is now filtered as the reference
   is (10 kohm and 500 fF), which removes the common error, and the swap switches have 16 fins
   instead of 4 (``zq_comp`` leaf, commit 6ae4e14, from ``doc/attempts/zq_comp_offset-2.md``). The
   ``mismatch`` bench gives 0.112, 0.118 and 0.064 % at tt, ss and ff, and zq_leg_mismatch stays at
   0.167 to 0.247 %. On the ``zq`` bench's ramp both swap states now trip +1.069, +1.261 and
   +0.680 mV above VDDQ/2, the filter's lag, which the swap cancels, so the offset handed to the
   model is 0 at every corner. The PU code at the low resistor end moved by two at ss and ff, and
   the driver and ODT rows stay met. A scratch deck at ss (build/kick/settle.py) stepped the pin by
   40 mV and strobed the nominal comparator 32 ns later, the logic's wait. It decided rightly 0.5 and
   1 mV from VDDQ/2 and wrongly at 0.1 and 0.2 mV, as the filter's residue of about 0.3 mV predicts,
   which is under one code step. The calibration logic has not been run against the transistor
   comparator.

Even and odd DQS lines skewed
   One seed pair gave 16.3, 39.4 and 10.8 ps between the even and odd lines at tt, ss and ff,
   against the plan's 3 ps. Keeping mismatch on the 3-fin inverters of the fine line alone gave 15.8
   of the 16.3 ps at tt, and the skew grows with the fine code. On a copy, four times the fine line's
   fins gave 8.96, 18.35 and 5.91 ps at tt, ss and ff, and two larger versions stopped the bench before
   it measured (``doc/attempts/dqs_line_skew-1.md`` to ``-3.md``). At that rate sizing alone would need
   about 170 times the fins, so the next step is a fine code for each line, trained on its own. The row
   stays pending after three attempts.

Merged legs drawn as one finger
   ``measure/mismatch.py`` read a multiplier written as ``m={legs}`` as 1, so a merged leg's fingers
   would have been drawn with the spread of a single finger. The ``mismatch`` bench writes the
   multipliers out as numbers before drawing, and ``draw`` now refuses a multiplier that is not a
   number. The offset bench and the lane draw only the preamp and slicers, which carry no such
   multiplier.

Wire loads doubled
------------------

DQS fine line loses its pulses at ss (open)
   In the first ``make wire-study`` run (commit 639c3ea) the ``dqs_delay`` bench at ss with every wire
   load doubled stopped with "tap 0 lost 108 edges against the DQS pair". The receiver's ``clk_t``
   kept every edge, but the end of the fine line (``f34``) had none once the fine code was high (from
   36 ns of the fine run and 31 ns of the taps run, when the fine code steps to 127), while at fine
   code 0 its pulses were 135 to 148 ps wide. The 34 loaded 3-fin stages narrow the pulse at each
   stage, and at 1x the line's output already had only 1.5 ps above the 100 ps bar at ss. A scratch
   trial with every fine stage at 4 fins instead of 3 (``signoff sim`` of the ``dqs_delay`` bench at
   ss on a copy of commit 898e36d, not committed) kept every edge at 2x, with a largest step of 3.80
   ps and a range of 952.7 ps, but its output's least high time was 98.27 ps, under the 100 ps bar;
   at 1x the same trial gave 2.64 ps, 808.7 ps and 101.5 ps, as before. The least high time is most likely set
   after the fine line, and that stage comes next.

Delay table fitted at 1x
   The ``lane`` bench at tt with doubled wire loads stopped in its model stage with "the delays at
   code 3/127 spread over 20.38 ps". The byte clock's pulses stayed 171 to 174 ps high there, so the
   line itself was sound; the line is 14 to 18 % slower at 2x (371 to 1119 ps against 326 to 950 ps),
   and the table's fixed hold times (``HOLD``, ``FINE_EXIT``) let it keep edges that the next fine-code
   change reached. At ss the run stopped on "no clock edge within 62.5 ps of 727.7 ps after the pad
   edge", because the table predicts each code's delay from the one before scaled by delays fitted at
   tt. Both should come from what the run measures; not done yet.

Crossed corners
---------------

Transmit deck has no operating point at ss and 0 C
   ``make crossed`` found no operating point for the ``clocks_tx`` deck at ss, 0.665 V and 0 C
   (slow_cold), because the latches of the kit's flops in ``ser_8to1`` left a singular matrix. Both
   clock decks now start with every node at 0 V (``uic``), as the lane decks do, with the supplies,
   the asserted reset and any word source that starts high ramped over the first 0.5 ns. The first
   reset release, the words and every window moved later by whole clock cycles (1 ns in ``ser.sp``,
   0.5 ns in ``deser.sp``), so the divider phase and the word grid keep their relation to the
   release, and the half-swing level of the checks comes from the supply's final value. On commit
   f2cd162 both decks gave 0 word errors at tt, ss and ff and at slow_cold, fast_hot_low,
   ss_passives_low and ff_passives_high (the crossings run with the options of ``make
   crossed``).

Divider phase differs between the clock_load runs at ss_passives_low (open)
   In ``CROSSED_JOBS=5 make crossed`` on the lean leaves (started on commit 1dca3dc), the
   ``clock_load`` bench stopped at ss, 0.665 V and 100 C with R and C at 0.85 on "no partner within
   2.5e-10 s of the event at 1.941e-09 s". Its run with eight real DQs gave rclk's first edge at
   1.94 ns and its run with the stand-ins at 1.69 ns, one clk_even period apart, with identical
   clk_even edges. The bench releases the divider's reset at 0.55 ns while clk_even still carries 26 to
   44 ps runts from the start of DQS (at 0.33 and 0.62 ns), and the likely cause is that the lean
   divider takes or misses such a runt depending on its load. No run has confirmed it yet. The old
   kit-flop divider passed this crossing, and the locked corners pass. In the crossed run started on
   2026-12-21 at 09:15 (leaves of commit 9f329a3) the bench ran at this crossing and met its rows.
   Nothing in the bench or its leaves was changed for that, so the runt may still decide the
   divider's phase under another load; the pending row went, because nothing fails under it.

Clock capacitance deck had no operating point at slow_cold
   In the same run the ``offset`` bench stopped at slow_cold in its nominal deck, whose second AC
   run (the slicer's clock capacitance, both slicers evaluating) found no operating point with the
   pad at Vref: gmin stepping, source stepping and the transient start all failed. Both evaluating
   latches then sit near their balance point. The deck now holds the pad 50 mV above Vref for the
   two clock measurements and puts it back for the supply-current run. The ``offset`` bench run
   again by hand at slow_cold on commit 363725d met every row (reach 50.5 mV up and 46.0 mV down,
   4.9 mV after trim, no code outside the pad's levels) and gave a clock capacitance of 3.55 fF.

Trim past the pad's high level at fast_hot_low (open)
   In the same run the ``offset`` bench at ff, 0.665 V and 100 C with R and C at 0.85 found code +15
   of both slicers of fixed seed 18 above the pad's high level (0.665 V); their up reach passed 162
   and 174 mV, while the other seeds reached 68 to 113 mV up and 59 to 84 mV down. The up reach
   exceeds the down reach on 37 of the 40 slicers, so the preamp compresses at high pad levels
   there, most likely because with the hot, fast tail current and the low supply the input pair's
   drain falls towards its gate less a threshold when the pad is high; no run has probed that node
   yet. Seed 18's odd slicer failed the same way at ff with the 4x tail. The locked corners meet
   the row. A tail current that falls at low supply, or a load that leaves the pair more headroom,
   would be the next trial; it is on the pending list.

Launch flops fired during the supply ramp
   ck1 is held high in reset, so it rose with the ramped supply, and the bench's XSPICE launch flops
   launched word 0 on that edge. idd_ser_8to1_ua then rose from 68.19 to 72.96 uA at tt. The launch
   flops are now held in the PHY reset, as the logic is, and the figure is 69.45 uA. The rest of the
   difference comes from the serialiser's registers, which power up holding ones and shift them out
   before the first word.

Probe serialiser measured while it flushed
   The spare serialiser's pin charge changes from one probe cycle to the next until its registers
   have flushed the zeros at its data pins (2.92e-16 C on ck4_c in the second cycle and 3.63e-16 C
   from the third on, a scratch deck of the probe alone at tt). The windows now fall in the third
   cycle, so ``cin_ser_ck4_c_ff`` reads 0.519 fF at tt instead of 0.417 fF (commit f2cd162, before
   the lean serialiser), and both ck4 pins stay below the 2 fF and 3 fF that each serialiser adds to
   the ck4 spine in the decks.

Runt pre-driver pulse at ss and 100 C
   The ``legs`` bench printed a pre-driver edge of 392 ps at ss, against 18 to 23 ps elsewhere,
   because the first pulse of ``pu_on_a``, a lone 1, never reached 80 % of VDD. It was first read
   as the edge measure pairing crossings of different pulses, but the runt was real. The pull-up
   turned on only after ``pd_on`` had fallen and ``pd_off`` had risen through a 1-fin inverter,
   and turned off at once, so a lone 1 got a pulse shortened by the whole interlock. It is the
   pattern dependence above. With the interlock on ``up_n`` and ``dn_n`` the edge is 26.5 ps and
   the pull-up's enable is high for 83 ps of a lone 1 at ss (``legs`` bench).

Lane on trained codes
---------------------

Write stopped at ff
   With the calibrated codes 53/53 at ff the write direction stopped on "timestep too small" in the
   VDDQ source's branch 3.26 ns into the run. The search's codes of the earlier lane had not shown it.
   The write deck integrates with Gear now, at the same number of time points.

Read stopped at ff
   On ODT code 53 the read direction stopped on "timestep too small" at a static code net 35 ns into
   the run. The code nets had nothing on them but the gates of off devices behind 1 kohm. Each
   register output now carries 1 fF of wire. Gear was tried on the read deck too, and was stopped
   unfinished after more CPU time than a whole read takes with the trapezoidal rule.

Lane timed out at ss and ff
   A lane run now makes the model's tables (about 10 minutes) before its read direction (about 20),
   and two runs by hand at ss and ff stopped at the bench's 30-minute limit on a machine loaded by
   other runs. The limit is 45 minutes now. In the CI run of commit 1e7fdae the lane took 32.1
   minutes at ff.

Error counts and the bit-slip
-----------------------------

Counts on the partner slicer after an odd slip
   With one slicer of a DQ far past the trim reach and its partner normal, the check run put the bad
   slicer's errors (51 to 255) in the partner's count and 0 in the bad slicer's own, in each byte whose
   slip was odd (5 and 7). The bytes with an even slip (2 and 8) read right, and the earlier cases put
   both slicers of a DQ past the reach, so no case had shown it. The checker took the word's even bits
   as the even slicer's, but an odd slip puts the odd slicer's bits there. Each checker lane now takes
   its own slicer's bits by the parity of the byte's slip. On the logic of commit 72d742a the ``logic``
   cases split_pair_a and split_pair_b failed 8 of 117 checks each (the bench of commit 265f932, one
   run per case by hand on the tt tables), and on commit 265f932 the ``logic`` bench passed all 15
   cases (``signoff sim signoff/bocca_dq.toml logic``). The logic maps to 7,508 cells (``make logic``).

Slicer past the reach left unflagged on the new trim table
   On the tables of the new preamp and slicer (``make logic-tables`` at tt), the case logic_offset_high
   failed one check: DQ 5's even slicer, 105 mV high against a trim that reaches 65.5 mV down, trained
   to trim -14 and was not flagged. The table's last step, from -14 to -15, is 0.84 mV, under one Vref
   step, so the noise in a measured edge can make -14's gap the smaller one, and the flag asked for the
   best trim to sit at the rail. The trim search now also remembers a rail whose margins still point
   outwards by more than a step, and flags the slicer from that too.

Tables on further seeds and channels
------------------------------------

Vernier sweep missed a slicer that flips late
   The ``model`` bench at ss on seed 58 stopped in its tables with "the vernier does not flip cleanly:
   every decision is 1, so the threshold lies outside 1.40037e-12 to 2.24301e-11" (run
   build/seed58_ss_before on commit 72d742a). That range is the sweep's offsets with their sign turned,
   as the flip search took them. The even slicer's sweep ran from -22.4 to -1.4 ps of its clock edge,
   where the sweeps of other seeds run, and the slicer caught every edge in it. Both slicers shared one
   fixed window of 22 ps, placed for the flips of seed 1 (-17 to +5 ps of the even clock's expected
   edge). It landed 5.4 ps early, because the byte's clock lags the line alone by 4.4 ps and the slicer
   sat 6.19 mV below Vref (1.7 ps on the toggling pad's 3.7 mV/ps), and this slicer catches edges until
   about 1 ps before its clock edge, where the seeds that passed flip 1 to 13 ps before it.

   Each slicer's sweep is now placed on its own, 10 ps either side of the instant at which its data
   edge crosses its own threshold at its clock edge. The instant comes from the strobe's flight on the
   delay run, the line's delay at the vernier's code (an input for each slicer, today both from the
   delay run's one line), the toggling DQ's flight to the middle of its swing and the slicer's residual
   over the pad's slope there. A sweep that catches every edge or none is run again past that side,
   aimed less the amount by which the last sweep missed its aim, at most twice, and its runs are read
   together. A flip beyond that fails, naming the slicer, its sweep and the side. On commit e274dff the
   bench trained seed 58 at ss with no second sweep (run build/seed58_ss): the even slicer flips at
   -1.4 ps over a sweep of -15.7 to +5.4 ps, the odd at -6.6 ps over -13.9 to +6.0 ps.

Toggling DQ crosses the middle early
   The first version of that placement took the DQ's flight from the lone step's half-swing crossing
   (813.4 ps at ss), and its sweeps landed 11.2 and 10.5 ps early at ss on seed 58 and 9.5 and 9.1 ps
   early at tt (scratch runs build/seed58_ss_first and build/model_tt_first, not committed). A DQ that
   toggles every UI never reaches its levels, so it crosses the middle of its swing sooner, 806.6 ps
   after launch at ss. Seed 58's even sweep was run again there and found its flip at +0.2 ps from 22
   samples. The flight now comes from the toggling pattern built on the victim's pulse response
   (806.7 ps at ss), and the sweeps land 2 to 5 ps early, the lag of the byte's clock behind the line
   alone, which only the vernier itself measures.

Odd slicer's launch read on a rounding edge
   The vernier paired each odd-slicer pad edge, half a period off the strobe's launch grid, with its
   launch by rounding its time less 0.8 ns to whole periods. Those edges sit on the rounding edge, so a
   strobe flight under 0.8 ns would have put the odd slicer's flight a period out. A test vernier whose
   strobe flight was exactly 0.8 ns showed it in the new sweep's aim. The odd edges are now taken a UI
   back before rounding.

Channel responses cut at a fixed length
   The channel table took every response over a fixed 3 ns, and the model's memory followed from the
   3,000 points (25 UI). On a channel fitted to 6.5 dB at 4 GHz the victim's step still moved 0.52 mV
   over the last 0.3 ns at ss (design review R5-8), and the tables stopped. The channel deck now runs
   until every stepped copy moves at most 0.5 mV over 0.3 ns at two checks a UI apart, and fails past
   64 UI. A window check can't see an echo that has not come back, so the checks start once the
   victim's first echo can have reached the pad, three flights after the step. The table carries the
   length (``response_ui``), and the model (one UI more of memory), the budget and the table reader
   check every response against it. The responses came out 22 UI long at tt and ss (runs
   build/model_tt and build/seed58_ss on commit e274dff, and every run of ``make model-seeds``).

   The deck paused at every check, and each pause added time points (962 to 4.375 ns at tt, against
   925 to 4.52 ns for the fixed deck). It now pauses until the victim arrives and then from the first
   echo on. Run by hand side by side at tt, that deck took 2,160 Newton iterations and 924 time points,
   and the fixed deck of commit 72d742a 2,162 and 925.

Lossier channel at the settling limit (open)
   On the channel fitted to 6.5 dB (``make lossy-channel`` on commit 2681d97, run build/lossy/lane at
   ss) the responses also came out 22 UI long, with the second check at 0.499 mV over 0.3 ns. The step
   there still creeps by about 0.5 mV per 0.3 ns, and the check bounds that rate, not the tail beyond
   the length. The ``lane`` bench met every row on that channel, with a read eye of 174.3 mV by 0.844 UI
   against the datasheet's 214.8 mV by 0.898 UI at ss on the specification's channel.

Two neighbouring vernier samples mixed
   In ``make model-seeds`` on commit 2681d97 the ``model`` bench at tt on seed 25 stopped with "the odd
   slicer: the vernier does not flip cleanly: a 0 at 7.74368e-12 lies above a 1 at 6.82207e-12" (run
   build/seeds/seed25_tt). The odd slicer missed the edge 7.74 ps before its clock edge, caught the
   next one 6.82 ps before it, and missed every later edge. Why it caught that edge was not probed. The
   swept offsets also scatter by about 0.7 ps about their 2 ps steps (seed 58 at ss). The flip now lies
   halfway between the earliest edge missed and the latest edge caught wherever at most two samples
   mix, and a wider mix fails. Run again alone on commit 0e8c0c9 (run build/seed25_tt), the bench read
   the same decisions, put the odd slicer's flip at -7.3 ps and trained seed 25 at tt with a timing
   margin of 0.774 UI. The other runs of the target were not repeated on that commit.

Held codes erred once at tt on seed 23 (open)
   In the same ``make model-seeds`` run the codes that seed 23 trained at 0 C and tt (DQS 0/60 and 0/59)
   made one error in 2,097,152 bits on the 100 C tables, where the earlier run of the target on commit
   e125e2b made none on any seed at tt. At ss every seed failed drift_held, as seed 100 does. The cause
   was not probed. Most likely the held DQS code sits on the edge of the 100 C eye (the DQS path's
   drift, design review R4-9).

Lane timed out at tt and ff in a loaded CI run
   The clean-clone ``.ci/run`` of commit 1aa2663 ended in SIGNOFF ERROR: the ``lane`` bench at tt and at
   ff had not finished after its 45 minutes, while every other bench finished and met its rows. For the
   first half hour of that run three ``model`` runs of ``make model-seeds`` shared the eight cores with
   CI's eight benches. The tables took 451 CPU s at ss against 362 s in the CI run of commit 940481d,
   and the read direction 3.41 CPU s a bit at ss against 2.33. A run of the lane by hand at ss on the
   same leaves, beside other runs, took 2.85 CPU s a bit and 41 minutes of wall time. The lane's
   time-out is 60 minutes now and the model bench's 50, so that a slow machine gives the lane's
   figures rather than an error. The cost of the read direction belongs to design review finding R5-6.
   Run by hand at tt and ff on commit 728c4ee, two lanes side by side, the read direction met its rows
   (0 errors in 264 bits, eyes 221.5 mV by 0.883 UI and 240.0 mV by 0.898 UI) in 17.4 and 20.1
   minutes, 3.53 and 4.07 CPU s a bit, against 2.92 and 3.30 on the earlier leaves.

Trim walk moved by an operating point taken out
   The trim deck begins with an operating point that only reads the supply and Vref. A copy that read
   both from their sources instead was run by hand at tt beside the deck of run build/me/lane_tt on
   main (leaves of commit 728c4ee). Both made the same decisions up to the second step of code +1,
   where that step's operating point differed in its last digits (Vref's branch current -1.08 against
   -1.60 pA) and the even slicer's outputs settled 25 ps later. From there the thresholds of codes -5
   to -15 and +8 to +15 moved by up to 2.3 mV, beyond the 0.5 mV of the last bisection step. Why an
   earlier analysis changes a later operating point was not probed. A 3 ps step cap moved the
   thresholds by up to 3.9 mV and Gear integration by up to 3.7 mV, while codes -3 to +1 kept theirs
   in all three runs. The trim deck keeps its operating point, its 2 ps cap and trapezoidal
   integration. The sigma decks read the supply and Vref from the sources (commit 23ad509), and every
   sigma decision came out the same at tt and ss (runs build/ctrim/model_tt and build/ctrim/model_ss),
   although at ss some read levels differed in their last digits.

ZQ trip run at a longer step cap
   The ZQ trip deck with a 10 ps step cap instead of 5 ps stopped at 22.5 ns on "Timestep too small
   ... trouble with node sense", and with 20 or 50 ps at the first strobe, also with Gear integration
   (by hand at tt). The tables' ZQ run keeps the 5 ps cap and covers half the bench's ramp instead, 40
   strobes from 5 mV below to 3 mV above VDDQ/2 (commit 19ce949). By hand at tt it took 11.2 against
   23.0 CPU s. The trips came out at +1.031 against +1.069 mV at tt and +1.222 against +1.261 mV at ss
   (runs build/ctrim/model_tt and build/ctrim/model_ss), and at +0.647 against +0.680 mV at ff by hand,
   each within a fifth of a strobe, and zq_offset stayed 0.

Delay run and vernier still costly (open)
   The delay run and the vernier took 110.0 and 142.4 CPU s at tt in the ``lane`` run on commit
   728c4ee, which shared the cores with other runs (run build/me/lane_tt on main), and 81.4 and
   93.4 CPU s when the same decks were run again by hand at a lower load. The delay run spends 53
   periods on its 14 measured edges at tt, most of them to let the measured edges leave the line
   before the next code. The vernier spends 2.5 of its 5.3 ns before its first swept clock edge, on
   the power-up, the strobe's flight, the line and the first four strobe edges. Every corner of a PWL
   source is a breakpoint, after which ngspice cuts the step to a tenth of the one before, so the
   strobe's corners, and in the vernier the DQ's, add many time points.

   The levers below were tried at tt on copies of the decks run by hand, the fifth also in the
   ``model`` bench at tt, ss and ff and in the ``lane`` bench at tt (commit be71f22, ``SPICE_POOL=1
   signoff sim signoff/bocca_dq.toml model --corner ...`` and ``... lane --corner tt``, runs
   build/csample/model_tt, model_ss, model_ff and lane_tt), against the runs on main named above and build/me/lane_ss, lane_ff and
   model_ss. None was kept, because each moved a figure by more than 1 ps. Note that a vernier flip
   is read halfway between a caught and a missed edge 2 ps apart, so any change of the time steps can
   move a sampling instant by up to about 2 ps when a swept edge lies near the flip.

   .. list-table::
      :header-rows: 1

      * - Lever
        - Result
      * - Strobe from a behavioural source, which sets no breakpoints (delay run, first 5 ns)
        - 16 % fewer time points, but the clock edges moved by -0.1 to +2.0 ps edge by edge
      * - Gear integration (delay run, first 5 ns)
        - 19 % more time points, and the clock edges came 1.5 to 4.2 ps later (the pad edges 0.3 to
          0.6 ps)
      * - Eight clock-load stand-ins as one at m = 8 (delay run)
        - Delays within 0.25 ps, but at ff the same change failed before (see "Merged clock load in
          the delay run")
      * - Decoded fine code from the bench through 1 kohm instead of ``dqs_decode`` (vernier)
        - 8 % fewer MOSFETs, but the byte clock came 1.7 ps earlier
      * - DQ from a behavioural source (vernier)
        - 14 % fewer time points and 10 % fewer Newton iterations (101.8 against 116.7 CPU s, the
          two decks side by side), but the sample tables moved by up to 2.15 ps
      * - Sweep from the fourth strobe edge, with the DQ from a behavioural source (vernier)
        - The even slicer's sampling instant moved by 1.75 ps

   The DQ's corners slide by 2 ps a period against the strobe's, so they cut the step near the byte
   clock's edges at another phase in every period. With the DQ from a behavioural source the eleven
   swept clock edges of the tt vernier spread over 0.5 ps instead of 1.3 ps (clk_even) and 1.4 ps
   (clk_odd), which is the scatter of the swept offsets seen in "Two neighbouring vernier samples
   mixed". The byte clock came out 0.8 to 0.9 ps later at tt, 0.4 to 0.5 ps at ss and 0.4 to 0.9 ps
   at ff, and the sample tables moved by -0.39 and -0.15 ps at tt, +2.15 and -0.02 ps at ss and
   +0.06 and +1.54 ps at ff (even and odd slicer). At ss the even slicer missed an edge 0.43 ps
   before its clock edge on main and caught one 0.78 ps before it in the trial, so both put its flip
   within the same 0.35 ps, and they read it 1.6 ps apart. The model then trained
   byte 0's DQS at 0/38 instead of 0/39 at ss, where drift_held, open, came out at 85,237 errors
   instead of 35,762. The other rows of the ``model`` bench were met at every corner. At tt the
   ``lane`` bench's sample_instant rows went from 0.25 to 0.68 fine steps, because the lane's read
   deck still sends its data from PWL sources. Its clock edge stayed 184.7 ps after the bit's start
   within a DQS period, while the model's moved from 185.2 to 186.2 ps. The vernier and the read deck
   would have to change together. A behavioural ``pwl()`` also carries its last slope on past its
   last point (a DQ left on a falling edge reached -17 V by the end of a trial run), so such a source
   must end on a point that holds its last level.

Legs deck's source stepping failed at ff
   The ``mismatch`` bench finds its operating points by source stepping with KLU (commit 13913f5). On
   the replica and driver legs deck at ff, source stepping failed and ngspice fell back to a transient
   operating point, which took 1,416 iterations and 51 CPU s (run build/csmall/mismatch_ff_after). Its
   leg currents lay within 0.003 % of those of dynamic gmin stepping, which took 213 iterations and
   7 CPU s on the same deck by hand. Why source stepping fails there was not probed. The legs deck now
   keeps dynamic gmin stepping with KLU, and the Vref buffer, ZQ comparator and code table decks,
   which solved at tt, ss and ff, keep source stepping.

Model's tap sums would not compile in Icarus
   To cut the logic bench's CPU, the model's tap sums moved into a function that Verilator keeps out
   of line, with the line history and the tap tables passed as ``const ref`` arrays. Icarus 13 then
   stopped on the function's port list ("Syntax error in task/function port declaration"), and the 25
   tests that compile the model in Icarus errored, because Icarus takes no reference or unpacked-array
   arguments and no outputs from a function. The out-of-line port list is now given under ``ifdef
   VERILATOR`` only, with the ports named as the module's arrays, so both simulators compile the same
   body (commit 70b4862). The logic bench's 15 case logs, tb_train at tt, ss and ff and tb_hold at tt
   came out the same as on commit 62df4ef, apart from Verilator's own timing lines and file paths.

Read deck and vernier from behavioural sources
   The lane's read deck sent its DQ, both aggressors and the strobe, and the tables' vernier its DQ
   and strobe, from B-sources with ``pwl(time, ...)`` on the same 42 ps edges and levels, which set
   no breakpoints (commit a5f2413). The lane bench at tt and ff and the model bench at ss were run with
   ``SPICE_POOL=1 signoff sim signoff/bocca_dq.toml lane --corner tt`` and the like (runs
   build/cbreak/lane_tt, lane_ff and model_ss) and compared with build/me/lane_tt, lane_ff and
   model_ss on main. Every row that was met before was met again. The read deck kept 8,962 instead
   of 10,915 time points at tt and 9,100 instead of 11,188 at ff, and the read direction took 3.35
   and 3.76 CPU s a bit against 3.53 and 4.07, under other loads. A 9 ns copy of the tt read deck run
   by hand beside its original took 9,789 against 10,796 Newton iterations and 224 against 231 CPU s.
   The tt vernier, the two decks run by hand one after the other at a similar load, took 88.1
   against 112.1 CPU s, with 1,140 against 1,635 time points and 5,439 against 6,976 Newton
   iterations.

   The change was taken out again, because the two decks did not move together. The vernier's
   swept clock edges came 1.2 to 1.4 ps later on average at tt and 0.9 to 1.1 ps later at ff, while
   in the 9 ns copy of the read deck, at the same code, they came 0.7 ps later. The sample tables
   moved by +1.75 and +1.47 ps at tt, +2.10 and +1.81 ps at ss and +2.39 and +1.86 ps at ff (even and
   odd slicer), and by +0.14 and +0.20 ps in the 0 C tables at ss. The model then trained byte 0's DQS
   at 0/52 instead of 0/53 at tt, and at 0/38 instead of 0/39 at ss and ff. At tt the sample_instant
   rows went from 0.25 to 0.58 (even) and 0.56 (odd) fine steps, and model_agrees_height from 1.29 to
   1.55 %. At ff they came out at 0.46 and 0.32 fine steps (build/me/lane_ff holds no rows to compare).
   At ss drift_held, open, came out at 112,850 errors instead of 35,762. The read eyes, errors and
   energy moved by less than 0.4 % at tt and ff.

   The tt vernier run again with a 1 ps step cap put its swept clock edges 5.7 ps earlier than the PWL
   deck at 5 ps and 7.0 ps earlier than the behavioural one, and the eleven swept edges spread over 0.2
   to 0.3 ps, against 1.4 to 1.6 ps (PWL) and 0.9 to 1.0 ps (behavioural). The 5 ps cap thus delays the
   vernier's byte clock by several picoseconds, and the behavioural sources moved it away from the
   finer run, not towards it. The read deck was not run with a finer cap. The decks keep their PWL
   sources.

CI past 45 minutes (open)
   The clean-clone ``.ci/run`` of commit a8bc5b0 took 51.6 minutes on eight cores: 2.5 for the build and
   tests, 34.0 for the spec check and 15.1 for the planted faults. signoff ran the model fault's tt and
   ss runs side by side and its ff run after them, 7.2 to 7.8 minutes each, nearly all of it the
   tables (465 to 477 CPU s a run at the corners, unchanged by the cuts so far). The lane at ff ended the
   spec check after 33.3 minutes, of which the read took 19.0. The write, ``mismatch``, ``clock_load``,
   logic, offset-sigma and ZQ runs cost 5 to 55 % less CPU than before (commits 19ce949 to 950d563, each measured
   against the old run side by side), but the faults' wall time follows the tables alone.
   The tables and the read direction are the next cuts (design review R5-6).
