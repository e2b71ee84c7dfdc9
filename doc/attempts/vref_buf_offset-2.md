# vref_buf_offset, attempt 2: attempt 1 with the output stage matched to the new mirror

## Change

The change was first run on a copy of the tree, and it is now in the `vref_buf` leaf (commit
6ae4e14). The leaf's own runs are under "In the leaf". The earlier leaf below is the leaf before
this attempt (commit d58cb79).

Attempt 1 moved the offset without mismatch to -1.41 mV at ss, because M7 no longer matched the
mirror's current density and source drop. In this attempt M7 follows the mirror. It is four times
larger, as the mirror is, and its source sits on a resistor that drops as much as the mirror's 1 kohm
at 2.5 times the current (M8 is 30 times the reference, each mirror side 12 times).

| Device | Earlier leaf | Attempt 2 | Reason |
|---|---|---|---|
| M3, M4 (input pair, slvt, L 40 nm) | 128 fins | 512 fins | halves the pair's threshold spread |
| M5, M6 (mirror, slvt, L 40 nm) | 128 fins | 512 fins | halves the mirror's threshold spread |
| R3, R4 (new, mirror sources to vdd) | | 1 kohm × rscale | cuts the mirror's gain from its own threshold error |
| M7 (output, slvt, L 20 nm) | 192 fins | 768 fins | current density of the mirror again |
| R5 (new, M7 source to vdd) | | 400 ohm × rscale | same drop as R3 and R4 |

The bias, M8 and the compensation are unchanged. The kit's resistors carry no mismatch in this
model, so R3, R4 and R5 add none.

| Cost at ss, code 32 level | Earlier leaf | Attempt 2 |
|---|---|---|
| Input capacitance at 100 MHz (unity gain, 100 fF load) | 2.0 fF | 7.4 fF |
| Supply current | 108.6 uA | 109.5 uA |
| Fins | 814 | 2926 |

The input capacitance and supply current come from an operating point and an AC run of each
buffer on its own (build/attempts/diag/cap/cap.py), with its input at 0.72 VDDQ.

## Run

    rsync -a --exclude build/ build/attempts/round1/tree/ build/attempts/round2/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1

Both runs of this change in build/attempts/round2/tree stopped in the lines part, on attempts 2 and 3
of `dqs_line_skew`, and printed no figure. The leaf was then run in a copy of that tree with attempt 1
of `dqs_line_skew` back in place (build/attempts/round3/tree), which also carried attempt 2 of
`zq_comp_offset`:

    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner ff --out build/run_ff -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner tt --out build/run_tt -j 1
    signoff sim signoff/bocca_dq.toml vref_dac --corner ss --out build/vref_dac_ss -j 1

The bench draws seeds 1 to 10. The earlier leaf's `vref_dac` figures come from the same command in an
unchanged copy (build/attempts/baseline/tree).

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst offset over 10 seeds (seed 9) | 2.704 mV | 3.699 mV | 2.579 mV |
| Offset without mismatch | +0.063 mV | +0.649 mV | +0.040 mV |
| Earlier leaf, worst offset | 7.08 mV | 7.28 mV | 7.09 mV |

The row's limit is 3.9 mV. Offsets seed by seed (mV):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.24 | -0.42 | -1.21 | +1.96 | +0.79 | -2.57 | -1.15 | +0.56 | +2.70 | -1.30 |
| ss | -1.35 | +0.50 | +0.90 | +2.57 | +2.28 | -2.58 | -0.71 | +0.89 | +3.70 | -0.62 |
| ff | -1.23 | -0.47 | -1.22 | +1.92 | +0.68 | -2.53 | -1.16 | +0.58 | +2.58 | -1.30 |

The `vref_dac` bench at ss (nominal devices):

