v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=dout}
C {ipin.sym} -320 -600 0 0 {name=p2 lab=drv_en}
C {ipin.sym} -240 -600 0 0 {name=p3 lab=odt_en}
C {opin.sym} -160 -600 0 0 {name=p4 lab=pu_on_a}
C {opin.sym} -80 -600 0 0 {name=p5 lab=pu_on_b}
C {opin.sym} 0 -600 0 0 {name=p6 lab=pd_on}
C {iopin.sym} 80 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} 160 -600 0 0 {name=p8 lab=vss}
C {pmos4.sym} -200 0 0 0 {name=MD1p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 30 0 0 {name=l1 lab=dout_1}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=dout}
C {lab_pin.sym} -180 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
C {nmos4.sym} -200 120 0 0 {name=MD1n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 90 0 0 {name=l5 lab=dout_1}
C {lab_pin.sym} -220 120 0 0 {name=l6 lab=dout}
C {lab_pin.sym} -180 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 120 0 0 {name=l8 lab=vss}
C {pmos4.sym} -200 200 0 0 {name=MD2p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 230 0 0 {name=l9 lab=dout_2}
C {lab_pin.sym} -220 200 0 0 {name=l10 lab=dout_1}
C {lab_pin.sym} -180 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -180 200 0 0 {name=l12 lab=vdd}
C {nmos4.sym} -200 320 0 0 {name=MD2n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 290 0 0 {name=l13 lab=dout_2}
C {lab_pin.sym} -220 320 0 0 {name=l14 lab=dout_1}
C {lab_pin.sym} -180 350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 320 0 0 {name=l16 lab=vss}
C {pmos4.sym} -200 400 0 0 {name=MD3p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 430 0 0 {name=l17 lab=dout_3}
C {lab_pin.sym} -220 400 0 0 {name=l18 lab=dout_2}
C {lab_pin.sym} -180 370 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -180 400 0 0 {name=l20 lab=vdd}
C {nmos4.sym} -200 520 0 0 {name=MD3n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 490 0 0 {name=l21 lab=dout_3}
C {lab_pin.sym} -220 520 0 0 {name=l22 lab=dout_2}
C {lab_pin.sym} -180 550 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -180 520 0 0 {name=l24 lab=vss}
C {pmos4.sym} -200 600 0 0 {name=MD4p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 630 0 0 {name=l25 lab=dout_4}
C {lab_pin.sym} -220 600 0 0 {name=l26 lab=dout_3}
C {lab_pin.sym} -180 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -180 600 0 0 {name=l28 lab=vdd}
C {nmos4.sym} -200 720 0 0 {name=MD4n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 690 0 0 {name=l29 lab=dout_4}
C {lab_pin.sym} -220 720 0 0 {name=l30 lab=dout_3}
C {lab_pin.sym} -180 750 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 720 0 0 {name=l32 lab=vss}
C {pmos4.sym} -200 800 0 0 {name=MD5p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 830 0 0 {name=l33 lab=dout_n}
C {lab_pin.sym} -220 800 0 0 {name=l34 lab=dout_4}
C {lab_pin.sym} -180 770 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -180 800 0 0 {name=l36 lab=vdd}
C {nmos4.sym} -200 920 0 0 {name=MD5n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -180 890 0 0 {name=l37 lab=dout_n}
C {lab_pin.sym} -220 920 0 0 {name=l38 lab=dout_4}
C {lab_pin.sym} -180 950 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -180 920 0 0 {name=l40 lab=vss}
T {Data delay} -200 -100 0 0 0.2 0.2 {}
T {five inverters hold the pull-down off until the pull-up enables have fallen} -200 -60 0 0 0.2 0.2 {}
C {pmos4.sym} 160 0 0 0 {name=MI2p model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 180 30 0 0 {name=l41 lab=en_n}
C {lab_pin.sym} 140 0 0 0 {name=l42 lab=drv_en}
C {lab_pin.sym} 180 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l44 lab=vdd}
C {nmos4.sym} 160 120 0 0 {name=MI2n model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 180 90 0 0 {name=l45 lab=en_n}
C {lab_pin.sym} 140 120 0 0 {name=l46 lab=drv_en}
C {lab_pin.sym} 180 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l48 lab=vss}
C {pmos4.sym} 320 0 0 0 {name=MG1p0 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 340 30 0 0 {name=l49 lab=odt_n}
C {lab_pin.sym} 300 0 0 0 {name=l50 lab=odt_en}
C {lab_pin.sym} 340 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l52 lab=vdd}
C {nmos4.sym} 320 120 0 0 {name=MG1n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 90 0 0 {name=l53 lab=odt_n}
C {lab_pin.sym} 300 120 0 0 {name=l54 lab=odt_en}
C {lab_pin.sym} 340 150 0 0 {name=l55 lab=G1_s0}
C {lab_pin.sym} 340 120 0 0 {name=l56 lab=vss}
C {pmos4.sym} 400 0 0 0 {name=MG1p1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 420 30 0 0 {name=l57 lab=odt_n}
C {lab_pin.sym} 380 0 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 420 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l60 lab=vdd}
C {nmos4.sym} 320 240 0 0 {name=MG1n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 340 210 0 0 {name=l61 lab=G1_s0}
C {lab_pin.sym} 300 240 0 0 {name=l62 lab=en_n}
C {lab_pin.sym} 340 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l64 lab=vss}
T {Mode decode} 0 -60 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1100 0 0 {name=MG3p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1130 0 0 {name=l89 lab=up_n}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=dn_n}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l92 lab=vdd}
C {nmos4.sym} 0 1220 0 0 {name=MG3n0 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 20 1190 0 0 {name=l93 lab=up_n}
C {lab_pin.sym} -20 1220 0 0 {name=l94 lab=dn_n}
C {lab_pin.sym} 20 1250 0 0 {name=l95 lab=G3_s0}
C {lab_pin.sym} 20 1220 0 0 {name=l96 lab=vss}
C {pmos4.sym} 80 1100 0 0 {name=MG3p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 100 1130 0 0 {name=l97 lab=up_n}
C {lab_pin.sym} 60 1100 0 0 {name=l98 lab=drv_en}
C {lab_pin.sym} 100 1070 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 100 1100 0 0 {name=l100 lab=vdd}
C {nmos4.sym} 0 1340 0 0 {name=MG3n1 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 20 1310 0 0 {name=l101 lab=G3_s0}
C {lab_pin.sym} -20 1340 0 0 {name=l102 lab=drv_en}
C {lab_pin.sym} 20 1370 0 0 {name=l103 lab=G3_s1}
C {lab_pin.sym} 20 1340 0 0 {name=l104 lab=vss}
C {pmos4.sym} 160 1100 0 0 {name=MG3p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 180 1130 0 0 {name=l105 lab=up_n}
C {lab_pin.sym} 140 1100 0 0 {name=l106 lab=dout}
C {lab_pin.sym} 180 1070 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l108 lab=vdd}
C {nmos4.sym} 0 1460 0 0 {name=MG3n2 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 20 1430 0 0 {name=l109 lab=G3_s1}
C {lab_pin.sym} -20 1460 0 0 {name=l110 lab=dout}
C {lab_pin.sym} 20 1490 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1460 0 0 {name=l112 lab=vss}
C {pmos4.sym} 400 1100 0 0 {name=MG4p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 1130 0 0 {name=l113 lab=dn_n}
C {lab_pin.sym} 380 1100 0 0 {name=l114 lab=up_n}
C {lab_pin.sym} 420 1070 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l116 lab=vdd}
C {nmos4.sym} 400 1220 0 0 {name=MG4n0 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 420 1190 0 0 {name=l117 lab=dn_n}
C {lab_pin.sym} 380 1220 0 0 {name=l118 lab=dout_n}
C {lab_pin.sym} 420 1250 0 0 {name=l119 lab=G4_s0}
C {lab_pin.sym} 420 1220 0 0 {name=l120 lab=vss}
C {pmos4.sym} 480 1100 0 0 {name=MG4p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 500 1130 0 0 {name=l121 lab=dn_n}
C {lab_pin.sym} 460 1100 0 0 {name=l122 lab=drv_en}
C {lab_pin.sym} 500 1070 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 500 1100 0 0 {name=l124 lab=vdd}
C {nmos4.sym} 400 1340 0 0 {name=MG4n1 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 420 1310 0 0 {name=l125 lab=G4_s0}
C {lab_pin.sym} 380 1340 0 0 {name=l126 lab=drv_en}
C {lab_pin.sym} 420 1370 0 0 {name=l127 lab=G4_s1}
C {lab_pin.sym} 420 1340 0 0 {name=l128 lab=vss}
C {pmos4.sym} 560 1100 0 0 {name=MG4p2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 580 1130 0 0 {name=l129 lab=dn_n}
C {lab_pin.sym} 540 1100 0 0 {name=l130 lab=dout_n}
C {lab_pin.sym} 580 1070 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l132 lab=vdd}
C {nmos4.sym} 400 1460 0 0 {name=MG4n2 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 420 1430 0 0 {name=l133 lab=G4_s1}
C {lab_pin.sym} 380 1460 0 0 {name=l134 lab=up_n}
C {lab_pin.sym} 420 1490 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1460 0 0 {name=l136 lab=vss}
T {Data gates} 0 1040 0 0 0.2 0.2 {}
T {Interlock from the other gate's output, ahead of the leg loads, so that no edge waits on a loaded enable} 0 980 0 0 0.2 0.2 {}
C {pmos4.sym} 800 0 0 0 {name=MG5p0 model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 820 30 0 0 {name=l137 lab=pu_on_a}
C {lab_pin.sym} 780 0 0 0 {name=l138 lab=up_n}
C {lab_pin.sym} 820 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l140 lab=vdd}
C {nmos4.sym} 800 120 0 0 {name=MG5n0 model=nmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 820 90 0 0 {name=l141 lab=pu_on_a}
C {lab_pin.sym} 780 120 0 0 {name=l142 lab=up_n}
C {lab_pin.sym} 820 150 0 0 {name=l143 lab=G5_s0}
C {lab_pin.sym} 820 120 0 0 {name=l144 lab=vss}
C {pmos4.sym} 880 0 0 0 {name=MG5p1 model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 900 30 0 0 {name=l145 lab=pu_on_a}
C {lab_pin.sym} 860 0 0 0 {name=l146 lab=odt_n}
C {lab_pin.sym} 900 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l148 lab=vdd}
C {nmos4.sym} 800 240 0 0 {name=MG5n1 model=nmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 820 210 0 0 {name=l149 lab=G5_s0}
C {lab_pin.sym} 780 240 0 0 {name=l150 lab=odt_n}
C {lab_pin.sym} 820 270 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l152 lab=vss}
C {pmos4.sym} 800 400 0 0 {name=MG6p0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 430 0 0 {name=l153 lab=pu_on_b}
C {lab_pin.sym} 780 400 0 0 {name=l154 lab=up_n}
C {lab_pin.sym} 820 370 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l156 lab=vdd}
C {nmos4.sym} 800 520 0 0 {name=MG6n0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 490 0 0 {name=l157 lab=pu_on_b}
C {lab_pin.sym} 780 520 0 0 {name=l158 lab=up_n}
C {lab_pin.sym} 820 550 0 0 {name=l159 lab=G6_s0}
C {lab_pin.sym} 820 520 0 0 {name=l160 lab=vss}
C {pmos4.sym} 880 400 0 0 {name=MG6p1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 900 430 0 0 {name=l161 lab=pu_on_b}
C {lab_pin.sym} 860 400 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 900 370 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 900 400 0 0 {name=l164 lab=vdd}
C {nmos4.sym} 800 640 0 0 {name=MG6n1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 610 0 0 {name=l165 lab=G6_s0}
C {lab_pin.sym} 780 640 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 820 670 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l168 lab=vss}
C {pmos4.sym} 800 800 0 0 {name=MG7p0 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 820 830 0 0 {name=l169 lab=pd_on}
C {lab_pin.sym} 780 800 0 0 {name=l170 lab=dn_n}
C {lab_pin.sym} 820 770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l172 lab=vdd}
C {nmos4.sym} 800 920 0 0 {name=MG7n0 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 820 890 0 0 {name=l173 lab=pd_on}
C {lab_pin.sym} 780 920 0 0 {name=l174 lab=dn_n}
C {lab_pin.sym} 820 950 0 0 {name=l175 lab=G7_s0}
C {lab_pin.sym} 820 920 0 0 {name=l176 lab=vss}
C {pmos4.sym} 880 800 0 0 {name=MG7p1 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 900 830 0 0 {name=l177 lab=pd_on}
C {lab_pin.sym} 860 800 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 900 770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 900 800 0 0 {name=l180 lab=vdd}
C {nmos4.sym} 800 1040 0 0 {name=MG7n1 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 820 1010 0 0 {name=l181 lab=G7_s0}
C {lab_pin.sym} 780 1040 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 820 1070 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l184 lab=vss}
T {Output stages} 800 -100 0 0 0.2 0.2 {}
T {6, 2 and 8 fins for 6, 1 and 7 legs, tied inputs match the delays} 800 -60 0 0 0.2 0.2 {}
C {code_shown.sym} 1280 -600 0 0 {name=wires only_toplevel=false value="
Cw_dout dout vss \{cwire\}
Cw_drv_en drv_en vss \{cwire\}
Cw_odt_en odt_en vss \{cwire\}
Cw_pu_on_a pu_on_a vss \{cwire\}
Cw_pu_on_b pu_on_b vss \{cwire\}
Cw_pd_on pd_on vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_dout_1 dout_1 vss \{cwire\}
Cw_dout_2 dout_2 vss \{cwire\}
Cw_dout_3 dout_3 vss \{cwire\}
Cw_dout_4 dout_4 vss \{cwire\}
Cw_G1_s0 G1_s0 vss \{cwire\}
Cw_dout_n dout_n vss \{cwire\}
Cw_en_n en_n vss \{cwire\}
Cw_odt_n odt_n vss \{cwire\}
Cw_G3_s0 G3_s0 vss \{cwire\}
Cw_G3_s1 G3_s1 vss \{cwire\}
Cw_G4_s0 G4_s0 vss \{cwire\}
Cw_G4_s1 G4_s1 vss \{cwire\}
Cw_up_n up_n vss \{cwire\}
Cw_dn_n dn_n vss \{cwire\}
Cw_G5_s0 G5_s0 vss \{cwire\}
Cw_G6_s0 G6_s0 vss \{cwire\}
Cw_G7_s0 G7_s0 vss \{cwire\}
"}
