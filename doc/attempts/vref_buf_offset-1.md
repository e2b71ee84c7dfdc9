# vref_buf_offset, attempt 1: larger input pair and mirror, with mirror degeneration

## Change

The change was run on a copy of the tree and was not brought into the `vref_buf` leaf. Attempt 2,
which builds on it, is in the leaf now. The earlier leaf below is the leaf before attempt 2
(commit d58cb79).

With mismatch kept on one group of devices at a time (the bench's deck at ss, with the other draws
set to zero), the input pair M3/M4 and the mirror M5/M6 of the earlier leaf gave offsets of similar
size, up to 3.8 mV and 4.2 mV on their own, and the other four devices under 0.9 mV. Each of these
figures includes the +0.27 mV offset without mismatch. Seed 9, the worst, owed 3.9 mV of its 7.3 mV
to the mirror. Sizing both to 512 fins alone would halve both parts
and leave seed 9 near 3.9 mV, so the mirror is degenerated as well.

| Device | Earlier leaf | Attempt 1 | Reason |
|---|---|---|---|
| M3, M4 (input pair, slvt, L 40 nm) | 128 fins | 512 fins | halves the pair's threshold spread |
| M5, M6 (mirror, slvt, L 40 nm) | 128 fins | 512 fins | halves the mirror's threshold spread |
| R3, R4 (new, mirror sources to vdd) | | 1 kohm × rscale | about 20 mV drop, cuts the mirror's gain from its own threshold error |

The bias, the output stage and the compensation are unchanged. The kit's resistors carry no
mismatch in this model, so R3 and R4 add none.

| Cost at ss, code 32 level | Earlier leaf | Attempt 1 |
|---|---|---|
| Input capacitance at 100 MHz (unity gain, 100 fF load) | 2.0 fF | 7.1 fF |
| Supply current | 108.6 uA | 109.5 uA |
| Fins | 814 | 2350 |

The input capacitance and supply current come from an operating point and an AC run of each
buffer on its own (build/attempts/diag/cap/cap.py), with its input at 0.72 VDDQ.

## Run

    rsync -a --exclude build/ --exclude .git/ /work/main/ build/attempts/round1/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner ff --out build/run_ff -j 1

The split by device group was run on the earlier leaf's netlist from the bench's earlier ss run
(build/mismatch/ss), with ngspice on the bench's own Vref deck and that run's ss header in
SIGNOFF_HEADER:

    PYTHONPATH=/work/main python3 build/attempts/diag/vref_groups.py

The bench draws seeds 1 to 10. The same copy carried attempt 1 of `zq_comp_offset` and of
`dqs_line_skew`, in leaves that the Vref part does not instantiate. The ff run was made for the ZQ
row, whose worst corner is ff.

## Figures

| Figure | ss | ff |
|---|---|---|
| Worst offset over 10 seeds (seed 6) | 4.805 mV | 2.767 mV |
| Offset without mismatch | -1.412 mV | -0.135 mV |
| Earlier leaf, worst offset | 7.28 mV | 7.09 mV |

The row's limit is 3.9 mV. Offsets at ss, seed by seed (mV):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset | -2.67 | -2.35 | -3.12 | +0.80 | -1.19 | -4.81 | -2.88 | -1.47 | +1.38 | -2.56 |

## Result

The row is met at ff and missed at ss. The seeded spread fell as predicted, to 3.4 mV at worst
around the offset without mismatch, but that offset moved from +0.27 mV to -1.41 mV at ss. The
mirror now has four times the fins and a 20 mV source drop, while M7 kept its 192 fins and its
source at vdd, so stage1 no longer rests where M7 carries M8's current. The `vref_dac` bench was not
run, because the row was missed at ss.

## Patch

Against the earlier leaf:

```diff
--- a/cells/vref_buf.sch
+++ b/cells/vref_buf.sch
@@ -24,28 +24,35 @@
 C {lab_pin.sym} -80 -20 0 0 {name=l9 lab=vss}
 C {lab_pin.sym} -80 -50 0 0 {name=l10 lab=vss}
 T {tail, 24x reference} -40 -100 0 0 0.2 0.2 {}
-C {nmos4.sym} -200 -200 0 0 {name=M3 model=nmos_slvt w=0 l=40n extra="nfin=128" m=1}
+C {nmos4.sym} -200 -200 0 0 {name=M3 model=nmos_slvt w=0 l=40n extra="nfin=512" m=1}
 C {lab_pin.sym} -180 -230 0 0 {name=l11 lab=mirror}
 C {lab_pin.sym} -220 -200 0 0 {name=l12 lab=out}
 C {lab_pin.sym} -180 -170 0 0 {name=l13 lab=tail}
 C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=vss}
-T {slvt keeps the tail saturated at 0.35 V in, 128 fins for offset} -140 -250 0 0 0.2 0.2 {}
-C {nmos4.sym} 0 -200 0 0 {name=M4 model=nmos_slvt w=0 l=40n extra="nfin=128" m=1}
+T {slvt keeps the tail saturated at 0.35 V in, 512 fins for offset} -140 -250 0 0 0.2 0.2 {}
+C {nmos4.sym} 0 -200 0 0 {name=M4 model=nmos_slvt w=0 l=40n extra="nfin=512" m=1}
 C {lab_pin.sym} 20 -230 0 0 {name=l15 lab=stage1}
 C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=in}
 C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=tail}
 C {lab_pin.sym} 20 -200 0 0 {name=l18 lab=vss}
-C {pmos4.sym} -200 -400 0 0 {name=M5 model=pmos_slvt w=0 l=40n extra="nfin=128" m=1}
+C {pmos4.sym} -200 -400 0 0 {name=M5 model=pmos_slvt w=0 l=40n extra="nfin=512" m=1}
 C {lab_pin.sym} -180 -370 0 0 {name=l19 lab=mirror}
 C {lab_pin.sym} -220 -400 0 0 {name=l20 lab=mirror}
-C {lab_pin.sym} -180 -430 0 0 {name=l21 lab=vdd}
+C {lab_pin.sym} -180 -430 0 0 {name=l21 lab=mirror_source}
 C {lab_pin.sym} -180 -400 0 0 {name=l22 lab=vdd}
-T {low density lifts the mirror for 0.9 VDD in} -140 -450 0 0 0.2 0.2 {}
-C {pmos4.sym} 0 -400 0 0 {name=M6 model=pmos_slvt w=0 l=40n extra="nfin=128" m=1}
+T {low density lifts the mirror for 0.9 VDD in, 512 fins for offset} -140 -450 0 0 0.2 0.2 {}
+C {pmos4.sym} 0 -400 0 0 {name=M6 model=pmos_slvt w=0 l=40n extra="nfin=512" m=1}
 C {lab_pin.sym} 20 -370 0 0 {name=l23 lab=stage1}
 C {lab_pin.sym} -20 -400 0 0 {name=l24 lab=mirror}
-C {lab_pin.sym} 20 -430 0 0 {name=l25 lab=vdd}
+C {lab_pin.sym} 20 -430 0 0 {name=l25 lab=stage1_source}
 C {lab_pin.sym} 20 -400 0 0 {name=l26 lab=vdd}
+C {res.sym} -200 -550 0 0 {name=R3 value="\{1k*rscale\}" m=1}
+C {lab_pin.sym} -200 -580 0 0 {name=l41 lab=vdd}
+C {lab_pin.sym} -200 -520 0 0 {name=l42 lab=mirror_source}
+C {res.sym} 0 -550 0 0 {name=R4 value="\{1k*rscale\}" m=1}
+C {lab_pin.sym} 0 -580 0 0 {name=l43 lab=vdd}
+C {lab_pin.sym} 0 -520 0 0 {name=l44 lab=stage1_source}
+T {degeneration: cuts the mirror's share of the offset, 20 mV drop} 60 -570 0 0 0.2 0.2 {}
 C {pmos4.sym} 300 -400 0 0 {name=M7 model=pmos_slvt w=0 l=20n extra="nfin=192" m=1}
 C {lab_pin.sym} 320 -370 0 0 {name=l27 lab=out}
 C {lab_pin.sym} 280 -400 0 0 {name=l28 lab=stage1}
@@ -79,4 +86,6 @@
 Cw_mirror mirror vss \{cwire\}
 Cw_stage1 stage1 vss \{cwire\}
 Cw_zero zero vss \{cwire\}
+Cw_mirror_source mirror_source vss \{cwire\}
+Cw_stage1_source stage1_source vss \{cwire\}
 "}
```
