# zq_comp_offset, attempt 2: attempt 1 with swap switches at four times the size

## Change

The change was first run on a copy of the tree, and it is now in the `zq_comp` leaf (commit
6ae4e14). The leaf's own runs are under "In the leaf". The earlier leaf below is the leaf before
this attempt (commit d58cb79).

Attempt 1 removed the error common to both swap states, and the error left came from the eight swap
switches. In this attempt each switch is 16 fins (from 4). The on-resistance that the kick crosses
falls by four and its relative spread by two, so a threshold difference between switches moves the
trip point about eight times less. The sense filter of attempt 1 stays.

| Device | Earlier leaf | Attempt 2 | Reason |
|---|---|---|---|
| R3 (new, sense to the new net `filtered`) | | 10 kohm × rscale | equals R1 in parallel with R2 |
| C2 (new, `filtered` to vss) | | 500 fF × cscale | equals C1 |
| M3 to M10 (swap switches, lvt) | 4 fins | 16 fins | lower on-resistance for the kick, smaller spread |

| Cost | Earlier leaf | Attempt 2 |
|---|---|---|
| Fins | 160 | 256 |
| Gate load on `swap` and `swapb` (from the 2-fin inverter and the logic) | 16 fins each | 64 fins each |
| Passives | 2 × 20 kohm, 500 fF | 2 × 20 kohm, 10 kohm, 2 × 500 fF |
| Time constant at the sense input | 2.4 ps (120 ohm, 20 fF) | 5 ns (6.6 ns at ss) |

The comparator draws no added static current.

## Run

    rsync -a --exclude build/ build/attempts/round1/tree/ build/attempts/round2/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1

Both runs of this change in build/attempts/round2/tree stopped in the lines part, on attempts 2 and 3
of `dqs_line_skew`, and printed no figure. The leaf was then run in a copy of that tree with attempt 1
of `dqs_line_skew` back in place (build/attempts/round3/tree), which also carried attempt 2 of
`vref_buf_offset`:

    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner ff --out build/run_ff -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner tt --out build/run_tt -j 1
    signoff sim signoff/bocca_dq.toml zq --corner ff --out build/zq_ff -j 1
    signoff sim signoff/bocca_dq.toml zq --corner ss --out build/zq_ss -j 1

The bench draws the PU and PD comparators of seeds 1 to 10. The earlier leaf's `zq` figures come from
the same command at ff in an unchanged copy (build/attempts/baseline/tree).

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst error after swap averaging, 20 comparators | 0.112 % (pd1) | 0.118 % (pd1) | 0.064 % (pu10) |
| Error without mismatch | +0.022 % | -0.023 % | +0.021 % |
| Largest raw offset | 12.62 mV | 12.11 mV | 12.34 mV |
| Earlier leaf, worst error | 0.96 % | 0.89 % | 1.08 % |

The row's limit is 0.5 %. The bench bisects each trip point to 0.078 mV, so the averaged trip point
moves in steps of 0.039 mV (0.021 to 0.024 %), and the worst errors above are three to five such
steps.

The `zq` bench (nominal devices):

| Figure | Limit | Earlier leaf, ff | Attempt 2, ff | Attempt 2, ss |
|---|---|---|---|---|
| Driver PU (`driver_pull_up`) | 30.6 to 37.4 ohm | 33.153 ohm | 34.404 ohm | 33.287 ohm |
| Driver PD (`driver_pull_down`) | 30.6 to 37.4 ohm | 34.739 ohm | 34.739 ohm | 33.959 ohm |
| ODT (`odt`) | 36 to 44 ohm | 38.678 ohm | 40.138 ohm | 38.834 ohm |
| Trip point on the ramp, swap off and on | | +1.337 mV | +0.680 mV | +1.261 mV |

## Result

The row is met at every corner, with margin, and the `zq` rows stay met at ff and ss. The error
without mismatch is gone, and the mismatch left after swap averaging is a few bisection steps. On
the `zq` bench's ramp the shared trip point is now the lag of the sense filter rather than the kick
on ref. The ramp climbs 0.2 mV a nanosecond, and the filter's time constant is 3.6 ns at ff and
6.6 ns at ss, which gives the 0.68 mV and 1.26 mV above. The calibration logic waits 16 clocks of
its word clock (32 ns at 500 MHz) after each code before it strobes, which is about five of these
time constants at ss. The early steps of the search, which move the pin by tens of millivolts, are
then decided with a residue under 1 % of their step. No bench ran the calibration logic against the
transistor comparator with this filter.

## In the leaf

