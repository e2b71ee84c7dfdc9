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
   current density bring the systematic error under 1.3 mV (``vref_dac`` bench, all corners).

Buffer offset
   A 16-fin input pair gave an offset sigma of 10 mV over 20 seeds. With 128 fins it is 3.6 mV at
   tt (a scratch run of 20 fixed seeds, not a bench of the project).

Slow settling
   Scaling the pair moved the compensation zero below crossover (Cc = 240 fF, Rz = 5 kohm) and
   settling took 7 ns. Cc = 320 fF with Rz = 1 kohm settles in 4.7 ns at tt and 6.3 ns at ss.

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

Trim reach short of 40 mV (open)
   The worst reach over 20 seeds is 30 mV at tt, 39 mV at ss and 27 mV at ff, against a nominal of
   about 62 mV. Attempts: slicer input pair of 16, 12 and 14 fins, wider precharge devices, and the
   bias resizing above. The spread over seeds is large (27 to 86 mV), which points at the slicer's
   own offset plus the trim running past the preamp's differential output range of about
   +-0.15 V. The next step is a preamp with a wider linear range or a larger trim current. The
   rows stay on the pending list.

Even and odd slicers interact
   One slicer's precharge edge moves the other's threshold by 1.5 to 2 mV at the pad, depending on
   its last decision. It is inside the trimmed-offset budget, and it is left as it is.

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
   2 ps maximum step cleared it.

Far-end eye cut by the fold window
   The bench receiver folded the far-end waveform on a window fixed to the UI grid, which cut the
   eye and moved the centre. The window is now re-centred on the sampling instant until the centre
   stops moving.

Stand-in flops
   The behavioural stand-in flops had held nodes with no DC path (a singular matrix) and
   overlapping thresholds that let the divider race. They needed shunts and 0.3/0.7 VDD
   thresholds. The stand-ins are gone now that every leaf is drawn.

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
   A 24-fin output stage gave 90 ps rise times into the 142 fF of a byte's clock load. It is now
   10 fins driving four 16-fin drivers (35 ps at tt, 51 ps at ss).

Code settling in the bench
   The first edge after a fine change reads 2 to 6 ps late while the plates share charge, and the
   pad-to-tap delay reaches 403 ps at tt, so a 2-cycle hold was too short. The bench skips the first
   edge and holds 3 cycles (5 at ss).

Edge pairing after a lost pulse
   At ss a pulse lost in the coarse chain during a tap change shifted the bench's edge pairing by
   one period for taps 1 to 3, and the first ss run printed a false 38 ps step. Edges are now
   paired stage by stage.

Fine-code jumps
   A large fine-code jump while DQS runs can swallow a clock pulse (seen for 127 to 0). Training must
   step fine codes in small increments or flush the deserialisers after each write, which the plan's
   flush after every DQS code write covers.

Read time step (open)
   Once the kit cells ran from their schematic views, the read decks stopped with "timestep too
   small" at node drv_en: trapezoidal integration at a 4 ps maximum step stopped at 1.95 ns, Gear at
   9.55 ns. A 2 ps step gets through the search deck. Singular-matrix warnings point at inner nodes
   of the kit flops in the delay line and the deserialiser. The cause is not found yet.

Read direction too slow (open)
   The read deck holds about 4,300 transistors (DQS path 2,293, transmit side 1,086, receive side
   570, Vref 340) and costs about 0.2 s per time point, so the read direction takes about 90 CPU
   minutes per corner at a 2 ps step. The lane bench allows 30 minutes, so the lane rows stay open.
   The two ways forward are a 4 ps step once the cause above is found, and fewer static devices in
   the read deck (the serialiser, and the DQS pads' ODT legs).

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

ck4 duty cycle at ss (open)
   ck4_t is high for 115 ps at ss (46 %), so even and odd bits at dout differ in width by about
   20 ps. It is left for the next pass on ``tx_clkgen``.