| Figure | Limit | Earlier leaf | Attempt 2 |
|---|---|---|---|
| Lowest level (`vref_low`) | at most 0.55 VDDQ | 0.53078 VDDQ | 0.53164 VDDQ |
| Highest level (`vref_high`) | at least 0.8 VDDQ | 0.89809 VDDQ | 0.89641 VDDQ |
| Largest step (`vref_step`) | at most 5 mV | 3.9111 mV | 3.9069 mV |
| Smallest step (`vref_monotonic`) | at least 0.5 mV | 3.6541 mV | 3.2914 mV |
| Settling, code 0 to 63 and back | | 6.613 ns | 12.81 ns |
| Largest buffer offset over all codes | | -1.249 mV (code 63) | -2.368 mV (code 63) |

## Result

The row is met at every corner, and the `vref_dac` rows stay met at ss. The margin is small at ss,
where seed 9 reaches 3.699 mV against 3.9 mV and the offset without mismatch is +0.65 mV (from
+0.27 mV). By the seed-by-seed figures, centring that offset would widen the margin to about
0.6 mV, but no change that does so was run. Note that the attempt costs more than fins. The buffer
settles in about twice the time, which points to the mirror node's four times larger gate
capacitance. At code 63 the drops across R3 and R4 leave less headroom, and the buffer's own offset
there is twice the earlier leaf's. The row holds code 32 only, and neither cost breaks a `vref_dac`
row.

## In the leaf

The sizes above are in the `vref_buf` leaf since commit 6ae4e14, with the comments beside the devices
reworded. The leaf still has 8 MOSFETs, each size on its own device line, and R3 to R5 with the wire of
their three source nets bring its device lines from 20 to 26. These runs were made on that commit,
each in its own output folder:

    SPICE_POOL=2 signoff sim signoff/bocca_dq.toml mismatch --corner tt --out build/sim/mismatch_tt
    SPICE_POOL=2 signoff sim signoff/bocca_dq.toml vref_dac --corner tt --out build/sim/vref_dac_tt

and the same at ss and ff. The earlier leaf's `vref_dac` figures come from the same command in a copy
of commit d58cb79 (build/baseline/tree). The `mismatch` runs repeat every figure of the copy above to
the digits printed, seed by seed.

| Figure (`mismatch` bench) | tt | ss | ff |
|---|---|---|---|
| Worst offset over 10 seeds (seed 9) | 2.704 mV | 3.699 mV | 2.579 mV |
| Offset without mismatch | +0.063 mV | +0.649 mV | +0.040 mV |
| CPU time of the Vref part | 31 s | 14 s | 35 s |

| Figure (`vref_dac` bench) | Limit | tt, earlier / leaf | ss, earlier / leaf | ff, earlier / leaf |
|---|---|---|---|---|
| Lowest level (`vref_low`) | at most 0.55 VDDQ | 0.53026 / 0.53022 | 0.53078 / 0.53164 | 0.53025 / 0.53017 |
| Highest level (`vref_high`) | at least 0.8 VDDQ | 0.89897 / 0.89697 | 0.89809 / 0.89641 | 0.89911 / 0.89642 |
| Largest step (`vref_step`) | at most 5 mV | 4.1088 / 4.1089 mV | 3.9111 / 3.9069 mV | 4.3141 / 4.3146 mV |
| Smallest step (`vref_monotonic`), code 62 to 63 | at least 0.5 mV | 3.954 / 3.544 mV | 3.654 / 3.291 mV | 4.168 / 3.601 mV |
| Settling to 1 mV, code 0 to 63 and back | | 4.69 / 9.58 ns | 6.61 / 12.81 ns | 3.29 / 6.69 ns |
| Overshoot of the rising step | | 0 / 8.0 mV | 0 / 6.5 mV | 0 / 7.7 mV |
| Undershoot of the falling step | | 37 / 60 mV | 14 / 29 mV | 45 / 69 mV |
| Buffer error at code 36 | | +0.07 / +0.05 mV | +0.23 / +0.60 mV | +0.06 / +0.03 mV |
| Buffer error at code 63 | | -0.73 / -2.13 mV | -1.25 / -2.37 mV | -0.66 / -2.64 mV |