The sizes above are in the `zq_comp` leaf since commit 6ae4e14, with the comments beside the devices
reworded. The leaf has 39 MOSFETs as before, and R3, C2 and the wire of `filtered` bring its device
lines from 63 to 66. These runs were made on that commit, each in its own output folder:

    SPICE_POOL=2 signoff sim signoff/bocca_dq.toml mismatch --corner tt --out build/sim/mismatch_tt
    SPICE_POOL=2 signoff sim signoff/bocca_dq.toml zq --corner tt --out build/sim/zq_tt

and the same at ss and ff. The earlier leaf's `zq` figures come from the same command in a copy of
commit d58cb79 (build/baseline/tree). The `mismatch` runs repeat the figures of the copy above to the
digits printed.

| Figure (`mismatch` bench) | tt | ss | ff |
|---|---|---|---|
| Worst error after swap averaging, 20 comparators | 0.112 % (pd1) | 0.118 % (pd1) | 0.064 % (pu10) |
| Error without mismatch | +0.022 % | -0.023 % | +0.021 % |
| Largest raw offset (pu10) | 12.62 mV | 12.11 mV | 12.34 mV |
| `zq_leg_mismatch`, at most 1 % | 0.196 % | 0.247 % | 0.167 % |
| CPU time of the comparator part | 128 s | 145 s | 98 s |

| Figure (`zq` bench) | Limit | tt, earlier / leaf | ss, earlier / leaf | ff, earlier / leaf |
|---|---|---|---|---|
| Driver PU (`driver_pull_up`) | 30.6 to 37.4 ohm | 34.131 / 34.131 ohm | 34.109 / 33.287 ohm | 33.153 / 34.404 ohm |
| Driver PD (`driver_pull_down`) | 30.6 to 37.4 ohm | 34.810 / 34.810 ohm | 33.959 / 33.959 ohm | 34.739 / 34.739 ohm |
| ODT (`odt`) | 36 to 44 ohm | 39.819 / 39.819 ohm | 39.792 / 38.834 ohm | 38.678 / 40.138 ohm |
| Trip point on the ramp, swap off and on | | +1.117 / +1.069 mV | +0.895 / +1.261 mV | +1.337 / +0.680 mV |
| CPU time | | 41 / 45 s | 43 / 39 s | 49 / 42 s |

Every row is met at every corner. On the ramp the shared trip point is now the sense filter's lag, as
above, and the swap still cancels it alike in both states (`offset_mv` 0 at every corner). The PU
code at the low resistor end moved from 81 to 83 at ss and from 55 to 53 at ff with it.

A scratch deck outside the project's benches (build/kick/settle.py, one nominal comparator at ss)
checked the 32 ns wait. The pin stepped 40 mV through 120 ohm and 20 fF to a level near VDDQ/2, and
the comparator was strobed 32 ns later. It decided rightly at 0.5 mV and 1 mV from VDDQ/2 in both
directions, and wrongly at 0.1 and 0.2 mV, where the filter's residue of about 0.3 mV (0.8 % of the
step) still lags. The earlier leaf decided 0 at all four of those small levels, because of the common
error that the filter removes. After a step of 40 mV the decision is therefore resolved to within
about 0.3 mV, less than one code step, and the last steps of the search move the pin by far less.
The calibration logic itself has not been run against the transistor comparator.

## Patch

Against the earlier leaf:

