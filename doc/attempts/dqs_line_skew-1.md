# dqs_line_skew, attempt 1: fine-line inverters and loads at four times the size

## Change

The change was run on a copy of the tree, and it is not in the product's `dqs_delay` leaf.

In `dqs_delay`, the 34 fine-line inverters (Mfl1 to Mfl34) are 12 fins (from 3), so the threshold
spread of each device falls by half. The input inverter Min1, which drives the first of them, is
8 fins (from 2). Every switched load is four times larger, so each code keeps its share of a stage's
delay and the fine range stays where it was. A segment switch is 32 fins in parallel (from 8) over
32 × 0.09 fF and 31 wire loads, and an LSB switch is 4 fins (from 1) over 4 × 0.1 fF and 3 wire
loads. The coarse line, the tap logic and the output stage are unchanged.

| Cost | Product leaf | Attempt 1 |
|---|---|---|
| Fine-line and Min1 inverter fins | 208 | 832 |
| Switch fins on the fine line | 254 | 1016 |
| Switched capacitance at fine code 127 (without wire) | 23 fF | 93 fF |

The switching energy of the fine line grows with its capacitance, so it is about four times larger.

## Run

    rsync -a --exclude build/ --exclude .git/ /work/main/ build/attempts/round1/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1
    signoff sim signoff/bocca_dq.toml mismatch --corner ff --out build/run_ff -j 1

The bench draws the even and odd lines of seed 1, its one fixed seed pair. The same copy carried
attempt 1 of `vref_buf_offset` and of `zq_comp_offset`, in leaves that the lines part does not
instantiate. No tt run was made for this row, because ss was missed. The same `dqs_delay` leaf was
also in build/attempts/round3/tree, whose runs at ss, ff and tt were made for the other two rows,
and its ss and ff line figures there equal those below.

## Figures

| Code (coarse/fine) | ss even | ss odd | ss skew | ff even | ff odd | ff skew |
|---|---|---|---|---|---|---|
| 0/0 | 370.44 ps | 364.39 ps | +6.05 ps | 215.55 ps | 212.84 ps | +2.70 ps |
| 0/127 | 786.98 ps | 768.63 ps | +18.35 ps | 427.85 ps | 421.95 ps | +5.91 ps |
| 3/127 | 1295.12 ps | 1281.13 ps | +13.99 ps | 666.33 ps | 662.32 ps | +4.01 ps |

| Row | Limit | Product leaf (ss / ff) | Attempt 1 (ss / ff) |
|---|---|---|---|
| `dqs_line_skew` | 3 ps | 39.4 / 10.8 ps | 18.35 / 5.91 ps |

At tt (the round-3 run) the skews were +3.61, +8.96 and +6.19 ps at the three codes, so 8.955 ps
against the product leaf's 16.3 ps.

The fine span at ss (0/127 against 0/0 on the even line) is 416.5 ps, against 420.7 ps on the
product leaf, so the loads kept the range. The line is 35 ps faster at code 0/0 because the fixed wire
loads are now a smaller part of each stage's load.

## Result

The row is missed at both corners. Four times the fins cut the skew by 2.1 at ss and 1.8 at ff, close
to the factor of 2 that a threshold spread falling with the square root of the fin count predicts. At
that rate, 3 ps at ss would take about 170 times the product leaf's fins and switched capacitance.
The `dqs_delay` bench was not run, because the row was missed.

## Patch

Against the product leaf:

