# dqs_line_skew, attempt 2: attempt 1 with slvt fine-line inverters

## Change

The change was run on a copy of the tree, and it is not in the product's `dqs_delay` leaf.

From attempt 1, the 34 fine-line inverters (Mfl1 to Mfl34, 12 fins each) are slvt devices (from lvt).
A lower threshold leaves more of the supply as overdrive, so the same threshold spread moves each
stage's delay by less. Sizes and loads are those of attempt 1, and the cost in fins and capacitance
is the same, with the higher leakage of 68 slvt devices on top.

## Run

    rsync -a --exclude build/ build/attempts/round1/tree/ build/attempts/round2/tree/
    make netlists
    signoff sim signoff/bocca_dq.toml mismatch --corner ss --out build/run_ss -j 1

The copy was taken from the copy of attempt 1 and also carried attempt 2 of `vref_buf_offset` and
of `zq_comp_offset`.

## Figures

The bench stopped in its lines part and printed no figure for any row:

    mismatch bench failed: the lines part failed: code 0/0: no clock edge within 62.5 ps of 404.0 ps after the pad edge at 1.6333 ns

The lines part pairs each DQS edge with the output edge nearest the delay it expects, which at ss is
1.37 times the product line's delay at tt for code 0/0. No output edge of the slvt line fell within
62.5 ps of that, most likely because the line is faster. Its delays were not read from the run.

## Result

The skew was not measured. The attempt would need the bench's nominal line delays (its `NOMINAL`
table in `benches/mismatch/lines.py`) measured again on the new line, which this attempt did not
do. The `dqs_delay` bench was not run. The faster line would also shorten the fine range at every
corner unless the loads grew again.

## Patch

On top of attempt 1's patch:

