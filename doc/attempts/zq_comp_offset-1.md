# zq_comp_offset, attempt 1: the sense input behind the same source as the reference

## Change

The change was run on a copy of the tree and was not brought into the `zq_comp` leaf. Attempt 2,
which builds on it, is in the leaf now. The earlier leaf below is the leaf before attempt 2
(commit d58cb79).

Without mismatch the product comparator leaves 0.3 to 0.6 % after swap averaging. The pin side
reaches the swap switches through 120 ohm and 20 fF, while ref sits on 10 kohm and 500 fF (R1, R2
and C1). The strobe's kick lands on both inputs, but the two sources take it differently, and no
swap state can cancel a difference between its own sources. In this attempt the sense pin reaches
the switches through the same network as ref.

| Device | Earlier leaf | Attempt 1 | Reason |
|---|---|---|---|
| R3 (new, sense to the new net `filtered`) | | 10 kohm × rscale | equals R1 in parallel with R2 |
| C2 (new, `filtered` to vss) | | 500 fF × cscale | equals C1 |
| M3, M4, M9, M10 (sense-side swap switches) | source on `sense` | source on `filtered` | |

The comparator draws no added current and no added fins. The pin now sees 500 fF behind 10 kohm, a
time constant of 5 ns (6.6 ns at ss), and a new code must settle through it before a strobe. The
calibration logic waits 32 ns after each code.

## Run

    rsync -a --exclude build/ --exclude .git/ /work/main/ build/attempts/round1/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner ff --out build/run_ff -j 1

The bench draws the PU and PD comparators of seeds 1 to 10. The same copy carried attempt 1 of
`vref_buf_offset` and of `dqs_line_skew`, in leaves that the comparator part does not instantiate.
The ss run came first because the other two rows are worst there, and ff, this row's worst corner,
followed. The split by device group was run at ss on this copy's netlist, with ngspice on the
bench's own comparator deck and the copy's ss header in SIGNOFF_HEADER, once for each group
(about 2 to 3 CPU minutes each):

    PYTHONPATH=/work/main python3 build/attempts/diag/zq_groups.py switches NETLIST build/attempts/diag/zq_ss 0.665
    PYTHONPATH=/work/main python3 build/attempts/diag/zq_groups.py core NETLIST build/attempts/diag/zq_ss 0.665

NETLIST is build/attempts/round1/tree/build/run_ss/spec/mismatch/ss/cells.spice.

## Figures

| Figure | ss | ff |
|---|---|---|
| Worst error after swap averaging, 20 comparators | 0.611 % (pu3) | 0.510 % (pu1) |
| Error without mismatch | -0.023 % | +0.021 % |
| Largest raw offset | 13.59 mV | 13.55 mV |
| Earlier leaf, worst error | 0.89 % | 1.08 % |
| Earlier leaf, error without mismatch | +0.306 % | +0.574 % |

The row's limit is 0.5 %.

With mismatch kept on one group of devices at a time (the bench's deck at ss on this copy, with the
other draws set to zero), the eight swap switches (M3 to M10) alone left up to 0.66 %, and the other
31 devices alone at most 0.12 %.

## Result

The row is missed at both corners, by little at ff. The error common to both swap states is gone,
so the symmetric source works as intended. What is left comes from the swap switches. Each swap state
routes the inputs through a different pair of switches, and the kick crosses their on-resistance
while the latch decides, so a threshold difference between switches shows up as an offset that the
two states do not share. The `zq` bench was not run, because the row was missed.

## Patch

Against the earlier leaf:

```diff
--- a/cells/zq_comp.sch
+++ b/cells/zq_comp.sch
@@ -27,12 +27,12 @@
 C {pmos4.sym} -400 -400 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} -380 -370 0 0 {name=l9 lab=inp}
 C {lab_pin.sym} -420 -400 0 0 {name=l10 lab=swap}
-C {lab_pin.sym} -380 -430 0 0 {name=l11 lab=sense}
+C {lab_pin.sym} -380 -430 0 0 {name=l11 lab=filtered}
 C {lab_pin.sym} -380 -400 0 0 {name=l12 lab=vdd}
 C {nmos4.sym} -400 -280 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} -380 -310 0 0 {name=l13 lab=inp}
 C {lab_pin.sym} -420 -280 0 0 {name=l14 lab=swapb}
-C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=sense}
+C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=filtered}
 C {lab_pin.sym} -380 -280 0 0 {name=l16 lab=vss}
 C {pmos4.sym} -240 -400 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} -220 -370 0 0 {name=l17 lab=inm}
@@ -57,12 +57,12 @@
 C {pmos4.sym} 80 -400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} 100 -370 0 0 {name=l33 lab=inm}
 C {lab_pin.sym} 60 -400 0 0 {name=l34 lab=swapb}
-C {lab_pin.sym} 100 -430 0 0 {name=l35 lab=sense}
+C {lab_pin.sym} 100 -430 0 0 {name=l35 lab=filtered}
 C {lab_pin.sym} 100 -400 0 0 {name=l36 lab=vdd}
 C {nmos4.sym} 80 -280 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
 C {lab_pin.sym} 100 -310 0 0 {name=l37 lab=inm}
 C {lab_pin.sym} 60 -280 0 0 {name=l38 lab=swap}
-C {lab_pin.sym} 100 -250 0 0 {name=l39 lab=sense}
+C {lab_pin.sym} 100 -250 0 0 {name=l39 lab=filtered}
 C {lab_pin.sym} 100 -280 0 0 {name=l40 lab=vss}
 T {4+4 fins: both halves conduct at mid-rail at ss, so each input gate recovers from kickback within tens of ps} -400 -480 0 0 0.2 0.2 {}
 T {four equal gates, so both inputs see the same switch for either swap} -400 -200 0 0 0.2 0.2 {}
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