```diff
--- a/cells/dqs_delay.sch
+++ b/cells/dqs_delay.sch
@@ -46,3 +46,3 @@
 C {lab_pin.sym} -380 120 0 0 {name=l8 lab=vss}
-C {pmos4.sym} -240 0 0 0 {name=Min1p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
+C {pmos4.sym} -240 0 0 0 {name=Min1p model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
 C {lab_pin.sym} -220 30 0 0 {name=l9 lab=f0}
@@ -51,3 +51,3 @@
 C {lab_pin.sym} -220 0 0 0 {name=l12 lab=vdd}
-C {nmos4.sym} -240 120 0 0 {name=Min1n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
+C {nmos4.sym} -240 120 0 0 {name=Min1n model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
 C {lab_pin.sym} -220 90 0 0 {name=l13 lab=f0}
@@ -56,3 +56,3 @@
 C {lab_pin.sym} -220 120 0 0 {name=l16 lab=vss}
-C {pmos4.sym} 160 0 0 0 {name=Mfl1p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 160 0 0 0 {name=Mfl1p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 180 30 0 0 {name=l17 lab=f1}
@@ -61,4 +61,4 @@
 C {lab_pin.sym} 180 0 0 0 {name=l20 lab=vdd}
-T {fine stage, 3 fins} 220 -50 0 0 0.2 0.2 {}
-C {nmos4.sym} 160 120 0 0 {name=Mfl1n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+T {fine stage, 12 fins: 4x the fins halves the delay spread of a stage} 220 -50 0 0 0.2 0.2 {}
+C {nmos4.sym} 160 120 0 0 {name=Mfl1n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 180 90 0 0 {name=l21 lab=f1}
@@ -67,3 +67,3 @@
 C {lab_pin.sym} 180 120 0 0 {name=l24 lab=vss}
-C {pmos4.sym} 320 0 0 0 {name=Mfl2p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 320 0 0 0 {name=Mfl2p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 340 30 0 0 {name=l25 lab=f2}
@@ -72,3 +72,3 @@
 C {lab_pin.sym} 340 0 0 0 {name=l28 lab=vdd}
-C {nmos4.sym} 320 120 0 0 {name=Mfl2n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 320 120 0 0 {name=Mfl2n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 340 90 0 0 {name=l29 lab=f2}
@@ -77,3 +77,3 @@
 C {lab_pin.sym} 340 120 0 0 {name=l32 lab=vss}
-C {pmos4.sym} 480 0 0 0 {name=Mfl3p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 480 0 0 0 {name=Mfl3p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 500 30 0 0 {name=l33 lab=f3}
@@ -82,3 +82,3 @@
 C {lab_pin.sym} 500 0 0 0 {name=l36 lab=vdd}
-C {nmos4.sym} 480 120 0 0 {name=Mfl3n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 480 120 0 0 {name=Mfl3n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 500 90 0 0 {name=l37 lab=f3}
@@ -87,3 +87,3 @@
 C {lab_pin.sym} 500 120 0 0 {name=l40 lab=vss}
-C {pmos4.sym} 640 0 0 0 {name=Mfl4p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 640 0 0 0 {name=Mfl4p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 660 30 0 0 {name=l41 lab=f4}
@@ -92,3 +92,3 @@
 C {lab_pin.sym} 660 0 0 0 {name=l44 lab=vdd}
-C {nmos4.sym} 640 120 0 0 {name=Mfl4n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 640 120 0 0 {name=Mfl4n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 660 90 0 0 {name=l45 lab=f4}
@@ -97,3 +97,3 @@
 C {lab_pin.sym} 660 120 0 0 {name=l48 lab=vss}
-C {pmos4.sym} 800 0 0 0 {name=Mfl5p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 800 0 0 0 {name=Mfl5p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 820 30 0 0 {name=l49 lab=f5}
@@ -102,3 +102,3 @@
 C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
-C {nmos4.sym} 800 120 0 0 {name=Mfl5n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 800 120 0 0 {name=Mfl5n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 820 90 0 0 {name=l53 lab=f5}
@@ -107,3 +107,3 @@
 C {lab_pin.sym} 820 120 0 0 {name=l56 lab=vss}
-C {pmos4.sym} 960 0 0 0 {name=Mfl6p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 960 0 0 0 {name=Mfl6p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 980 30 0 0 {name=l57 lab=f6}
@@ -112,3 +112,3 @@
 C {lab_pin.sym} 980 0 0 0 {name=l60 lab=vdd}
-C {nmos4.sym} 960 120 0 0 {name=Mfl6n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 960 120 0 0 {name=Mfl6n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 980 90 0 0 {name=l61 lab=f6}
@@ -117,3 +117,3 @@
 C {lab_pin.sym} 980 120 0 0 {name=l64 lab=vss}
-C {pmos4.sym} 1120 0 0 0 {name=Mfl7p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1120 0 0 0 {name=Mfl7p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1140 30 0 0 {name=l65 lab=f7}
@@ -122,3 +122,3 @@
 C {lab_pin.sym} 1140 0 0 0 {name=l68 lab=vdd}
-C {nmos4.sym} 1120 120 0 0 {name=Mfl7n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1120 120 0 0 {name=Mfl7n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1140 90 0 0 {name=l69 lab=f7}
@@ -127,3 +127,3 @@
 C {lab_pin.sym} 1140 120 0 0 {name=l72 lab=vss}
-C {pmos4.sym} 1280 0 0 0 {name=Mfl8p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1280 0 0 0 {name=Mfl8p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1300 30 0 0 {name=l73 lab=f8}
@@ -132,3 +132,3 @@
 C {lab_pin.sym} 1300 0 0 0 {name=l76 lab=vdd}
-C {nmos4.sym} 1280 120 0 0 {name=Mfl8n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1280 120 0 0 {name=Mfl8n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1300 90 0 0 {name=l77 lab=f8}
@@ -137,3 +137,3 @@
 C {lab_pin.sym} 1300 120 0 0 {name=l80 lab=vss}
-C {pmos4.sym} 1440 0 0 0 {name=Mfl9p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1440 0 0 0 {name=Mfl9p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1460 30 0 0 {name=l81 lab=f9}
@@ -142,3 +142,3 @@
 C {lab_pin.sym} 1460 0 0 0 {name=l84 lab=vdd}
-C {nmos4.sym} 1440 120 0 0 {name=Mfl9n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1440 120 0 0 {name=Mfl9n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1460 90 0 0 {name=l85 lab=f9}
@@ -147,3 +147,3 @@
 C {lab_pin.sym} 1460 120 0 0 {name=l88 lab=vss}
-C {pmos4.sym} 1600 0 0 0 {name=Mfl10p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1600 0 0 0 {name=Mfl10p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1620 30 0 0 {name=l89 lab=f10}
@@ -152,3 +152,3 @@
 C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=vdd}
-C {nmos4.sym} 1600 120 0 0 {name=Mfl10n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1600 120 0 0 {name=Mfl10n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1620 90 0 0 {name=l93 lab=f10}
@@ -157,3 +157,3 @@
 C {lab_pin.sym} 1620 120 0 0 {name=l96 lab=vss}
-C {pmos4.sym} 1760 0 0 0 {name=Mfl11p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1760 0 0 0 {name=Mfl11p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1780 30 0 0 {name=l97 lab=f11}
@@ -162,3 +162,3 @@
 C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=vdd}
-C {nmos4.sym} 1760 120 0 0 {name=Mfl11n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1760 120 0 0 {name=Mfl11n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1780 90 0 0 {name=l101 lab=f11}
@@ -167,3 +167,3 @@
 C {lab_pin.sym} 1780 120 0 0 {name=l104 lab=vss}
-C {pmos4.sym} 1920 0 0 0 {name=Mfl12p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 1920 0 0 0 {name=Mfl12p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1940 30 0 0 {name=l105 lab=f12}
@@ -172,3 +172,3 @@
 C {lab_pin.sym} 1940 0 0 0 {name=l108 lab=vdd}
-C {nmos4.sym} 1920 120 0 0 {name=Mfl12n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 1920 120 0 0 {name=Mfl12n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1940 90 0 0 {name=l109 lab=f12}
@@ -177,3 +177,3 @@
 C {lab_pin.sym} 1940 120 0 0 {name=l112 lab=vss}
-C {pmos4.sym} 2080 0 0 0 {name=Mfl13p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2080 0 0 0 {name=Mfl13p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2100 30 0 0 {name=l113 lab=f13}
@@ -182,3 +182,3 @@
 C {lab_pin.sym} 2100 0 0 0 {name=l116 lab=vdd}
-C {nmos4.sym} 2080 120 0 0 {name=Mfl13n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2080 120 0 0 {name=Mfl13n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2100 90 0 0 {name=l117 lab=f13}
@@ -187,3 +187,3 @@
 C {lab_pin.sym} 2100 120 0 0 {name=l120 lab=vss}
-C {pmos4.sym} 2240 0 0 0 {name=Mfl14p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2240 0 0 0 {name=Mfl14p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2260 30 0 0 {name=l121 lab=f14}
@@ -192,3 +192,3 @@
 C {lab_pin.sym} 2260 0 0 0 {name=l124 lab=vdd}
-C {nmos4.sym} 2240 120 0 0 {name=Mfl14n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2240 120 0 0 {name=Mfl14n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2260 90 0 0 {name=l125 lab=f14}
@@ -197,3 +197,3 @@
 C {lab_pin.sym} 2260 120 0 0 {name=l128 lab=vss}
-C {pmos4.sym} 2400 0 0 0 {name=Mfl15p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2400 0 0 0 {name=Mfl15p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2420 30 0 0 {name=l129 lab=f15}
@@ -202,3 +202,3 @@
 C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vdd}
-C {nmos4.sym} 2400 120 0 0 {name=Mfl15n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2400 120 0 0 {name=Mfl15n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2420 90 0 0 {name=l133 lab=f15}
@@ -207,3 +207,3 @@
 C {lab_pin.sym} 2420 120 0 0 {name=l136 lab=vss}
-C {pmos4.sym} 2560 0 0 0 {name=Mfl16p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2560 0 0 0 {name=Mfl16p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2580 30 0 0 {name=l137 lab=f16}
@@ -212,3 +212,3 @@
 C {lab_pin.sym} 2580 0 0 0 {name=l140 lab=vdd}
-C {nmos4.sym} 2560 120 0 0 {name=Mfl16n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2560 120 0 0 {name=Mfl16n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2580 90 0 0 {name=l141 lab=f16}
@@ -217,3 +217,3 @@
 C {lab_pin.sym} 2580 120 0 0 {name=l144 lab=vss}
-C {pmos4.sym} 2720 0 0 0 {name=Mfl17p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2720 0 0 0 {name=Mfl17p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2740 30 0 0 {name=l145 lab=f17}
@@ -222,3 +222,3 @@
 C {lab_pin.sym} 2740 0 0 0 {name=l148 lab=vdd}
-C {nmos4.sym} 2720 120 0 0 {name=Mfl17n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2720 120 0 0 {name=Mfl17n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2740 90 0 0 {name=l149 lab=f17}
@@ -227,3 +227,3 @@
 C {lab_pin.sym} 2740 120 0 0 {name=l152 lab=vss}
-C {pmos4.sym} 2880 0 0 0 {name=Mfl18p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 2880 0 0 0 {name=Mfl18p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2900 30 0 0 {name=l153 lab=f18}
@@ -232,3 +232,3 @@
 C {lab_pin.sym} 2900 0 0 0 {name=l156 lab=vdd}
-C {nmos4.sym} 2880 120 0 0 {name=Mfl18n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 2880 120 0 0 {name=Mfl18n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2900 90 0 0 {name=l157 lab=f18}
@@ -237,3 +237,3 @@
 C {lab_pin.sym} 2900 120 0 0 {name=l160 lab=vss}
-C {pmos4.sym} 3040 0 0 0 {name=Mfl19p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3040 0 0 0 {name=Mfl19p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3060 30 0 0 {name=l161 lab=f19}
@@ -242,3 +242,3 @@
 C {lab_pin.sym} 3060 0 0 0 {name=l164 lab=vdd}
-C {nmos4.sym} 3040 120 0 0 {name=Mfl19n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3040 120 0 0 {name=Mfl19n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3060 90 0 0 {name=l165 lab=f19}
@@ -247,3 +247,3 @@
 C {lab_pin.sym} 3060 120 0 0 {name=l168 lab=vss}
-C {pmos4.sym} 3200 0 0 0 {name=Mfl20p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3200 0 0 0 {name=Mfl20p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3220 30 0 0 {name=l169 lab=f20}
@@ -252,3 +252,3 @@
 C {lab_pin.sym} 3220 0 0 0 {name=l172 lab=vdd}
-C {nmos4.sym} 3200 120 0 0 {name=Mfl20n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3200 120 0 0 {name=Mfl20n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3220 90 0 0 {name=l173 lab=f20}
@@ -257,3 +257,3 @@
 C {lab_pin.sym} 3220 120 0 0 {name=l176 lab=vss}
-C {pmos4.sym} 3360 0 0 0 {name=Mfl21p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3360 0 0 0 {name=Mfl21p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3380 30 0 0 {name=l177 lab=f21}
@@ -262,3 +262,3 @@
 C {lab_pin.sym} 3380 0 0 0 {name=l180 lab=vdd}
-C {nmos4.sym} 3360 120 0 0 {name=Mfl21n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3360 120 0 0 {name=Mfl21n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3380 90 0 0 {name=l181 lab=f21}
@@ -267,3 +267,3 @@
 C {lab_pin.sym} 3380 120 0 0 {name=l184 lab=vss}
-C {pmos4.sym} 3520 0 0 0 {name=Mfl22p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3520 0 0 0 {name=Mfl22p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3540 30 0 0 {name=l185 lab=f22}
@@ -272,3 +272,3 @@
 C {lab_pin.sym} 3540 0 0 0 {name=l188 lab=vdd}
-C {nmos4.sym} 3520 120 0 0 {name=Mfl22n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3520 120 0 0 {name=Mfl22n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3540 90 0 0 {name=l189 lab=f22}
@@ -277,3 +277,3 @@
 C {lab_pin.sym} 3540 120 0 0 {name=l192 lab=vss}
-C {pmos4.sym} 3680 0 0 0 {name=Mfl23p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3680 0 0 0 {name=Mfl23p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3700 30 0 0 {name=l193 lab=f23}
@@ -282,3 +282,3 @@
 C {lab_pin.sym} 3700 0 0 0 {name=l196 lab=vdd}
-C {nmos4.sym} 3680 120 0 0 {name=Mfl23n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3680 120 0 0 {name=Mfl23n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3700 90 0 0 {name=l197 lab=f23}
@@ -287,3 +287,3 @@
 C {lab_pin.sym} 3700 120 0 0 {name=l200 lab=vss}
-C {pmos4.sym} 3840 0 0 0 {name=Mfl24p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 3840 0 0 0 {name=Mfl24p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3860 30 0 0 {name=l201 lab=f24}
@@ -292,3 +292,3 @@
 C {lab_pin.sym} 3860 0 0 0 {name=l204 lab=vdd}
-C {nmos4.sym} 3840 120 0 0 {name=Mfl24n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 3840 120 0 0 {name=Mfl24n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3860 90 0 0 {name=l205 lab=f24}
@@ -297,3 +297,3 @@
 C {lab_pin.sym} 3860 120 0 0 {name=l208 lab=vss}
-C {pmos4.sym} 4000 0 0 0 {name=Mfl25p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4000 0 0 0 {name=Mfl25p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4020 30 0 0 {name=l209 lab=f25}
@@ -302,3 +302,3 @@
 C {lab_pin.sym} 4020 0 0 0 {name=l212 lab=vdd}
-C {nmos4.sym} 4000 120 0 0 {name=Mfl25n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4000 120 0 0 {name=Mfl25n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4020 90 0 0 {name=l213 lab=f25}
@@ -307,3 +307,3 @@
 C {lab_pin.sym} 4020 120 0 0 {name=l216 lab=vss}
-C {pmos4.sym} 4160 0 0 0 {name=Mfl26p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4160 0 0 0 {name=Mfl26p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4180 30 0 0 {name=l217 lab=f26}
@@ -312,3 +312,3 @@
 C {lab_pin.sym} 4180 0 0 0 {name=l220 lab=vdd}
-C {nmos4.sym} 4160 120 0 0 {name=Mfl26n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4160 120 0 0 {name=Mfl26n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4180 90 0 0 {name=l221 lab=f26}
@@ -317,3 +317,3 @@
 C {lab_pin.sym} 4180 120 0 0 {name=l224 lab=vss}
-C {pmos4.sym} 4320 0 0 0 {name=Mfl27p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4320 0 0 0 {name=Mfl27p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4340 30 0 0 {name=l225 lab=f27}
@@ -322,3 +322,3 @@
 C {lab_pin.sym} 4340 0 0 0 {name=l228 lab=vdd}
-C {nmos4.sym} 4320 120 0 0 {name=Mfl27n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4320 120 0 0 {name=Mfl27n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4340 90 0 0 {name=l229 lab=f27}
@@ -327,3 +327,3 @@
 C {lab_pin.sym} 4340 120 0 0 {name=l232 lab=vss}
-C {pmos4.sym} 4480 0 0 0 {name=Mfl28p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4480 0 0 0 {name=Mfl28p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4500 30 0 0 {name=l233 lab=f28}
@@ -332,3 +332,3 @@
 C {lab_pin.sym} 4500 0 0 0 {name=l236 lab=vdd}
-C {nmos4.sym} 4480 120 0 0 {name=Mfl28n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4480 120 0 0 {name=Mfl28n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4500 90 0 0 {name=l237 lab=f28}
@@ -337,3 +337,3 @@
 C {lab_pin.sym} 4500 120 0 0 {name=l240 lab=vss}
-C {pmos4.sym} 4640 0 0 0 {name=Mfl29p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4640 0 0 0 {name=Mfl29p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4660 30 0 0 {name=l241 lab=f29}
@@ -342,3 +342,3 @@
 C {lab_pin.sym} 4660 0 0 0 {name=l244 lab=vdd}
-C {nmos4.sym} 4640 120 0 0 {name=Mfl29n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4640 120 0 0 {name=Mfl29n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4660 90 0 0 {name=l245 lab=f29}
@@ -347,3 +347,3 @@
 C {lab_pin.sym} 4660 120 0 0 {name=l248 lab=vss}
-C {pmos4.sym} 4800 0 0 0 {name=Mfl30p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4800 0 0 0 {name=Mfl30p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4820 30 0 0 {name=l249 lab=f30}
@@ -352,3 +352,3 @@
 C {lab_pin.sym} 4820 0 0 0 {name=l252 lab=vdd}
-C {nmos4.sym} 4800 120 0 0 {name=Mfl30n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4800 120 0 0 {name=Mfl30n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4820 90 0 0 {name=l253 lab=f30}
@@ -357,3 +357,3 @@
 C {lab_pin.sym} 4820 120 0 0 {name=l256 lab=vss}
-C {pmos4.sym} 4960 0 0 0 {name=Mfl31p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 4960 0 0 0 {name=Mfl31p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4980 30 0 0 {name=l257 lab=f31}
@@ -362,3 +362,3 @@
 C {lab_pin.sym} 4980 0 0 0 {name=l260 lab=vdd}
-C {nmos4.sym} 4960 120 0 0 {name=Mfl31n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 4960 120 0 0 {name=Mfl31n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4980 90 0 0 {name=l261 lab=f31}
@@ -367,3 +367,3 @@
 C {lab_pin.sym} 4980 120 0 0 {name=l264 lab=vss}
-C {pmos4.sym} 5120 0 0 0 {name=Mfl32p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 5120 0 0 0 {name=Mfl32p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5140 30 0 0 {name=l265 lab=f32}
@@ -372,3 +372,3 @@
 C {lab_pin.sym} 5140 0 0 0 {name=l268 lab=vdd}
-C {nmos4.sym} 5120 120 0 0 {name=Mfl32n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 5120 120 0 0 {name=Mfl32n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5140 90 0 0 {name=l269 lab=f32}
@@ -377,3 +377,3 @@
 C {lab_pin.sym} 5140 120 0 0 {name=l272 lab=vss}
-C {pmos4.sym} 5280 0 0 0 {name=Mfl33p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 5280 0 0 0 {name=Mfl33p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5300 30 0 0 {name=l273 lab=f33}
@@ -382,3 +382,3 @@
 C {lab_pin.sym} 5300 0 0 0 {name=l276 lab=vdd}
-C {nmos4.sym} 5280 120 0 0 {name=Mfl33n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 5280 120 0 0 {name=Mfl33n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5300 90 0 0 {name=l277 lab=f33}
@@ -387,3 +387,3 @@
 C {lab_pin.sym} 5300 120 0 0 {name=l280 lab=vss}
-C {pmos4.sym} 5440 0 0 0 {name=Mfl34p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {pmos4.sym} 5440 0 0 0 {name=Mfl34p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5460 30 0 0 {name=l281 lab=f34}
@@ -392,3 +392,3 @@
 C {lab_pin.sym} 5460 0 0 0 {name=l284 lab=vdd}
-C {nmos4.sym} 5440 120 0 0 {name=Mfl34n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
+C {nmos4.sym} 5440 120 0 0 {name=Mfl34n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5460 90 0 0 {name=l285 lab=f34}
@@ -398,3 +398,3 @@
 T {Fine line, 32 loaded stages and 2 clean ones} 0 -100 0 0 0.2 0.2 {}
-C {nmos4.sym} 0 400 0 0 {name=Msw_s1_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 0 400 0 0 {name=Msw_s1_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 20 370 0 0 {name=l289 lab=f1}
@@ -403,4 +403,4 @@
 C {lab_pin.sym} 20 400 0 0 {name=l292 lab=vss}
-T {8 half units} 60 350 0 0 0.2 0.2 {}
-C {nmos4.sym} 120 400 0 0 {name=Msw_s1_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+T {8 half units, each 4x} 60 350 0 0 0.2 0.2 {}
+C {nmos4.sym} 120 400 0 0 {name=Msw_s1_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 140 370 0 0 {name=l293 lab=f2}
@@ -409,3 +409,3 @@
 C {lab_pin.sym} 140 400 0 0 {name=l296 lab=vss}
-C {nmos4.sym} 240 400 0 0 {name=Msw_s1_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 240 400 0 0 {name=Msw_s1_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 260 370 0 0 {name=l297 lab=f3}
@@ -414,3 +414,3 @@
 C {lab_pin.sym} 260 400 0 0 {name=l300 lab=vss}
-C {nmos4.sym} 360 400 0 0 {name=Msw_s1_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 360 400 0 0 {name=Msw_s1_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 380 370 0 0 {name=l301 lab=f4}
@@ -419,3 +419,3 @@
 C {lab_pin.sym} 380 400 0 0 {name=l304 lab=vss}
-C {nmos4.sym} 480 400 0 0 {name=Msw_s2_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 480 400 0 0 {name=Msw_s2_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 500 370 0 0 {name=l305 lab=f5}
@@ -424,3 +424,3 @@
 C {lab_pin.sym} 500 400 0 0 {name=l308 lab=vss}
-C {nmos4.sym} 600 400 0 0 {name=Msw_s2_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 600 400 0 0 {name=Msw_s2_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 620 370 0 0 {name=l309 lab=f6}
@@ -429,3 +429,3 @@
 C {lab_pin.sym} 620 400 0 0 {name=l312 lab=vss}
-C {nmos4.sym} 720 400 0 0 {name=Msw_s2_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 720 400 0 0 {name=Msw_s2_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 740 370 0 0 {name=l313 lab=f7}
@@ -434,3 +434,3 @@
 C {lab_pin.sym} 740 400 0 0 {name=l316 lab=vss}
-C {nmos4.sym} 840 400 0 0 {name=Msw_s2_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 840 400 0 0 {name=Msw_s2_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 860 370 0 0 {name=l317 lab=f8}
@@ -439,3 +439,3 @@
 C {lab_pin.sym} 860 400 0 0 {name=l320 lab=vss}
-C {nmos4.sym} 960 400 0 0 {name=Msw_s3_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 960 400 0 0 {name=Msw_s3_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 980 370 0 0 {name=l321 lab=f9}
@@ -444,3 +444,3 @@
 C {lab_pin.sym} 980 400 0 0 {name=l324 lab=vss}
-C {nmos4.sym} 1080 400 0 0 {name=Msw_s3_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1080 400 0 0 {name=Msw_s3_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1100 370 0 0 {name=l325 lab=f10}
@@ -449,3 +449,3 @@
 C {lab_pin.sym} 1100 400 0 0 {name=l328 lab=vss}
-C {nmos4.sym} 1200 400 0 0 {name=Msw_s3_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1200 400 0 0 {name=Msw_s3_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1220 370 0 0 {name=l329 lab=f11}
@@ -454,3 +454,3 @@
 C {lab_pin.sym} 1220 400 0 0 {name=l332 lab=vss}
-C {nmos4.sym} 1320 400 0 0 {name=Msw_s3_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1320 400 0 0 {name=Msw_s3_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1340 370 0 0 {name=l333 lab=f12}
@@ -459,3 +459,3 @@
 C {lab_pin.sym} 1340 400 0 0 {name=l336 lab=vss}
-C {nmos4.sym} 1440 400 0 0 {name=Msw_s4_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1440 400 0 0 {name=Msw_s4_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1460 370 0 0 {name=l337 lab=f13}
@@ -464,3 +464,3 @@
 C {lab_pin.sym} 1460 400 0 0 {name=l340 lab=vss}
-C {nmos4.sym} 1560 400 0 0 {name=Msw_s4_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1560 400 0 0 {name=Msw_s4_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1580 370 0 0 {name=l341 lab=f14}
@@ -469,3 +469,3 @@
 C {lab_pin.sym} 1580 400 0 0 {name=l344 lab=vss}
-C {nmos4.sym} 1680 400 0 0 {name=Msw_s4_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1680 400 0 0 {name=Msw_s4_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1700 370 0 0 {name=l345 lab=f15}
@@ -474,3 +474,3 @@
 C {lab_pin.sym} 1700 400 0 0 {name=l348 lab=vss}
-C {nmos4.sym} 1800 400 0 0 {name=Msw_s4_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1800 400 0 0 {name=Msw_s4_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1820 370 0 0 {name=l349 lab=f16}
@@ -479,3 +479,3 @@
 C {lab_pin.sym} 1820 400 0 0 {name=l352 lab=vss}
-C {nmos4.sym} 1920 400 0 0 {name=Msw_s5_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 1920 400 0 0 {name=Msw_s5_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 1940 370 0 0 {name=l353 lab=f17}
@@ -484,3 +484,3 @@
 C {lab_pin.sym} 1940 400 0 0 {name=l356 lab=vss}
-C {nmos4.sym} 2040 400 0 0 {name=Msw_s5_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2040 400 0 0 {name=Msw_s5_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2060 370 0 0 {name=l357 lab=f18}
@@ -489,3 +489,3 @@
 C {lab_pin.sym} 2060 400 0 0 {name=l360 lab=vss}
-C {nmos4.sym} 2160 400 0 0 {name=Msw_s5_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2160 400 0 0 {name=Msw_s5_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2180 370 0 0 {name=l361 lab=f19}
@@ -494,3 +494,3 @@
 C {lab_pin.sym} 2180 400 0 0 {name=l364 lab=vss}
-C {nmos4.sym} 2280 400 0 0 {name=Msw_s5_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2280 400 0 0 {name=Msw_s5_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2300 370 0 0 {name=l365 lab=f20}
@@ -499,3 +499,3 @@
 C {lab_pin.sym} 2300 400 0 0 {name=l368 lab=vss}
-C {nmos4.sym} 2400 400 0 0 {name=Msw_s6_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2400 400 0 0 {name=Msw_s6_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2420 370 0 0 {name=l369 lab=f21}
@@ -504,3 +504,3 @@
 C {lab_pin.sym} 2420 400 0 0 {name=l372 lab=vss}
-C {nmos4.sym} 2520 400 0 0 {name=Msw_s6_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2520 400 0 0 {name=Msw_s6_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2540 370 0 0 {name=l373 lab=f22}
@@ -509,3 +509,3 @@
 C {lab_pin.sym} 2540 400 0 0 {name=l376 lab=vss}
-C {nmos4.sym} 2640 400 0 0 {name=Msw_s6_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2640 400 0 0 {name=Msw_s6_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2660 370 0 0 {name=l377 lab=f23}
@@ -514,3 +514,3 @@
 C {lab_pin.sym} 2660 400 0 0 {name=l380 lab=vss}
-C {nmos4.sym} 2760 400 0 0 {name=Msw_s6_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2760 400 0 0 {name=Msw_s6_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2780 370 0 0 {name=l381 lab=f24}
@@ -519,3 +519,3 @@
 C {lab_pin.sym} 2780 400 0 0 {name=l384 lab=vss}
-C {nmos4.sym} 2880 400 0 0 {name=Msw_s7_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 2880 400 0 0 {name=Msw_s7_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 2900 370 0 0 {name=l385 lab=f25}
@@ -524,3 +524,3 @@
 C {lab_pin.sym} 2900 400 0 0 {name=l388 lab=vss}
-C {nmos4.sym} 3000 400 0 0 {name=Msw_s7_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 3000 400 0 0 {name=Msw_s7_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 3020 370 0 0 {name=l389 lab=f26}
@@ -529,3 +529,3 @@
 C {lab_pin.sym} 3020 400 0 0 {name=l392 lab=vss}
-C {nmos4.sym} 3120 400 0 0 {name=Msw_s7_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 3120 400 0 0 {name=Msw_s7_2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 3140 370 0 0 {name=l393 lab=f27}
@@ -534,3 +534,3 @@
 C {lab_pin.sym} 3140 400 0 0 {name=l396 lab=vss}
-C {nmos4.sym} 3240 400 0 0 {name=Msw_s7_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
+C {nmos4.sym} 3240 400 0 0 {name=Msw_s7_3 model=nmos_lvt w=0 l=20n extra="nfin=1" m=32}
 C {lab_pin.sym} 3260 370 0 0 {name=l397 lab=f28}
@@ -539,3 +539,3 @@
 C {lab_pin.sym} 3260 400 0 0 {name=l400 lab=vss}
-C {nmos4.sym} 0 700 0 0 {name=Msw_t1_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 0 700 0 0 {name=Msw_t1_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 20 670 0 0 {name=l401 lab=f29}
@@ -544,4 +544,4 @@
 C {lab_pin.sym} 20 700 0 0 {name=l404 lab=vss}
-T {one half unit} 60 650 0 0 0.2 0.2 {}
-C {nmos4.sym} 120 700 0 0 {name=Msw_t1_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+T {one half unit, 4x} 60 650 0 0 0.2 0.2 {}
+C {nmos4.sym} 120 700 0 0 {name=Msw_t1_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 140 670 0 0 {name=l405 lab=f30}
@@ -550,3 +550,3 @@
 C {lab_pin.sym} 140 700 0 0 {name=l408 lab=vss}
-C {nmos4.sym} 240 700 0 0 {name=Msw_t2_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 240 700 0 0 {name=Msw_t2_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 260 670 0 0 {name=l409 lab=f31}
@@ -555,3 +555,3 @@
 C {lab_pin.sym} 260 700 0 0 {name=l412 lab=vss}
-C {nmos4.sym} 360 700 0 0 {name=Msw_t2_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 360 700 0 0 {name=Msw_t2_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 380 670 0 0 {name=l413 lab=f32}
@@ -560,3 +560,3 @@
 C {lab_pin.sym} 380 700 0 0 {name=l416 lab=vss}
-C {nmos4.sym} 480 700 0 0 {name=Msw_t3_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 480 700 0 0 {name=Msw_t3_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 500 670 0 0 {name=l417 lab=f29}
@@ -565,3 +565,3 @@
 C {lab_pin.sym} 500 700 0 0 {name=l420 lab=vss}
-C {nmos4.sym} 600 700 0 0 {name=Msw_t3_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 600 700 0 0 {name=Msw_t3_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 620 670 0 0 {name=l421 lab=f30}
@@ -570,3 +570,3 @@
 C {lab_pin.sym} 620 700 0 0 {name=l424 lab=vss}
-C {nmos4.sym} 720 700 0 0 {name=Msw_t4_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 720 700 0 0 {name=Msw_t4_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 740 670 0 0 {name=l425 lab=f31}
@@ -575,3 +575,3 @@
 C {lab_pin.sym} 740 700 0 0 {name=l428 lab=vss}
-C {nmos4.sym} 840 700 0 0 {name=Msw_t4_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 840 700 0 0 {name=Msw_t4_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 860 670 0 0 {name=l429 lab=f32}
@@ -580,3 +580,3 @@
 C {lab_pin.sym} 860 700 0 0 {name=l432 lab=vss}
-C {nmos4.sym} 960 700 0 0 {name=Msw_t5_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 960 700 0 0 {name=Msw_t5_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 980 670 0 0 {name=l433 lab=f29}
@@ -585,3 +585,3 @@
 C {lab_pin.sym} 980 700 0 0 {name=l436 lab=vss}
-C {nmos4.sym} 1080 700 0 0 {name=Msw_t5_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1080 700 0 0 {name=Msw_t5_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1100 670 0 0 {name=l437 lab=f30}
@@ -590,3 +590,3 @@
 C {lab_pin.sym} 1100 700 0 0 {name=l440 lab=vss}
-C {nmos4.sym} 1200 700 0 0 {name=Msw_t6_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1200 700 0 0 {name=Msw_t6_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1220 670 0 0 {name=l441 lab=f31}
@@ -595,3 +595,3 @@
 C {lab_pin.sym} 1220 700 0 0 {name=l444 lab=vss}
-C {nmos4.sym} 1320 700 0 0 {name=Msw_t6_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1320 700 0 0 {name=Msw_t6_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1340 670 0 0 {name=l445 lab=f32}
@@ -600,3 +600,3 @@
 C {lab_pin.sym} 1340 700 0 0 {name=l448 lab=vss}
-C {nmos4.sym} 1440 700 0 0 {name=Msw_t7_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1440 700 0 0 {name=Msw_t7_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1460 670 0 0 {name=l449 lab=f29}
@@ -605,3 +605,3 @@
 C {lab_pin.sym} 1460 700 0 0 {name=l452 lab=vss}
-C {nmos4.sym} 1560 700 0 0 {name=Msw_t7_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1560 700 0 0 {name=Msw_t7_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1580 670 0 0 {name=l453 lab=f30}
@@ -610,3 +610,3 @@
 C {lab_pin.sym} 1580 700 0 0 {name=l456 lab=vss}
-C {nmos4.sym} 1680 700 0 0 {name=Msw_t8_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1680 700 0 0 {name=Msw_t8_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1700 670 0 0 {name=l457 lab=f31}
@@ -615,3 +615,3 @@
 C {lab_pin.sym} 1700 700 0 0 {name=l460 lab=vss}
-C {nmos4.sym} 1800 700 0 0 {name=Msw_t8_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1800 700 0 0 {name=Msw_t8_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1820 670 0 0 {name=l461 lab=f32}
@@ -620,3 +620,3 @@
 C {lab_pin.sym} 1820 700 0 0 {name=l464 lab=vss}
-C {nmos4.sym} 1920 700 0 0 {name=Msw_t9_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 1920 700 0 0 {name=Msw_t9_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 1940 670 0 0 {name=l465 lab=f29}
@@ -625,3 +625,3 @@
 C {lab_pin.sym} 1940 700 0 0 {name=l468 lab=vss}
-C {nmos4.sym} 2040 700 0 0 {name=Msw_t9_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2040 700 0 0 {name=Msw_t9_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2060 670 0 0 {name=l469 lab=f30}
@@ -630,3 +630,3 @@
 C {lab_pin.sym} 2060 700 0 0 {name=l472 lab=vss}
-C {nmos4.sym} 2160 700 0 0 {name=Msw_t10_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2160 700 0 0 {name=Msw_t10_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2180 670 0 0 {name=l473 lab=f31}
@@ -635,3 +635,3 @@
 C {lab_pin.sym} 2180 700 0 0 {name=l476 lab=vss}
-C {nmos4.sym} 2280 700 0 0 {name=Msw_t10_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2280 700 0 0 {name=Msw_t10_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2300 670 0 0 {name=l477 lab=f32}
@@ -640,3 +640,3 @@
 C {lab_pin.sym} 2300 700 0 0 {name=l480 lab=vss}
-C {nmos4.sym} 2400 700 0 0 {name=Msw_t11_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2400 700 0 0 {name=Msw_t11_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2420 670 0 0 {name=l481 lab=f29}
@@ -645,3 +645,3 @@
 C {lab_pin.sym} 2420 700 0 0 {name=l484 lab=vss}
-C {nmos4.sym} 2520 700 0 0 {name=Msw_t11_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2520 700 0 0 {name=Msw_t11_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2540 670 0 0 {name=l485 lab=f30}
@@ -650,3 +650,3 @@
 C {lab_pin.sym} 2540 700 0 0 {name=l488 lab=vss}
-C {nmos4.sym} 2640 700 0 0 {name=Msw_t12_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2640 700 0 0 {name=Msw_t12_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2660 670 0 0 {name=l489 lab=f31}
@@ -655,3 +655,3 @@
 C {lab_pin.sym} 2660 700 0 0 {name=l492 lab=vss}
-C {nmos4.sym} 2760 700 0 0 {name=Msw_t12_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2760 700 0 0 {name=Msw_t12_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2780 670 0 0 {name=l493 lab=f32}
@@ -660,3 +660,3 @@
 C {lab_pin.sym} 2780 700 0 0 {name=l496 lab=vss}
-C {nmos4.sym} 2880 700 0 0 {name=Msw_t13_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 2880 700 0 0 {name=Msw_t13_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 2900 670 0 0 {name=l497 lab=f29}
@@ -665,3 +665,3 @@
 C {lab_pin.sym} 2900 700 0 0 {name=l500 lab=vss}
-C {nmos4.sym} 3000 700 0 0 {name=Msw_t13_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 3000 700 0 0 {name=Msw_t13_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 3020 670 0 0 {name=l501 lab=f30}
@@ -670,3 +670,3 @@
 C {lab_pin.sym} 3020 700 0 0 {name=l504 lab=vss}
-C {nmos4.sym} 3120 700 0 0 {name=Msw_t14_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 3120 700 0 0 {name=Msw_t14_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 3140 670 0 0 {name=l505 lab=f31}
@@ -675,3 +675,3 @@
 C {lab_pin.sym} 3140 700 0 0 {name=l508 lab=vss}
-C {nmos4.sym} 3240 700 0 0 {name=Msw_t14_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 3240 700 0 0 {name=Msw_t14_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 3260 670 0 0 {name=l509 lab=f32}
@@ -680,3 +680,3 @@
 C {lab_pin.sym} 3260 700 0 0 {name=l512 lab=vss}
-C {nmos4.sym} 3360 700 0 0 {name=Msw_t15_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 3360 700 0 0 {name=Msw_t15_0 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 3380 670 0 0 {name=l513 lab=f29}
@@ -685,3 +685,3 @@
 C {lab_pin.sym} 3380 700 0 0 {name=l516 lab=vss}
-C {nmos4.sym} 3480 700 0 0 {name=Msw_t15_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
+C {nmos4.sym} 3480 700 0 0 {name=Msw_t15_1 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
 C {lab_pin.sym} 3500 670 0 0 {name=l517 lab=f30}
@@ -1516,61 +1516,61 @@
 * last four stages. At 0.1 fF a segment came to 16.3 unit steps and the step into segment 4 to 4.86 ps at ss.
-Cs_s1_0 seg1_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s1_1 seg1_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s1_2 seg1_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s1_3 seg1_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s2_0 seg2_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s2_1 seg2_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s2_2 seg2_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s2_3 seg2_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s3_0 seg3_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s3_1 seg3_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s3_2 seg3_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s3_3 seg3_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s4_0 seg4_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s4_1 seg4_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s4_2 seg4_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s4_3 seg4_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s5_0 seg5_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s5_1 seg5_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s5_2 seg5_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s5_3 seg5_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s6_0 seg6_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s6_1 seg6_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s6_2 seg6_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s6_3 seg6_3 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s7_0 seg7_0 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s7_1 seg7_1 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s7_2 seg7_2 vss \{8*0.09f*cscale+7*cwire\}
-Cs_s7_3 seg7_3 vss \{8*0.09f*cscale+7*cwire\}
+Cs_s1_0 seg1_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s1_1 seg1_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s1_2 seg1_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s1_3 seg1_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s2_0 seg2_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s2_1 seg2_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s2_2 seg2_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s2_3 seg2_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s3_0 seg3_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s3_1 seg3_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s3_2 seg3_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s3_3 seg3_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s4_0 seg4_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s4_1 seg4_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s4_2 seg4_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s4_3 seg4_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s5_0 seg5_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s5_1 seg5_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s5_2 seg5_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s5_3 seg5_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s6_0 seg6_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s6_1 seg6_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s6_2 seg6_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s6_3 seg6_3 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s7_0 seg7_0 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s7_1 seg7_1 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s7_2 seg7_2 vss \{32*0.09f*cscale+31*cwire\}
+Cs_s7_3 seg7_3 vss \{32*0.09f*cscale+31*cwire\}
 * unit plates
-Cs_t1_0 lsb1_0 vss \{0.1f*cscale\}
-Cs_t1_1 lsb1_1 vss \{0.1f*cscale\}
-Cs_t2_0 lsb2_0 vss \{0.1f*cscale\}
-Cs_t2_1 lsb2_1 vss \{0.1f*cscale\}
-Cs_t3_0 lsb3_0 vss \{0.1f*cscale\}
-Cs_t3_1 lsb3_1 vss \{0.1f*cscale\}
-Cs_t4_0 lsb4_0 vss \{0.1f*cscale\}
-Cs_t4_1 lsb4_1 vss \{0.1f*cscale\}
-Cs_t5_0 lsb5_0 vss \{0.1f*cscale\}
-Cs_t5_1 lsb5_1 vss \{0.1f*cscale\}
-Cs_t6_0 lsb6_0 vss \{0.1f*cscale\}
-Cs_t6_1 lsb6_1 vss \{0.1f*cscale\}
-Cs_t7_0 lsb7_0 vss \{0.1f*cscale\}
-Cs_t7_1 lsb7_1 vss \{0.1f*cscale\}
-Cs_t8_0 lsb8_0 vss \{0.1f*cscale\}
-Cs_t8_1 lsb8_1 vss \{0.1f*cscale\}
-Cs_t9_0 lsb9_0 vss \{0.1f*cscale\}
-Cs_t9_1 lsb9_1 vss \{0.1f*cscale\}
-Cs_t10_0 lsb10_0 vss \{0.1f*cscale\}
-Cs_t10_1 lsb10_1 vss \{0.1f*cscale\}
-Cs_t11_0 lsb11_0 vss \{0.1f*cscale\}
-Cs_t11_1 lsb11_1 vss \{0.1f*cscale\}
-Cs_t12_0 lsb12_0 vss \{0.1f*cscale\}
-Cs_t12_1 lsb12_1 vss \{0.1f*cscale\}
-Cs_t13_0 lsb13_0 vss \{0.1f*cscale\}
-Cs_t13_1 lsb13_1 vss \{0.1f*cscale\}
-Cs_t14_0 lsb14_0 vss \{0.1f*cscale\}
-Cs_t14_1 lsb14_1 vss \{0.1f*cscale\}
-Cs_t15_0 lsb15_0 vss \{0.1f*cscale\}
-Cs_t15_1 lsb15_1 vss \{0.1f*cscale\}
+Cs_t1_0 lsb1_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t1_1 lsb1_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t2_0 lsb2_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t2_1 lsb2_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t3_0 lsb3_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t3_1 lsb3_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t4_0 lsb4_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t4_1 lsb4_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t5_0 lsb5_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t5_1 lsb5_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t6_0 lsb6_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t6_1 lsb6_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t7_0 lsb7_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t7_1 lsb7_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t8_0 lsb8_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t8_1 lsb8_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t9_0 lsb9_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t9_1 lsb9_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t10_0 lsb10_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t10_1 lsb10_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t11_0 lsb11_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t11_1 lsb11_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t12_0 lsb12_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t12_1 lsb12_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t13_0 lsb13_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t13_1 lsb13_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t14_0 lsb14_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t14_1 lsb14_1 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t15_0 lsb15_0 vss \{4*0.1f*cscale+3*cwire\}
+Cs_t15_1 lsb15_1 vss \{4*0.1f*cscale+3*cwire\}
 * plate bleeders
```