```diff
--- a/cells/dqs_delay.sch
+++ b/cells/dqs_delay.sch
@@ -56,3 +56,3 @@
 C {lab_pin.sym} -220 120 0 0 {name=l16 lab=vss}
-C {pmos4.sym} 160 0 0 0 {name=Mfl1p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 160 0 0 0 {name=Mfl1p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 180 30 0 0 {name=l17 lab=f1}
@@ -61,4 +61,4 @@
 C {lab_pin.sym} 180 0 0 0 {name=l20 lab=vdd}
-T {fine stage, 12 fins: 4x the fins halves the delay spread of a stage} 220 -50 0 0 0.2 0.2 {}
-C {nmos4.sym} 160 120 0 0 {name=Mfl1n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+T {fine stage, 12 fins slvt: 4x the fins halves the delay spread of a stage, and the lower threshold cuts its share of the supply} 220 -50 0 0 0.2 0.2 {}
+C {nmos4.sym} 160 120 0 0 {name=Mfl1n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 180 90 0 0 {name=l21 lab=f1}
@@ -67,3 +67,3 @@
 C {lab_pin.sym} 180 120 0 0 {name=l24 lab=vss}
-C {pmos4.sym} 320 0 0 0 {name=Mfl2p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 320 0 0 0 {name=Mfl2p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 340 30 0 0 {name=l25 lab=f2}
@@ -72,3 +72,3 @@
 C {lab_pin.sym} 340 0 0 0 {name=l28 lab=vdd}
-C {nmos4.sym} 320 120 0 0 {name=Mfl2n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 320 120 0 0 {name=Mfl2n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 340 90 0 0 {name=l29 lab=f2}
@@ -77,3 +77,3 @@
 C {lab_pin.sym} 340 120 0 0 {name=l32 lab=vss}
-C {pmos4.sym} 480 0 0 0 {name=Mfl3p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 480 0 0 0 {name=Mfl3p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 500 30 0 0 {name=l33 lab=f3}
@@ -82,3 +82,3 @@
 C {lab_pin.sym} 500 0 0 0 {name=l36 lab=vdd}
-C {nmos4.sym} 480 120 0 0 {name=Mfl3n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 480 120 0 0 {name=Mfl3n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 500 90 0 0 {name=l37 lab=f3}
@@ -87,3 +87,3 @@
 C {lab_pin.sym} 500 120 0 0 {name=l40 lab=vss}
-C {pmos4.sym} 640 0 0 0 {name=Mfl4p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 640 0 0 0 {name=Mfl4p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 660 30 0 0 {name=l41 lab=f4}
@@ -92,3 +92,3 @@
 C {lab_pin.sym} 660 0 0 0 {name=l44 lab=vdd}
-C {nmos4.sym} 640 120 0 0 {name=Mfl4n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 640 120 0 0 {name=Mfl4n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 660 90 0 0 {name=l45 lab=f4}
@@ -97,3 +97,3 @@
 C {lab_pin.sym} 660 120 0 0 {name=l48 lab=vss}
-C {pmos4.sym} 800 0 0 0 {name=Mfl5p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 800 0 0 0 {name=Mfl5p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 820 30 0 0 {name=l49 lab=f5}
@@ -102,3 +102,3 @@
 C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
-C {nmos4.sym} 800 120 0 0 {name=Mfl5n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 800 120 0 0 {name=Mfl5n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 820 90 0 0 {name=l53 lab=f5}
@@ -107,3 +107,3 @@
 C {lab_pin.sym} 820 120 0 0 {name=l56 lab=vss}
-C {pmos4.sym} 960 0 0 0 {name=Mfl6p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 960 0 0 0 {name=Mfl6p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 980 30 0 0 {name=l57 lab=f6}
@@ -112,3 +112,3 @@
 C {lab_pin.sym} 980 0 0 0 {name=l60 lab=vdd}
-C {nmos4.sym} 960 120 0 0 {name=Mfl6n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 960 120 0 0 {name=Mfl6n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 980 90 0 0 {name=l61 lab=f6}
@@ -117,3 +117,3 @@
 C {lab_pin.sym} 980 120 0 0 {name=l64 lab=vss}
-C {pmos4.sym} 1120 0 0 0 {name=Mfl7p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1120 0 0 0 {name=Mfl7p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1140 30 0 0 {name=l65 lab=f7}
@@ -122,3 +122,3 @@
 C {lab_pin.sym} 1140 0 0 0 {name=l68 lab=vdd}
-C {nmos4.sym} 1120 120 0 0 {name=Mfl7n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1120 120 0 0 {name=Mfl7n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1140 90 0 0 {name=l69 lab=f7}
@@ -127,3 +127,3 @@
 C {lab_pin.sym} 1140 120 0 0 {name=l72 lab=vss}
-C {pmos4.sym} 1280 0 0 0 {name=Mfl8p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1280 0 0 0 {name=Mfl8p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1300 30 0 0 {name=l73 lab=f8}
@@ -132,3 +132,3 @@
 C {lab_pin.sym} 1300 0 0 0 {name=l76 lab=vdd}
-C {nmos4.sym} 1280 120 0 0 {name=Mfl8n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1280 120 0 0 {name=Mfl8n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1300 90 0 0 {name=l77 lab=f8}
@@ -137,3 +137,3 @@
 C {lab_pin.sym} 1300 120 0 0 {name=l80 lab=vss}
-C {pmos4.sym} 1440 0 0 0 {name=Mfl9p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1440 0 0 0 {name=Mfl9p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1460 30 0 0 {name=l81 lab=f9}
@@ -142,3 +142,3 @@
 C {lab_pin.sym} 1460 0 0 0 {name=l84 lab=vdd}
-C {nmos4.sym} 1440 120 0 0 {name=Mfl9n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1440 120 0 0 {name=Mfl9n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1460 90 0 0 {name=l85 lab=f9}
@@ -147,3 +147,3 @@
 C {lab_pin.sym} 1460 120 0 0 {name=l88 lab=vss}
-C {pmos4.sym} 1600 0 0 0 {name=Mfl10p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1600 0 0 0 {name=Mfl10p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1620 30 0 0 {name=l89 lab=f10}
@@ -152,3 +152,3 @@
 C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=vdd}
-C {nmos4.sym} 1600 120 0 0 {name=Mfl10n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1600 120 0 0 {name=Mfl10n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1620 90 0 0 {name=l93 lab=f10}
@@ -157,3 +157,3 @@
 C {lab_pin.sym} 1620 120 0 0 {name=l96 lab=vss}
-C {pmos4.sym} 1760 0 0 0 {name=Mfl11p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1760 0 0 0 {name=Mfl11p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1780 30 0 0 {name=l97 lab=f11}
@@ -162,3 +162,3 @@
 C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=vdd}
-C {nmos4.sym} 1760 120 0 0 {name=Mfl11n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1760 120 0 0 {name=Mfl11n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1780 90 0 0 {name=l101 lab=f11}
@@ -167,3 +167,3 @@
 C {lab_pin.sym} 1780 120 0 0 {name=l104 lab=vss}
-C {pmos4.sym} 1920 0 0 0 {name=Mfl12p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 1920 0 0 0 {name=Mfl12p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1940 30 0 0 {name=l105 lab=f12}
@@ -172,3 +172,3 @@
 C {lab_pin.sym} 1940 0 0 0 {name=l108 lab=vdd}
-C {nmos4.sym} 1920 120 0 0 {name=Mfl12n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 1920 120 0 0 {name=Mfl12n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 1940 90 0 0 {name=l109 lab=f12}
@@ -177,3 +177,3 @@
 C {lab_pin.sym} 1940 120 0 0 {name=l112 lab=vss}
-C {pmos4.sym} 2080 0 0 0 {name=Mfl13p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2080 0 0 0 {name=Mfl13p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2100 30 0 0 {name=l113 lab=f13}
@@ -182,3 +182,3 @@
 C {lab_pin.sym} 2100 0 0 0 {name=l116 lab=vdd}
-C {nmos4.sym} 2080 120 0 0 {name=Mfl13n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2080 120 0 0 {name=Mfl13n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2100 90 0 0 {name=l117 lab=f13}
@@ -187,3 +187,3 @@
 C {lab_pin.sym} 2100 120 0 0 {name=l120 lab=vss}
-C {pmos4.sym} 2240 0 0 0 {name=Mfl14p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2240 0 0 0 {name=Mfl14p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2260 30 0 0 {name=l121 lab=f14}
@@ -192,3 +192,3 @@
 C {lab_pin.sym} 2260 0 0 0 {name=l124 lab=vdd}
-C {nmos4.sym} 2240 120 0 0 {name=Mfl14n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2240 120 0 0 {name=Mfl14n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2260 90 0 0 {name=l125 lab=f14}
@@ -197,3 +197,3 @@
 C {lab_pin.sym} 2260 120 0 0 {name=l128 lab=vss}
-C {pmos4.sym} 2400 0 0 0 {name=Mfl15p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2400 0 0 0 {name=Mfl15p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2420 30 0 0 {name=l129 lab=f15}
@@ -202,3 +202,3 @@
 C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vdd}
-C {nmos4.sym} 2400 120 0 0 {name=Mfl15n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2400 120 0 0 {name=Mfl15n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2420 90 0 0 {name=l133 lab=f15}
@@ -207,3 +207,3 @@
 C {lab_pin.sym} 2420 120 0 0 {name=l136 lab=vss}
-C {pmos4.sym} 2560 0 0 0 {name=Mfl16p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2560 0 0 0 {name=Mfl16p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2580 30 0 0 {name=l137 lab=f16}
@@ -212,3 +212,3 @@
 C {lab_pin.sym} 2580 0 0 0 {name=l140 lab=vdd}
-C {nmos4.sym} 2560 120 0 0 {name=Mfl16n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2560 120 0 0 {name=Mfl16n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2580 90 0 0 {name=l141 lab=f16}
@@ -217,3 +217,3 @@
 C {lab_pin.sym} 2580 120 0 0 {name=l144 lab=vss}
-C {pmos4.sym} 2720 0 0 0 {name=Mfl17p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2720 0 0 0 {name=Mfl17p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2740 30 0 0 {name=l145 lab=f17}
@@ -222,3 +222,3 @@
 C {lab_pin.sym} 2740 0 0 0 {name=l148 lab=vdd}
-C {nmos4.sym} 2720 120 0 0 {name=Mfl17n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2720 120 0 0 {name=Mfl17n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2740 90 0 0 {name=l149 lab=f17}
@@ -227,3 +227,3 @@
 C {lab_pin.sym} 2740 120 0 0 {name=l152 lab=vss}
-C {pmos4.sym} 2880 0 0 0 {name=Mfl18p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 2880 0 0 0 {name=Mfl18p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2900 30 0 0 {name=l153 lab=f18}
@@ -232,3 +232,3 @@
 C {lab_pin.sym} 2900 0 0 0 {name=l156 lab=vdd}
-C {nmos4.sym} 2880 120 0 0 {name=Mfl18n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 2880 120 0 0 {name=Mfl18n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 2900 90 0 0 {name=l157 lab=f18}
@@ -237,3 +237,3 @@
 C {lab_pin.sym} 2900 120 0 0 {name=l160 lab=vss}
-C {pmos4.sym} 3040 0 0 0 {name=Mfl19p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3040 0 0 0 {name=Mfl19p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3060 30 0 0 {name=l161 lab=f19}
@@ -242,3 +242,3 @@
 C {lab_pin.sym} 3060 0 0 0 {name=l164 lab=vdd}
-C {nmos4.sym} 3040 120 0 0 {name=Mfl19n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3040 120 0 0 {name=Mfl19n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3060 90 0 0 {name=l165 lab=f19}
@@ -247,3 +247,3 @@
 C {lab_pin.sym} 3060 120 0 0 {name=l168 lab=vss}
-C {pmos4.sym} 3200 0 0 0 {name=Mfl20p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3200 0 0 0 {name=Mfl20p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3220 30 0 0 {name=l169 lab=f20}
@@ -252,3 +252,3 @@
 C {lab_pin.sym} 3220 0 0 0 {name=l172 lab=vdd}
-C {nmos4.sym} 3200 120 0 0 {name=Mfl20n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3200 120 0 0 {name=Mfl20n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3220 90 0 0 {name=l173 lab=f20}
@@ -257,3 +257,3 @@
 C {lab_pin.sym} 3220 120 0 0 {name=l176 lab=vss}
-C {pmos4.sym} 3360 0 0 0 {name=Mfl21p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3360 0 0 0 {name=Mfl21p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3380 30 0 0 {name=l177 lab=f21}
@@ -262,3 +262,3 @@
 C {lab_pin.sym} 3380 0 0 0 {name=l180 lab=vdd}
-C {nmos4.sym} 3360 120 0 0 {name=Mfl21n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3360 120 0 0 {name=Mfl21n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3380 90 0 0 {name=l181 lab=f21}
@@ -267,3 +267,3 @@
 C {lab_pin.sym} 3380 120 0 0 {name=l184 lab=vss}
-C {pmos4.sym} 3520 0 0 0 {name=Mfl22p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3520 0 0 0 {name=Mfl22p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3540 30 0 0 {name=l185 lab=f22}
@@ -272,3 +272,3 @@
 C {lab_pin.sym} 3540 0 0 0 {name=l188 lab=vdd}
-C {nmos4.sym} 3520 120 0 0 {name=Mfl22n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3520 120 0 0 {name=Mfl22n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3540 90 0 0 {name=l189 lab=f22}
@@ -277,3 +277,3 @@
 C {lab_pin.sym} 3540 120 0 0 {name=l192 lab=vss}
-C {pmos4.sym} 3680 0 0 0 {name=Mfl23p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3680 0 0 0 {name=Mfl23p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3700 30 0 0 {name=l193 lab=f23}
@@ -282,3 +282,3 @@
 C {lab_pin.sym} 3700 0 0 0 {name=l196 lab=vdd}
-C {nmos4.sym} 3680 120 0 0 {name=Mfl23n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3680 120 0 0 {name=Mfl23n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3700 90 0 0 {name=l197 lab=f23}
@@ -287,3 +287,3 @@
 C {lab_pin.sym} 3700 120 0 0 {name=l200 lab=vss}
-C {pmos4.sym} 3840 0 0 0 {name=Mfl24p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 3840 0 0 0 {name=Mfl24p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3860 30 0 0 {name=l201 lab=f24}
@@ -292,3 +292,3 @@
 C {lab_pin.sym} 3860 0 0 0 {name=l204 lab=vdd}
-C {nmos4.sym} 3840 120 0 0 {name=Mfl24n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 3840 120 0 0 {name=Mfl24n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 3860 90 0 0 {name=l205 lab=f24}
@@ -297,3 +297,3 @@
 C {lab_pin.sym} 3860 120 0 0 {name=l208 lab=vss}
-C {pmos4.sym} 4000 0 0 0 {name=Mfl25p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4000 0 0 0 {name=Mfl25p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4020 30 0 0 {name=l209 lab=f25}
@@ -302,3 +302,3 @@
 C {lab_pin.sym} 4020 0 0 0 {name=l212 lab=vdd}
-C {nmos4.sym} 4000 120 0 0 {name=Mfl25n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4000 120 0 0 {name=Mfl25n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4020 90 0 0 {name=l213 lab=f25}
@@ -307,3 +307,3 @@
 C {lab_pin.sym} 4020 120 0 0 {name=l216 lab=vss}
-C {pmos4.sym} 4160 0 0 0 {name=Mfl26p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4160 0 0 0 {name=Mfl26p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4180 30 0 0 {name=l217 lab=f26}
@@ -312,3 +312,3 @@
 C {lab_pin.sym} 4180 0 0 0 {name=l220 lab=vdd}
-C {nmos4.sym} 4160 120 0 0 {name=Mfl26n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4160 120 0 0 {name=Mfl26n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4180 90 0 0 {name=l221 lab=f26}
@@ -317,3 +317,3 @@
 C {lab_pin.sym} 4180 120 0 0 {name=l224 lab=vss}
-C {pmos4.sym} 4320 0 0 0 {name=Mfl27p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4320 0 0 0 {name=Mfl27p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4340 30 0 0 {name=l225 lab=f27}
@@ -322,3 +322,3 @@
 C {lab_pin.sym} 4340 0 0 0 {name=l228 lab=vdd}
-C {nmos4.sym} 4320 120 0 0 {name=Mfl27n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4320 120 0 0 {name=Mfl27n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4340 90 0 0 {name=l229 lab=f27}
@@ -327,3 +327,3 @@
 C {lab_pin.sym} 4340 120 0 0 {name=l232 lab=vss}
-C {pmos4.sym} 4480 0 0 0 {name=Mfl28p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4480 0 0 0 {name=Mfl28p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4500 30 0 0 {name=l233 lab=f28}
@@ -332,3 +332,3 @@
 C {lab_pin.sym} 4500 0 0 0 {name=l236 lab=vdd}
-C {nmos4.sym} 4480 120 0 0 {name=Mfl28n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4480 120 0 0 {name=Mfl28n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4500 90 0 0 {name=l237 lab=f28}
@@ -337,3 +337,3 @@
 C {lab_pin.sym} 4500 120 0 0 {name=l240 lab=vss}
-C {pmos4.sym} 4640 0 0 0 {name=Mfl29p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4640 0 0 0 {name=Mfl29p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4660 30 0 0 {name=l241 lab=f29}
@@ -342,3 +342,3 @@
 C {lab_pin.sym} 4660 0 0 0 {name=l244 lab=vdd}
-C {nmos4.sym} 4640 120 0 0 {name=Mfl29n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4640 120 0 0 {name=Mfl29n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4660 90 0 0 {name=l245 lab=f29}
@@ -347,3 +347,3 @@
 C {lab_pin.sym} 4660 120 0 0 {name=l248 lab=vss}
-C {pmos4.sym} 4800 0 0 0 {name=Mfl30p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4800 0 0 0 {name=Mfl30p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4820 30 0 0 {name=l249 lab=f30}
@@ -352,3 +352,3 @@
 C {lab_pin.sym} 4820 0 0 0 {name=l252 lab=vdd}
-C {nmos4.sym} 4800 120 0 0 {name=Mfl30n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4800 120 0 0 {name=Mfl30n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4820 90 0 0 {name=l253 lab=f30}
@@ -357,3 +357,3 @@
 C {lab_pin.sym} 4820 120 0 0 {name=l256 lab=vss}
-C {pmos4.sym} 4960 0 0 0 {name=Mfl31p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 4960 0 0 0 {name=Mfl31p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4980 30 0 0 {name=l257 lab=f31}
@@ -362,3 +362,3 @@
 C {lab_pin.sym} 4980 0 0 0 {name=l260 lab=vdd}
-C {nmos4.sym} 4960 120 0 0 {name=Mfl31n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 4960 120 0 0 {name=Mfl31n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 4980 90 0 0 {name=l261 lab=f31}
@@ -367,3 +367,3 @@
 C {lab_pin.sym} 4980 120 0 0 {name=l264 lab=vss}
-C {pmos4.sym} 5120 0 0 0 {name=Mfl32p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 5120 0 0 0 {name=Mfl32p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5140 30 0 0 {name=l265 lab=f32}
@@ -372,3 +372,3 @@
 C {lab_pin.sym} 5140 0 0 0 {name=l268 lab=vdd}
-C {nmos4.sym} 5120 120 0 0 {name=Mfl32n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 5120 120 0 0 {name=Mfl32n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5140 90 0 0 {name=l269 lab=f32}
@@ -377,3 +377,3 @@
 C {lab_pin.sym} 5140 120 0 0 {name=l272 lab=vss}
-C {pmos4.sym} 5280 0 0 0 {name=Mfl33p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 5280 0 0 0 {name=Mfl33p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5300 30 0 0 {name=l273 lab=f33}
@@ -382,3 +382,3 @@
 C {lab_pin.sym} 5300 0 0 0 {name=l276 lab=vdd}
-C {nmos4.sym} 5280 120 0 0 {name=Mfl33n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 5280 120 0 0 {name=Mfl33n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5300 90 0 0 {name=l277 lab=f33}
@@ -387,3 +387,3 @@
 C {lab_pin.sym} 5300 120 0 0 {name=l280 lab=vss}
-C {pmos4.sym} 5440 0 0 0 {name=Mfl34p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {pmos4.sym} 5440 0 0 0 {name=Mfl34p model=pmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5460 30 0 0 {name=l281 lab=f34}
@@ -392,3 +392,3 @@
 C {lab_pin.sym} 5460 0 0 0 {name=l284 lab=vdd}
-C {nmos4.sym} 5440 120 0 0 {name=Mfl34n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
+C {nmos4.sym} 5440 120 0 0 {name=Mfl34n model=nmos_slvt w=0 l=20n extra="nfin=12" m=1}
 C {lab_pin.sym} 5460 90 0 0 {name=l285 lab=f34}
```
