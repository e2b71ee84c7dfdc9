v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DQS fine-code decoder, shared by both delay lines} -400 -700 0 0 0.2 0.2 {}
T {Outputs are single-bit pins, so that no bus joins with commas on a wrapped port line} -400 -640 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=fine[6:0]}
C {opin.sym} -280 -600 0 0 {name=p2 lab=seg[7]}
C {opin.sym} -160 -600 0 0 {name=p3 lab=seg[6]}
C {opin.sym} -40 -600 0 0 {name=p4 lab=seg[5]}
C {opin.sym} 80 -600 0 0 {name=p5 lab=seg[4]}
C {opin.sym} 200 -600 0 0 {name=p6 lab=seg[3]}
C {opin.sym} 320 -600 0 0 {name=p7 lab=seg[2]}
C {opin.sym} 440 -600 0 0 {name=p8 lab=seg[1]}
C {opin.sym} 560 -600 0 0 {name=p9 lab=therm[15]}
C {opin.sym} 680 -600 0 0 {name=p10 lab=therm[14]}
C {opin.sym} 800 -600 0 0 {name=p11 lab=therm[13]}
C {opin.sym} 920 -600 0 0 {name=p12 lab=therm[12]}
C {opin.sym} 1040 -600 0 0 {name=p13 lab=therm[11]}
C {opin.sym} 1160 -600 0 0 {name=p14 lab=therm[10]}
C {opin.sym} 1280 -600 0 0 {name=p15 lab=therm[9]}
C {opin.sym} 1400 -600 0 0 {name=p16 lab=therm[8]}
C {opin.sym} 1520 -600 0 0 {name=p17 lab=therm[7]}
C {opin.sym} 1640 -600 0 0 {name=p18 lab=therm[6]}
C {opin.sym} 1760 -600 0 0 {name=p19 lab=therm[5]}
C {opin.sym} 1880 -600 0 0 {name=p20 lab=therm[4]}
C {opin.sym} 2000 -600 0 0 {name=p21 lab=therm[3]}
C {opin.sym} 2120 -600 0 0 {name=p22 lab=therm[2]}
C {opin.sym} 2240 -600 0 0 {name=p23 lab=therm[1]}
C {iopin.sym} 2360 -600 0 0 {name=p24 lab=vdd}
C {iopin.sym} 2480 -600 0 0 {name=p25 lab=vss}
T {Segment decode, one gate per output on the inverted bits} 0 -200 0 0 0.2 0.2 {}
C {pmos4.sym} 0 0 0 0 {name=MIp[6:4] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fine_n[6:4]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fine[6:4]}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nmos4.sym} 0 120 0 0 {name=MIn[6:4] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=fine_n[6:4]}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=fine[6:4]}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 60 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 240 0 0 0 {name=MS1p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 30 0 0 {name=l9 lab=seg[1]}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=fine_n[6]}
C {lab_pin.sym} 260 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
C {pmos4.sym} 320 0 0 0 {name=MS1p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 30 0 0 {name=l13 lab=seg[1]}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=fine_n[5]}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vdd}
C {pmos4.sym} 400 0 0 0 {name=MS1p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=seg[1]}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=fine_n[4]}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {nmos4.sym} 240 120 0 0 {name=MS1n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 90 0 0 {name=l21 lab=seg[1]}
C {lab_pin.sym} 220 120 0 0 {name=l22 lab=fine_n[6]}
C {lab_pin.sym} 260 150 0 0 {name=l23 lab=s1_a}
C {lab_pin.sym} 260 120 0 0 {name=l24 lab=vss}
C {nmos4.sym} 240 240 0 0 {name=MS1n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 210 0 0 {name=l25 lab=s1_a}
C {lab_pin.sym} 220 240 0 0 {name=l26 lab=fine_n[5]}
C {lab_pin.sym} 260 270 0 0 {name=l27 lab=s1_b}
C {lab_pin.sym} 260 240 0 0 {name=l28 lab=vss}
C {nmos4.sym} 240 360 0 0 {name=MS1n2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 330 0 0 {name=l29 lab=s1_b}
C {lab_pin.sym} 220 360 0 0 {name=l30 lab=fine_n[4]}
C {lab_pin.sym} 260 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 260 360 0 0 {name=l32 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 300 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 560 0 0 0 {name=MS2p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 580 30 0 0 {name=l33 lab=seg[2]}
C {lab_pin.sym} 540 0 0 0 {name=l34 lab=fine_n[6]}
C {lab_pin.sym} 580 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=vdd}
C {pmos4.sym} 640 0 0 0 {name=MS2p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 660 30 0 0 {name=l37 lab=seg[2]}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=fine_n[5]}
C {lab_pin.sym} 660 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l40 lab=vdd}
C {nmos4.sym} 560 120 0 0 {name=MS2n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 580 90 0 0 {name=l41 lab=seg[2]}
C {lab_pin.sym} 540 120 0 0 {name=l42 lab=fine_n[6]}
C {lab_pin.sym} 580 150 0 0 {name=l43 lab=s2_a}
C {lab_pin.sym} 580 120 0 0 {name=l44 lab=vss}
C {nmos4.sym} 560 240 0 0 {name=MS2n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 580 210 0 0 {name=l45 lab=s2_a}
C {lab_pin.sym} 540 240 0 0 {name=l46 lab=fine_n[5]}
C {lab_pin.sym} 580 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l48 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 620 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 800 0 0 0 {name=MS3p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 30 0 0 {name=l49 lab=seg[3]}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=fine_n[6]}
C {lab_pin.sym} 820 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {pmos4.sym} 880 0 0 0 {name=MS3p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 900 30 0 0 {name=l53 lab=s3_b}
C {lab_pin.sym} 860 0 0 0 {name=l54 lab=fine_n[5]}
C {lab_pin.sym} 900 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l56 lab=vdd}
C {pmos4.sym} 880 120 0 0 {name=MS3p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 900 150 0 0 {name=l57 lab=seg[3]}
C {lab_pin.sym} 860 120 0 0 {name=l58 lab=fine_n[4]}
C {lab_pin.sym} 900 90 0 0 {name=l59 lab=s3_b}
C {lab_pin.sym} 900 120 0 0 {name=l60 lab=vdd}
C {nmos4.sym} 800 240 0 0 {name=MS3n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 210 0 0 {name=l61 lab=seg[3]}
C {lab_pin.sym} 780 240 0 0 {name=l62 lab=fine_n[6]}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=s3_a}
C {lab_pin.sym} 820 240 0 0 {name=l64 lab=vss}
C {nmos4.sym} 800 360 0 0 {name=MS3n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 330 0 0 {name=l65 lab=s3_a}
C {lab_pin.sym} 780 360 0 0 {name=l66 lab=fine_n[5]}
C {lab_pin.sym} 820 390 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l68 lab=vss}
C {nmos4.sym} 880 360 0 0 {name=MS3n2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 900 330 0 0 {name=l69 lab=s3_a}
C {lab_pin.sym} 860 360 0 0 {name=l70 lab=fine_n[4]}
C {lab_pin.sym} 900 390 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 900 360 0 0 {name=l72 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 860 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 0 0 0 {name=MS4p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l73 lab=seg[4]}
C {lab_pin.sym} 1020 0 0 0 {name=l74 lab=fine_n[6]}
C {lab_pin.sym} 1060 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l76 lab=vdd}
C {nmos4.sym} 1040 120 0 0 {name=MS4n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1060 90 0 0 {name=l77 lab=seg[4]}
C {lab_pin.sym} 1020 120 0 0 {name=l78 lab=fine_n[6]}
C {lab_pin.sym} 1060 150 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 120 0 0 {name=l80 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1100 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 0 0 0 {name=MS5p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l81 lab=s5_b}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=fine_n[6]}
C {lab_pin.sym} 1220 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=vdd}
C {pmos4.sym} 1200 120 0 0 {name=MS5p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 150 0 0 {name=l85 lab=seg[5]}
C {lab_pin.sym} 1180 120 0 0 {name=l86 lab=fine_n[5]}
C {lab_pin.sym} 1220 90 0 0 {name=l87 lab=s5_b}
C {lab_pin.sym} 1220 120 0 0 {name=l88 lab=vdd}
C {pmos4.sym} 1280 120 0 0 {name=MS5p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 150 0 0 {name=l89 lab=seg[5]}
C {lab_pin.sym} 1260 120 0 0 {name=l90 lab=fine_n[4]}
C {lab_pin.sym} 1300 90 0 0 {name=l91 lab=s5_b}
C {lab_pin.sym} 1300 120 0 0 {name=l92 lab=vdd}
C {nmos4.sym} 1200 240 0 0 {name=MS5n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 210 0 0 {name=l93 lab=seg[5]}
C {lab_pin.sym} 1180 240 0 0 {name=l94 lab=fine_n[6]}
C {lab_pin.sym} 1220 270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l96 lab=vss}
C {nmos4.sym} 1280 240 0 0 {name=MS5n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 210 0 0 {name=l97 lab=seg[5]}
C {lab_pin.sym} 1260 240 0 0 {name=l98 lab=fine_n[5]}
C {lab_pin.sym} 1300 270 0 0 {name=l99 lab=s5_a}
C {lab_pin.sym} 1300 240 0 0 {name=l100 lab=vss}
C {nmos4.sym} 1280 360 0 0 {name=MS5n2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 330 0 0 {name=l101 lab=s5_a}
C {lab_pin.sym} 1260 360 0 0 {name=l102 lab=fine_n[4]}
C {lab_pin.sym} 1300 390 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1300 360 0 0 {name=l104 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1260 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 1440 0 0 0 {name=MS6p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1460 30 0 0 {name=l105 lab=s6_b}
C {lab_pin.sym} 1420 0 0 0 {name=l106 lab=fine_n[6]}
C {lab_pin.sym} 1460 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l108 lab=vdd}
C {pmos4.sym} 1440 120 0 0 {name=MS6p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1460 150 0 0 {name=l109 lab=seg[6]}
C {lab_pin.sym} 1420 120 0 0 {name=l110 lab=fine_n[5]}
C {lab_pin.sym} 1460 90 0 0 {name=l111 lab=s6_b}
C {lab_pin.sym} 1460 120 0 0 {name=l112 lab=vdd}
C {nmos4.sym} 1440 240 0 0 {name=MS6n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1460 210 0 0 {name=l113 lab=seg[6]}
C {lab_pin.sym} 1420 240 0 0 {name=l114 lab=fine_n[6]}
C {lab_pin.sym} 1460 270 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l116 lab=vss}
C {nmos4.sym} 1520 240 0 0 {name=MS6n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1540 210 0 0 {name=l117 lab=seg[6]}
C {lab_pin.sym} 1500 240 0 0 {name=l118 lab=fine_n[5]}
C {lab_pin.sym} 1540 270 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1540 240 0 0 {name=l120 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1500 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 1680 0 0 0 {name=MS7p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1700 30 0 0 {name=l121 lab=s7_b}
C {lab_pin.sym} 1660 0 0 0 {name=l122 lab=fine_n[6]}
C {lab_pin.sym} 1700 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l124 lab=vdd}
C {pmos4.sym} 1680 120 0 0 {name=MS7p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1700 150 0 0 {name=l125 lab=s7_c}
C {lab_pin.sym} 1660 120 0 0 {name=l126 lab=fine_n[5]}
C {lab_pin.sym} 1700 90 0 0 {name=l127 lab=s7_b}
C {lab_pin.sym} 1700 120 0 0 {name=l128 lab=vdd}
C {pmos4.sym} 1680 240 0 0 {name=MS7p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l129 lab=seg[7]}
C {lab_pin.sym} 1660 240 0 0 {name=l130 lab=fine_n[4]}
C {lab_pin.sym} 1700 210 0 0 {name=l131 lab=s7_c}
C {lab_pin.sym} 1700 240 0 0 {name=l132 lab=vdd}
C {nmos4.sym} 1680 360 0 0 {name=MS7n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1700 330 0 0 {name=l133 lab=seg[7]}
C {lab_pin.sym} 1660 360 0 0 {name=l134 lab=fine_n[6]}
C {lab_pin.sym} 1700 390 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1700 360 0 0 {name=l136 lab=vss}
C {nmos4.sym} 1760 360 0 0 {name=MS7n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1780 330 0 0 {name=l137 lab=seg[7]}
C {lab_pin.sym} 1740 360 0 0 {name=l138 lab=fine_n[5]}
C {lab_pin.sym} 1780 390 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1780 360 0 0 {name=l140 lab=vss}
C {nmos4.sym} 1840 360 0 0 {name=MS7n2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1860 330 0 0 {name=l141 lab=seg[7]}
C {lab_pin.sym} 1820 360 0 0 {name=l142 lab=fine_n[4]}
C {lab_pin.sym} 1860 390 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1860 360 0 0 {name=l144 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1740 -50 0 0 0.2 0.2 {}
T {Inverted 3-step thermometers of fine[1:0] and fine[3:2]} 0 500 0 0 0.2 0.2 {}
C {pmos4.sym} 0 700 0 0 {name=ML1p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 730 0 0 {name=l145 lab=l1_b}
C {lab_pin.sym} -20 700 0 0 {name=l146 lab=fine[1]}
C {lab_pin.sym} 20 670 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l148 lab=vdd}
C {pmos4.sym} 0 820 0 0 {name=ML1p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 850 0 0 {name=l149 lab=low_n[1]}
C {lab_pin.sym} -20 820 0 0 {name=l150 lab=fine[0]}
C {lab_pin.sym} 20 790 0 0 {name=l151 lab=l1_b}
C {lab_pin.sym} 20 820 0 0 {name=l152 lab=vdd}
C {nmos4.sym} 0 940 0 0 {name=ML1n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 910 0 0 {name=l153 lab=low_n[1]}
C {lab_pin.sym} -20 940 0 0 {name=l154 lab=fine[1]}
C {lab_pin.sym} 20 970 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 940 0 0 {name=l156 lab=vss}
C {nmos4.sym} 80 940 0 0 {name=ML1n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 100 910 0 0 {name=l157 lab=low_n[1]}
C {lab_pin.sym} 60 940 0 0 {name=l158 lab=fine[0]}
C {lab_pin.sym} 100 970 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 100 940 0 0 {name=l160 lab=vss}
C {pmos4.sym} 240 700 0 0 {name=ML2p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 730 0 0 {name=l161 lab=low_n[2]}
C {lab_pin.sym} 220 700 0 0 {name=l162 lab=fine[1]}
C {lab_pin.sym} 260 670 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 260 700 0 0 {name=l164 lab=vdd}
C {nmos4.sym} 240 820 0 0 {name=ML2n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 790 0 0 {name=l165 lab=low_n[2]}
C {lab_pin.sym} 220 820 0 0 {name=l166 lab=fine[1]}
C {lab_pin.sym} 260 850 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 260 820 0 0 {name=l168 lab=vss}
C {pmos4.sym} 400 700 0 0 {name=ML3p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 730 0 0 {name=l169 lab=low_n[3]}
C {lab_pin.sym} 380 700 0 0 {name=l170 lab=fine[1]}
C {lab_pin.sym} 420 670 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l172 lab=vdd}
C {pmos4.sym} 480 700 0 0 {name=ML3p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 500 730 0 0 {name=l173 lab=low_n[3]}
C {lab_pin.sym} 460 700 0 0 {name=l174 lab=fine[0]}
C {lab_pin.sym} 500 670 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 500 700 0 0 {name=l176 lab=vdd}
C {nmos4.sym} 400 820 0 0 {name=ML3n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 790 0 0 {name=l177 lab=low_n[3]}
C {lab_pin.sym} 380 820 0 0 {name=l178 lab=fine[1]}
C {lab_pin.sym} 420 850 0 0 {name=l179 lab=l3_a}
C {lab_pin.sym} 420 820 0 0 {name=l180 lab=vss}
C {nmos4.sym} 400 940 0 0 {name=ML3n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 910 0 0 {name=l181 lab=l3_a}
C {lab_pin.sym} 380 940 0 0 {name=l182 lab=fine[0]}
C {lab_pin.sym} 420 970 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 420 940 0 0 {name=l184 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 60 650 0 0 0.2 0.2 {}
C {pmos4.sym} 800 700 0 0 {name=MH1p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 730 0 0 {name=l185 lab=h1_b}
C {lab_pin.sym} 780 700 0 0 {name=l186 lab=fine[3]}
C {lab_pin.sym} 820 670 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l188 lab=vdd}
C {pmos4.sym} 800 820 0 0 {name=MH1p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 850 0 0 {name=l189 lab=high_n[1]}
C {lab_pin.sym} 780 820 0 0 {name=l190 lab=fine[2]}
C {lab_pin.sym} 820 790 0 0 {name=l191 lab=h1_b}
C {lab_pin.sym} 820 820 0 0 {name=l192 lab=vdd}
C {nmos4.sym} 800 940 0 0 {name=MH1n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 910 0 0 {name=l193 lab=high_n[1]}
C {lab_pin.sym} 780 940 0 0 {name=l194 lab=fine[3]}
C {lab_pin.sym} 820 970 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 820 940 0 0 {name=l196 lab=vss}
C {nmos4.sym} 880 940 0 0 {name=MH1n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 900 910 0 0 {name=l197 lab=high_n[1]}
C {lab_pin.sym} 860 940 0 0 {name=l198 lab=fine[2]}
C {lab_pin.sym} 900 970 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 900 940 0 0 {name=l200 lab=vss}
C {pmos4.sym} 1040 700 0 0 {name=MH2p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1060 730 0 0 {name=l201 lab=high_n[2]}
C {lab_pin.sym} 1020 700 0 0 {name=l202 lab=fine[3]}
C {lab_pin.sym} 1060 670 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l204 lab=vdd}
C {nmos4.sym} 1040 820 0 0 {name=MH2n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1060 790 0 0 {name=l205 lab=high_n[2]}
C {lab_pin.sym} 1020 820 0 0 {name=l206 lab=fine[3]}
C {lab_pin.sym} 1060 850 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1060 820 0 0 {name=l208 lab=vss}
C {pmos4.sym} 1200 700 0 0 {name=MH3p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 730 0 0 {name=l209 lab=high_n[3]}
C {lab_pin.sym} 1180 700 0 0 {name=l210 lab=fine[3]}
C {lab_pin.sym} 1220 670 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l212 lab=vdd}
C {pmos4.sym} 1280 700 0 0 {name=MH3p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 730 0 0 {name=l213 lab=high_n[3]}
C {lab_pin.sym} 1260 700 0 0 {name=l214 lab=fine[2]}
C {lab_pin.sym} 1300 670 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1300 700 0 0 {name=l216 lab=vdd}
C {nmos4.sym} 1200 820 0 0 {name=MH3n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 790 0 0 {name=l217 lab=high_n[3]}
C {lab_pin.sym} 1180 820 0 0 {name=l218 lab=fine[3]}
C {lab_pin.sym} 1220 850 0 0 {name=l219 lab=h3_a}
C {lab_pin.sym} 1220 820 0 0 {name=l220 lab=vss}
C {nmos4.sym} 1200 940 0 0 {name=MH3n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 910 0 0 {name=l221 lab=h3_a}
C {lab_pin.sym} 1180 940 0 0 {name=l222 lab=fine[2]}
C {lab_pin.sym} 1220 970 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1220 940 0 0 {name=l224 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 860 650 0 0 0.2 0.2 {}
T {Unit decode, one gate per output on the inverted thermometers} 0 1200 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1400 0 0 {name=MT0pa[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1430 0 0 {name=l225 lab=therm[3:1]}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=high_n[1]}
C {lab_pin.sym} 20 1370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vdd}
C {pmos4.sym} 80 1400 0 0 {name=MT0pb[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 100 1430 0 0 {name=l229 lab=therm[3:1]}
C {lab_pin.sym} 60 1400 0 0 {name=l230 lab=low_n[3:1]}
C {lab_pin.sym} 100 1370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 100 1400 0 0 {name=l232 lab=vdd}
C {nmos4.sym} 0 1520 0 0 {name=MT0na[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1490 0 0 {name=l233 lab=therm[3:1]}
C {lab_pin.sym} -20 1520 0 0 {name=l234 lab=high_n[1]}
C {lab_pin.sym} 20 1550 0 0 {name=l235 lab=t0_a[3:1]}
C {lab_pin.sym} 20 1520 0 0 {name=l236 lab=vss}
C {nmos4.sym} 0 1640 0 0 {name=MT0nb[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1610 0 0 {name=l237 lab=t0_a[3:1]}
C {lab_pin.sym} -20 1640 0 0 {name=l238 lab=low_n[3:1]}
C {lab_pin.sym} 20 1670 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 20 1640 0 0 {name=l240 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 60 1350 0 0 0.2 0.2 {}
C {pmos4.sym} 320 1400 0 0 {name=MT1pa[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 1430 0 0 {name=l241 lab=therm[7:5]}
C {lab_pin.sym} 300 1400 0 0 {name=l242 lab=high_n[2]}
C {lab_pin.sym} 340 1370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 340 1400 0 0 {name=l244 lab=vdd}
C {pmos4.sym} 400 1400 0 0 {name=MT1pb[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 1430 0 0 {name=l245 lab=t1_b[3:1]}
C {lab_pin.sym} 380 1400 0 0 {name=l246 lab=low_n[3:1]}
C {lab_pin.sym} 420 1370 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 420 1400 0 0 {name=l248 lab=vdd}
C {pmos4.sym} 400 1520 0 0 {name=MT1pc[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 1550 0 0 {name=l249 lab=therm[7:5]}
C {lab_pin.sym} 380 1520 0 0 {name=l250 lab=high_n[1]}
C {lab_pin.sym} 420 1490 0 0 {name=l251 lab=t1_b[3:1]}
C {lab_pin.sym} 420 1520 0 0 {name=l252 lab=vdd}
C {nmos4.sym} 320 1640 0 0 {name=MT1na[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 1610 0 0 {name=l253 lab=therm[7:5]}
C {lab_pin.sym} 300 1640 0 0 {name=l254 lab=high_n[2]}
C {lab_pin.sym} 340 1670 0 0 {name=l255 lab=t1_a[3:1]}
C {lab_pin.sym} 340 1640 0 0 {name=l256 lab=vss}
C {nmos4.sym} 320 1760 0 0 {name=MT1nb[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 1730 0 0 {name=l257 lab=t1_a[3:1]}
C {lab_pin.sym} 300 1760 0 0 {name=l258 lab=high_n[1]}
C {lab_pin.sym} 340 1790 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 340 1760 0 0 {name=l260 lab=vss}
C {nmos4.sym} 400 1760 0 0 {name=MT1nc[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 1730 0 0 {name=l261 lab=t1_a[3:1]}
C {lab_pin.sym} 380 1760 0 0 {name=l262 lab=low_n[3:1]}
C {lab_pin.sym} 420 1790 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 420 1760 0 0 {name=l264 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 380 1350 0 0 0.2 0.2 {}
C {pmos4.sym} 640 1400 0 0 {name=MT2pa[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 660 1430 0 0 {name=l265 lab=therm[11:9]}
C {lab_pin.sym} 620 1400 0 0 {name=l266 lab=high_n[3]}
C {lab_pin.sym} 660 1370 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 660 1400 0 0 {name=l268 lab=vdd}
C {pmos4.sym} 720 1400 0 0 {name=MT2pb[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 1430 0 0 {name=l269 lab=t2_b[3:1]}
C {lab_pin.sym} 700 1400 0 0 {name=l270 lab=low_n[3:1]}
C {lab_pin.sym} 740 1370 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 740 1400 0 0 {name=l272 lab=vdd}
C {pmos4.sym} 720 1520 0 0 {name=MT2pc[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 1550 0 0 {name=l273 lab=therm[11:9]}
C {lab_pin.sym} 700 1520 0 0 {name=l274 lab=high_n[2]}
C {lab_pin.sym} 740 1490 0 0 {name=l275 lab=t2_b[3:1]}
C {lab_pin.sym} 740 1520 0 0 {name=l276 lab=vdd}
C {nmos4.sym} 640 1640 0 0 {name=MT2na[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 660 1610 0 0 {name=l277 lab=therm[11:9]}
C {lab_pin.sym} 620 1640 0 0 {name=l278 lab=high_n[3]}
C {lab_pin.sym} 660 1670 0 0 {name=l279 lab=t2_a[3:1]}
C {lab_pin.sym} 660 1640 0 0 {name=l280 lab=vss}
C {nmos4.sym} 640 1760 0 0 {name=MT2nb[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 660 1730 0 0 {name=l281 lab=t2_a[3:1]}
C {lab_pin.sym} 620 1760 0 0 {name=l282 lab=high_n[2]}
C {lab_pin.sym} 660 1790 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 660 1760 0 0 {name=l284 lab=vss}
C {nmos4.sym} 720 1760 0 0 {name=MT2nc[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 1730 0 0 {name=l285 lab=t2_a[3:1]}
C {lab_pin.sym} 700 1760 0 0 {name=l286 lab=low_n[3:1]}
C {lab_pin.sym} 740 1790 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l288 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 700 1350 0 0 0.2 0.2 {}
C {pmos4.sym} 960 1400 0 0 {name=MT3pa[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 980 1430 0 0 {name=l289 lab=t3_b[3:1]}
C {lab_pin.sym} 940 1400 0 0 {name=l290 lab=high_n[3]}
C {lab_pin.sym} 980 1370 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=l292 lab=vdd}
C {pmos4.sym} 960 1520 0 0 {name=MT3pb[3:1] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 980 1550 0 0 {name=l293 lab=therm[15:13]}
C {lab_pin.sym} 940 1520 0 0 {name=l294 lab=low_n[3:1]}
C {lab_pin.sym} 980 1490 0 0 {name=l295 lab=t3_b[3:1]}
C {lab_pin.sym} 980 1520 0 0 {name=l296 lab=vdd}
C {nmos4.sym} 960 1640 0 0 {name=MT3na[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 980 1610 0 0 {name=l297 lab=therm[15:13]}
C {lab_pin.sym} 940 1640 0 0 {name=l298 lab=high_n[3]}
C {lab_pin.sym} 980 1670 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 980 1640 0 0 {name=l300 lab=vss}
C {nmos4.sym} 1040 1640 0 0 {name=MT3nb[3:1] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1060 1610 0 0 {name=l301 lab=therm[15:13]}
C {lab_pin.sym} 1020 1640 0 0 {name=l302 lab=low_n[3:1]}
C {lab_pin.sym} 1060 1670 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1060 1640 0 0 {name=l304 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1020 1350 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 1400 0 0 {name=MT4p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 1430 0 0 {name=l305 lab=therm[4]}
C {lab_pin.sym} 1180 1400 0 0 {name=l306 lab=high_n[1]}
C {lab_pin.sym} 1220 1370 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l308 lab=vdd}
C {nmos4.sym} 1200 1520 0 0 {name=MT4n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 1490 0 0 {name=l309 lab=therm[4]}
C {lab_pin.sym} 1180 1520 0 0 {name=l310 lab=high_n[1]}
C {lab_pin.sym} 1220 1550 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1220 1520 0 0 {name=l312 lab=vss}
C {pmos4.sym} 1360 1400 0 0 {name=MT8p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1380 1430 0 0 {name=l313 lab=therm[8]}
C {lab_pin.sym} 1340 1400 0 0 {name=l314 lab=high_n[2]}
C {lab_pin.sym} 1380 1370 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1380 1400 0 0 {name=l316 lab=vdd}
C {nmos4.sym} 1360 1520 0 0 {name=MT8n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1380 1490 0 0 {name=l317 lab=therm[8]}
C {lab_pin.sym} 1340 1520 0 0 {name=l318 lab=high_n[2]}
C {lab_pin.sym} 1380 1550 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1380 1520 0 0 {name=l320 lab=vss}
C {pmos4.sym} 1520 1400 0 0 {name=MT12p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1540 1430 0 0 {name=l321 lab=therm[12]}
C {lab_pin.sym} 1500 1400 0 0 {name=l322 lab=high_n[3]}
C {lab_pin.sym} 1540 1370 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l324 lab=vdd}
C {nmos4.sym} 1520 1520 0 0 {name=MT12n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1540 1490 0 0 {name=l325 lab=therm[12]}
C {lab_pin.sym} 1500 1520 0 0 {name=l326 lab=high_n[3]}
C {lab_pin.sym} 1540 1550 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1540 1520 0 0 {name=l328 lab=vss}
T {2 fins: static code, settles in one DQS cycle} 1260 1350 0 0 0.2 0.2 {}
C {code_shown.sym} 2200 -700 0 0 {name=wires only_toplevel=false value="* wire loads
Cw_fine_0 fine[0] vss \{cwire\}
Cw_fine_1 fine[1] vss \{cwire\}
Cw_fine_2 fine[2] vss \{cwire\}
Cw_fine_3 fine[3] vss \{cwire\}
Cw_fine_4 fine[4] vss \{cwire\}
Cw_fine_5 fine[5] vss \{cwire\}
Cw_fine_6 fine[6] vss \{cwire\}
Cw_fine_n_4 fine_n[4] vss \{cwire\}
Cw_fine_n_5 fine_n[5] vss \{cwire\}
Cw_fine_n_6 fine_n[6] vss \{cwire\}
Cw_seg_1 seg[1] vss \{cwire\}
Cw_seg_2 seg[2] vss \{cwire\}
Cw_seg_3 seg[3] vss \{cwire\}
Cw_seg_4 seg[4] vss \{cwire\}
Cw_seg_5 seg[5] vss \{cwire\}
Cw_seg_6 seg[6] vss \{cwire\}
Cw_seg_7 seg[7] vss \{cwire\}
Cw_therm_1 therm[1] vss \{cwire\}
Cw_therm_2 therm[2] vss \{cwire\}
Cw_therm_3 therm[3] vss \{cwire\}
Cw_therm_4 therm[4] vss \{cwire\}
Cw_therm_5 therm[5] vss \{cwire\}
Cw_therm_6 therm[6] vss \{cwire\}
Cw_therm_7 therm[7] vss \{cwire\}
Cw_therm_8 therm[8] vss \{cwire\}
Cw_therm_9 therm[9] vss \{cwire\}
Cw_therm_10 therm[10] vss \{cwire\}
Cw_therm_11 therm[11] vss \{cwire\}
Cw_therm_12 therm[12] vss \{cwire\}
Cw_therm_13 therm[13] vss \{cwire\}
Cw_therm_14 therm[14] vss \{cwire\}
Cw_therm_15 therm[15] vss \{cwire\}
Cw_low_n_1 low_n[1] vss \{cwire\}
Cw_low_n_2 low_n[2] vss \{cwire\}
Cw_low_n_3 low_n[3] vss \{cwire\}
Cw_high_n_1 high_n[1] vss \{cwire\}
Cw_high_n_2 high_n[2] vss \{cwire\}
Cw_high_n_3 high_n[3] vss \{cwire\}
Cw_s1_a s1_a vss \{cwire\}
Cw_s1_b s1_b vss \{cwire\}
Cw_s2_a s2_a vss \{cwire\}
Cw_s3_a s3_a vss \{cwire\}
Cw_s3_b s3_b vss \{cwire\}
Cw_s5_a s5_a vss \{cwire\}
Cw_s5_b s5_b vss \{cwire\}
Cw_s6_b s6_b vss \{cwire\}
Cw_s7_b s7_b vss \{cwire\}
Cw_s7_c s7_c vss \{cwire\}
Cw_l1_b l1_b vss \{cwire\}
Cw_l3_a l3_a vss \{cwire\}
Cw_h1_b h1_b vss \{cwire\}
Cw_h3_a h3_a vss \{cwire\}
Cw_t0_a_1 t0_a[1] vss \{cwire\}
Cw_t0_a_2 t0_a[2] vss \{cwire\}
Cw_t0_a_3 t0_a[3] vss \{cwire\}
Cw_t1_a_1 t1_a[1] vss \{cwire\}
Cw_t1_a_2 t1_a[2] vss \{cwire\}
Cw_t1_a_3 t1_a[3] vss \{cwire\}
Cw_t1_b_1 t1_b[1] vss \{cwire\}
Cw_t1_b_2 t1_b[2] vss \{cwire\}
Cw_t1_b_3 t1_b[3] vss \{cwire\}
Cw_t2_a_1 t2_a[1] vss \{cwire\}
Cw_t2_a_2 t2_a[2] vss \{cwire\}
Cw_t2_a_3 t2_a[3] vss \{cwire\}
Cw_t2_b_1 t2_b[1] vss \{cwire\}
Cw_t2_b_2 t2_b[2] vss \{cwire\}
Cw_t2_b_3 t2_b[3] vss \{cwire\}
Cw_t3_b_1 t3_b[1] vss \{cwire\}
Cw_t3_b_2 t3_b[2] vss \{cwire\}
Cw_t3_b_3 t3_b[3] vss \{cwire\}
"}