The overshoot, undershoot and errors at codes 36 and 63 are read from each run's `step.txt` and
`sweep.txt`. Every row is met at every corner. The falling step sets the settling time and rings
longer than before, which points to less phase margin from the larger gates at the mirror and at
stage1 and the degenerated output device. Every corner still settles well inside the 20 ns the
architecture allows after a code step. The top code loses 24 mV of headroom to R5, so the buffer's
error there about doubles, and the clipped-window row of the `model` bench, which leaves 3.9 mV at
the top for the buffer's offset, has not been rerun on this leaf.

No bench of the project strobes receivers on the Vref net on its own, so kickback was compared with a
scratch deck outside the benches (build/kick/kick.py at ss): the byte's Vref at code 36, with preamps
and both slicers strobed at 4 GHz on one 8 Gb/s pattern. With eight such receivers Vref moved 0.63 mV
rms with peaks of +1.24 / -1.42 mV, against 0.63 mV rms and +1.48 / -1.44 mV for the earlier leaf, and
its mean moved by -0.020 mV (earlier -0.008 mV). One receiver gave 0.08 mV rms on either leaf. The
output capacitor and the route take the kick, and the slower loop does not show in it. The same
deck with eight receivers found no operating point at tt or ff on the earlier leaf, where it
stopped first, so kickback was compared at ss only.

## Patch

Against the earlier leaf:

```diff
--- a/cells/vref_buf.sch
+++ b/cells/vref_buf.sch
@@ -24,34 +24,45 @@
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
-C {pmos4.sym} 300 -400 0 0 {name=M7 model=pmos_slvt w=0 l=20n extra="nfin=192" m=1}
+C {res.sym} -200 -550 0 0 {name=R3 value="\{1k*rscale\}" m=1}
+C {lab_pin.sym} -200 -580 0 0 {name=l41 lab=vdd}
+C {lab_pin.sym} -200 -520 0 0 {name=l42 lab=mirror_source}
+C {res.sym} 0 -550 0 0 {name=R4 value="\{1k*rscale\}" m=1}
+C {lab_pin.sym} 0 -580 0 0 {name=l43 lab=vdd}
+C {lab_pin.sym} 0 -520 0 0 {name=l44 lab=stage1_source}
+T {degeneration: cuts the mirror's share of the offset, 20 mV drop} 60 -570 0 0 0.2 0.2 {}
+C {pmos4.sym} 300 -400 0 0 {name=M7 model=pmos_slvt w=0 l=20n extra="nfin=768" m=1}
 C {lab_pin.sym} 320 -370 0 0 {name=l27 lab=out}
 C {lab_pin.sym} 280 -400 0 0 {name=l28 lab=stage1}
-C {lab_pin.sym} 320 -430 0 0 {name=l29 lab=vdd}
+C {lab_pin.sym} 320 -430 0 0 {name=l29 lab=out_source}
 C {lab_pin.sym} 320 -400 0 0 {name=l30 lab=vdd}
-T {density matched to the mirror for no systematic offset} 360 -450 0 0 0.2 0.2 {}
+T {density and source drop matched to the mirror for no systematic offset} 360 -450 0 0 0.2 0.2 {}
+C {res.sym} 300 -550 0 0 {name=R5 value="\{400*rscale\}" m=1}
+C {lab_pin.sym} 300 -580 0 0 {name=l45 lab=vdd}
+C {lab_pin.sym} 300 -520 0 0 {name=l46 lab=out_source}
+T {2.5x the mirror current, so 400 ohm drops as much as the mirror's 1 kohm} 360 -570 0 0 0.2 0.2 {}
 C {nmos4.sym} 300 -150 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=60" m=1}
 C {lab_pin.sym} 320 -180 0 0 {name=l31 lab=out}
 C {lab_pin.sym} 280 -150 0 0 {name=l32 lab=bias}
@@ -79,4 +90,7 @@
 Cw_mirror mirror vss \{cwire\}
 Cw_stage1 stage1 vss \{cwire\}
 Cw_zero zero vss \{cwire\}
+Cw_mirror_source mirror_source vss \{cwire\}
+Cw_stage1_source stage1_source vss \{cwire\}
+Cw_out_source out_source vss \{cwire\}
 "}
```