```diff
--- a/cells/zq_comp.sch
+++ b/cells/zq_comp.sch
@@ -24,47 +24,47 @@
 C {lab_pin.sym} -580 -280 0 0 {name=l8 lab=vss}
 T {2 fins: static, drives eight switch gates} -600 -480 0 0 0.2 0.2 {}
 T {Input swap} -400 -520 0 0 0.2 0.2 {}
-C {pmos4.sym} -400 -400 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {pmos4.sym} -400 -400 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -380 -370 0 0 {name=l9 lab=inp}
 C {lab_pin.sym} -420 -400 0 0 {name=l10 lab=swap}
-C {lab_pin.sym} -380 -430 0 0 {name=l11 lab=sense}
+C {lab_pin.sym} -380 -430 0 0 {name=l11 lab=filtered}
 C {lab_pin.sym} -380 -400 0 0 {name=l12 lab=vdd}
-C {nmos4.sym} -400 -280 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {nmos4.sym} -400 -280 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -380 -310 0 0 {name=l13 lab=inp}
 C {lab_pin.sym} -420 -280 0 0 {name=l14 lab=swapb}
-C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=sense}
+C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=filtered}
 C {lab_pin.sym} -380 -280 0 0 {name=l16 lab=vss}
-C {pmos4.sym} -240 -400 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {pmos4.sym} -240 -400 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -220 -370 0 0 {name=l17 lab=inm}
 C {lab_pin.sym} -260 -400 0 0 {name=l18 lab=swap}
 C {lab_pin.sym} -220 -430 0 0 {name=l19 lab=ref}
 C {lab_pin.sym} -220 -400 0 0 {name=l20 lab=vdd}
-C {nmos4.sym} -240 -280 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {nmos4.sym} -240 -280 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -220 -310 0 0 {name=l21 lab=inm}
 C {lab_pin.sym} -260 -280 0 0 {name=l22 lab=swapb}
 C {lab_pin.sym} -220 -250 0 0 {name=l23 lab=ref}
 C {lab_pin.sym} -220 -280 0 0 {name=l24 lab=vss}
-C {pmos4.sym} -80 -400 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {pmos4.sym} -80 -400 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -60 -370 0 0 {name=l25 lab=inp}
 C {lab_pin.sym} -100 -400 0 0 {name=l26 lab=swapb}
 C {lab_pin.sym} -60 -430 0 0 {name=l27 lab=ref}
 C {lab_pin.sym} -60 -400 0 0 {name=l28 lab=vdd}
-C {nmos4.sym} -80 -280 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {nmos4.sym} -80 -280 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} -60 -310 0 0 {name=l29 lab=inp}
 C {lab_pin.sym} -100 -280 0 0 {name=l30 lab=swap}
 C {lab_pin.sym} -60 -250 0 0 {name=l31 lab=ref}
 C {lab_pin.sym} -60 -280 0 0 {name=l32 lab=vss}
-C {pmos4.sym} 80 -400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {pmos4.sym} 80 -400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} 100 -370 0 0 {name=l33 lab=inm}
 C {lab_pin.sym} 60 -400 0 0 {name=l34 lab=swapb}
-C {lab_pin.sym} 100 -430 0 0 {name=l35 lab=sense}
+C {lab_pin.sym} 100 -430 0 0 {name=l35 lab=filtered}
 C {lab_pin.sym} 100 -400 0 0 {name=l36 lab=vdd}
-C {nmos4.sym} 80 -280 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
+C {nmos4.sym} 80 -280 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
 C {lab_pin.sym} 100 -310 0 0 {name=l37 lab=inm}
 C {lab_pin.sym} 60 -280 0 0 {name=l38 lab=swap}
-C {lab_pin.sym} 100 -250 0 0 {name=l39 lab=sense}
+C {lab_pin.sym} 100 -250 0 0 {name=l39 lab=filtered}
 C {lab_pin.sym} 100 -280 0 0 {name=l40 lab=vss}
-T {4+4 fins: both halves conduct at mid-rail at ss, so each input gate recovers from kickback within tens of ps} -400 -480 0 0 0.2 0.2 {}
+T {16+16 fins: the kick passes a low resistance, so the switches' own threshold spread, which swap averaging cannot cancel, moves little} -400 -480 0 0 0.2 0.2 {}
 T {four equal gates, so both inputs see the same switch for either swap} -400 -200 0 0 0.2 0.2 {}
 T {VDDQ/2 reference} 300 -520 0 0 0.2 0.2 {}
 C {res.sym} 300 -400 0 0 {name=R1 value="\{20k*rscale\}" m=1}
@@ -78,6 +78,14 @@
 C {lab_pin.sym} 460 -310 0 0 {name=l45 lab=ref}
 C {lab_pin.sym} 460 -250 0 0 {name=l46 lab=vss}
 T {500f: the kick of one strobe moves ref by under 1 mV, while the pin side sits at 120 ohm} 500 -300 0 0 0.2 0.2 {}
+T {Sense filter} 300 -160 0 0 0.2 0.2 {}
+C {res.sym} 300 -40 0 0 {name=R3 value="\{10k*rscale\}" m=1}
+C {lab_pin.sym} 300 -70 0 0 {name=l90 lab=sense}
+C {lab_pin.sym} 300 -10 0 0 {name=l91 lab=filtered}
+C {capa.sym} 460 -40 0 0 {name=C2 value="\{500f*cscale\}" m=1}
+C {lab_pin.sym} 460 -70 0 0 {name=l92 lab=filtered}
+C {lab_pin.sym} 460 -10 0 0 {name=l93 lab=vss}
+T {10k and 500f: the same source as ref, so a kick lands alike on both inputs} 500 -60 0 0 0.2 0.2 {}
 T {StrongARM} -400 -100 0 0 0.2 0.2 {}
 C {pmos4.sym} -400 0 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} -380 30 0 0 {name=l47 lab=xp}
@@ -245,6 +253,7 @@
 Cw_vdd vdd vss \{cwire\}
 Cw_swapb swapb vss \{cwire\}
 Cw_ref ref vss \{cwire\}
+Cw_filtered filtered vss \{cwire\}
 Cw_inp inp vss \{cwire\}
 Cw_inm inm vss \{cwire\}
 Cw_xp xp vss \{cwire\}
```
