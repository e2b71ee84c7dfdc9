v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer} -400 -760 0 0 0.2 0.2 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} -260 -680 0 0 {name=p2 lab=inm}
C {ipin.sym} -120 -680 0 0 {name=p3 lab=clk}
C {ipin.sym} 20 -680 0 0 {name=p4 lab=trim_sign}
C {ipin.sym} 160 -680 0 0 {name=p5 lab=trim_mag[3:0]}
C {opin.sym} 300 -680 0 0 {name=p6 lab=q}
C {opin.sym} 440 -680 0 0 {name=p7 lab=qb}
C {iopin.sym} 580 -680 0 0 {name=p8 lab=vdd}
C {iopin.sym} 720 -680 0 0 {name=p9 lab=vss}
C {pmos4.sym} -400 -520 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -380 -490 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -420 -520 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 -550 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -520 0 0 {name=l4 lab=vdd}
T {8 fins: reset within 100 ps} -340 -570 0 0 0.2 0.2 {}
C {pmos4.sym} -250 -520 0 0 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 -490 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -270 -520 0 0 {name=l6 lab=xm}
C {lab_pin.sym} -230 -550 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -230 -520 0 0 {name=l8 lab=vdd}
C {pmos4.sym} 50 -520 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 -490 0 0 {name=l9 lab=xm}
C {lab_pin.sym} 30 -520 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 70 -550 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 70 -520 0 0 {name=l12 lab=vdd}
C {pmos4.sym} 200 -520 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 -490 0 0 {name=l13 lab=xm}
C {lab_pin.sym} 180 -520 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 220 -550 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -520 0 0 {name=l16 lab=vdd}
C {nmos4.sym} -250 -380 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 -410 0 0 {name=l17 lab=xp}
C {lab_pin.sym} -270 -380 0 0 {name=l18 lab=xm}
C {lab_pin.sym} -230 -350 0 0 {name=l19 lab=dp}
C {lab_pin.sym} -230 -380 0 0 {name=l20 lab=vss}
C {nmos4.sym} 50 -380 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 -410 0 0 {name=l21 lab=xm}
C {lab_pin.sym} 30 -380 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 70 -350 0 0 {name=l23 lab=dm}
C {lab_pin.sym} 70 -380 0 0 {name=l24 lab=vss}
C {pmos4.sym} -400 -300 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -380 -270 0 0 {name=l25 lab=dp}
C {lab_pin.sym} -420 -300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -380 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -380 -300 0 0 {name=l28 lab=vdd}
C {pmos4.sym} 200 -300 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 -270 0 0 {name=l29 lab=dm}
C {lab_pin.sym} 180 -300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l32 lab=vdd}
C {nmos4.sym} -250 -220 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=14" m=1}
C {lab_pin.sym} -230 -250 0 0 {name=l33 lab=dp}
C {lab_pin.sym} -270 -220 0 0 {name=l34 lab=inp}
C {lab_pin.sym} -230 -190 0 0 {name=l35 lab=tl}
C {lab_pin.sym} -230 -220 0 0 {name=l36 lab=vss}
T {14 fins: sets the trim reach} -190 -270 0 0 0.2 0.2 {}
C {nmos4.sym} 50 -220 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=14" m=1}
C {lab_pin.sym} 70 -250 0 0 {name=l37 lab=dm}
C {lab_pin.sym} 30 -220 0 0 {name=l38 lab=inm}
C {lab_pin.sym} 70 -190 0 0 {name=l39 lab=tl}
C {lab_pin.sym} 70 -220 0 0 {name=l40 lab=vss}
C {nmos4.sym} -100 -80 0 0 {name=M11 model=nmos_lvt w=0 l=20n extra="nfin=48" m=1}
C {lab_pin.sym} -80 -110 0 0 {name=l41 lab=tl}
C {lab_pin.sym} -120 -80 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -80 -50 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -80 -80 0 0 {name=l44 lab=vss}
T {wide tail keeps the trim linear} -40 -130 0 0 0.2 0.2 {}
C {nmos4.sym} 500 -520 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 -550 0 0 {name=l45 lab=dp}
C {lab_pin.sym} 480 -520 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 520 -490 0 0 {name=l47 lab=ap3}
C {lab_pin.sym} 520 -520 0 0 {name=l48 lab=vss}
C {nmos4.sym} 500 -400 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 -430 0 0 {name=l49 lab=ap3}
C {lab_pin.sym} 480 -400 0 0 {name=l50 lab=ep3}
C {lab_pin.sym} 520 -370 0 0 {name=l51 lab=tl}
C {lab_pin.sym} 520 -400 0 0 {name=l52 lab=vss}
C {nmos4.sym} 500 -280 0 0 {name=M22 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 -310 0 0 {name=l53 lab=trim_mag[3]}
C {lab_pin.sym} 480 -280 0 0 {name=l54 lab=signp}
C {lab_pin.sym} 520 -250 0 0 {name=l55 lab=ep3}
C {lab_pin.sym} 520 -280 0 0 {name=l56 lab=vss}
C {pmos4.sym} 620 -280 0 0 {name=M23 model=pmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 640 -250 0 0 {name=l57 lab=trim_mag[3]}
C {lab_pin.sym} 600 -280 0 0 {name=l58 lab=signb}
C {lab_pin.sym} 640 -310 0 0 {name=l59 lab=ep3}
C {lab_pin.sym} 640 -280 0 0 {name=l60 lab=vdd}
C {nmos4.sym} 500 -160 0 0 {name=M24 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 -190 0 0 {name=l61 lab=ep3}
C {lab_pin.sym} 480 -160 0 0 {name=l62 lab=signb}
C {lab_pin.sym} 520 -130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 -160 0 0 {name=l64 lab=vss}
C {nmos4.sym} 760 -520 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 -550 0 0 {name=l65 lab=dp}
C {lab_pin.sym} 740 -520 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 780 -490 0 0 {name=l67 lab=ap2}
C {lab_pin.sym} 780 -520 0 0 {name=l68 lab=vss}
C {nmos4.sym} 760 -400 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 780 -430 0 0 {name=l69 lab=ap2}
C {lab_pin.sym} 740 -400 0 0 {name=l70 lab=ep2}
C {lab_pin.sym} 780 -370 0 0 {name=l71 lab=tl}
C {lab_pin.sym} 780 -400 0 0 {name=l72 lab=vss}
C {nmos4.sym} 760 -280 0 0 {name=M27 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 -310 0 0 {name=l73 lab=trim_mag[2]}
C {lab_pin.sym} 740 -280 0 0 {name=l74 lab=signp}
C {lab_pin.sym} 780 -250 0 0 {name=l75 lab=ep2}
C {lab_pin.sym} 780 -280 0 0 {name=l76 lab=vss}
C {pmos4.sym} 880 -280 0 0 {name=M28 model=pmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 900 -250 0 0 {name=l77 lab=trim_mag[2]}
C {lab_pin.sym} 860 -280 0 0 {name=l78 lab=signb}
C {lab_pin.sym} 900 -310 0 0 {name=l79 lab=ep2}
C {lab_pin.sym} 900 -280 0 0 {name=l80 lab=vdd}
C {nmos4.sym} 760 -160 0 0 {name=M29 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 -190 0 0 {name=l81 lab=ep2}
C {lab_pin.sym} 740 -160 0 0 {name=l82 lab=signb}
C {lab_pin.sym} 780 -130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 780 -160 0 0 {name=l84 lab=vss}
C {nmos4.sym} 1020 -520 0 0 {name=M30 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 -550 0 0 {name=l85 lab=dp}
C {lab_pin.sym} 1000 -520 0 0 {name=l86 lab=inp}
C {lab_pin.sym} 1040 -490 0 0 {name=l87 lab=ap1}
C {lab_pin.sym} 1040 -520 0 0 {name=l88 lab=vss}
C {nmos4.sym} 1020 -400 0 0 {name=M31 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 1040 -430 0 0 {name=l89 lab=ap1}
C {lab_pin.sym} 1000 -400 0 0 {name=l90 lab=ep1}
C {lab_pin.sym} 1040 -370 0 0 {name=l91 lab=tl}
C {lab_pin.sym} 1040 -400 0 0 {name=l92 lab=vss}
C {nmos4.sym} 1020 -280 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 -310 0 0 {name=l93 lab=trim_mag[1]}
C {lab_pin.sym} 1000 -280 0 0 {name=l94 lab=signp}
C {lab_pin.sym} 1040 -250 0 0 {name=l95 lab=ep1}
C {lab_pin.sym} 1040 -280 0 0 {name=l96 lab=vss}
C {pmos4.sym} 1140 -280 0 0 {name=M33 model=pmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1160 -250 0 0 {name=l97 lab=trim_mag[1]}
C {lab_pin.sym} 1120 -280 0 0 {name=l98 lab=signb}
C {lab_pin.sym} 1160 -310 0 0 {name=l99 lab=ep1}
C {lab_pin.sym} 1160 -280 0 0 {name=l100 lab=vdd}
C {nmos4.sym} 1020 -160 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 -190 0 0 {name=l101 lab=ep1}
C {lab_pin.sym} 1000 -160 0 0 {name=l102 lab=signb}
C {lab_pin.sym} 1040 -130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1040 -160 0 0 {name=l104 lab=vss}
C {nmos4.sym} 1280 -520 0 0 {name=M35 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 -550 0 0 {name=l105 lab=dp}
C {lab_pin.sym} 1260 -520 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 1300 -490 0 0 {name=l107 lab=ap0}
C {lab_pin.sym} 1300 -520 0 0 {name=l108 lab=vss}
C {nmos4.sym} 1280 -400 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l109 lab=ap0}
C {lab_pin.sym} 1260 -400 0 0 {name=l110 lab=ep0}
C {lab_pin.sym} 1300 -370 0 0 {name=l111 lab=tl}
C {lab_pin.sym} 1300 -400 0 0 {name=l112 lab=vss}
C {nmos4.sym} 1280 -280 0 0 {name=M37 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 -310 0 0 {name=l113 lab=trim_mag[0]}
C {lab_pin.sym} 1260 -280 0 0 {name=l114 lab=signp}
C {lab_pin.sym} 1300 -250 0 0 {name=l115 lab=ep0}
C {lab_pin.sym} 1300 -280 0 0 {name=l116 lab=vss}
C {pmos4.sym} 1400 -280 0 0 {name=M38 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 -250 0 0 {name=l117 lab=trim_mag[0]}
C {lab_pin.sym} 1380 -280 0 0 {name=l118 lab=signb}
C {lab_pin.sym} 1420 -310 0 0 {name=l119 lab=ep0}
C {lab_pin.sym} 1420 -280 0 0 {name=l120 lab=vdd}
C {nmos4.sym} 1280 -160 0 0 {name=M39 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 -190 0 0 {name=l121 lab=ep0}
C {lab_pin.sym} 1260 -160 0 0 {name=l122 lab=signb}
C {lab_pin.sym} 1300 -130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1300 -160 0 0 {name=l124 lab=vss}
C {nmos4.sym} 500 -20 0 0 {name=M40 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 -50 0 0 {name=l125 lab=dm}
C {lab_pin.sym} 480 -20 0 0 {name=l126 lab=inm}
C {lab_pin.sym} 520 10 0 0 {name=l127 lab=am3}
C {lab_pin.sym} 520 -20 0 0 {name=l128 lab=vss}
C {nmos4.sym} 500 100 0 0 {name=M41 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 70 0 0 {name=l129 lab=am3}
C {lab_pin.sym} 480 100 0 0 {name=l130 lab=em3}
C {lab_pin.sym} 520 130 0 0 {name=l131 lab=tl}
C {lab_pin.sym} 520 100 0 0 {name=l132 lab=vss}
C {nmos4.sym} 500 220 0 0 {name=M42 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 190 0 0 {name=l133 lab=trim_mag[3]}
C {lab_pin.sym} 480 220 0 0 {name=l134 lab=signb}
C {lab_pin.sym} 520 250 0 0 {name=l135 lab=em3}
C {lab_pin.sym} 520 220 0 0 {name=l136 lab=vss}
C {pmos4.sym} 620 220 0 0 {name=M43 model=pmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 640 250 0 0 {name=l137 lab=trim_mag[3]}
C {lab_pin.sym} 600 220 0 0 {name=l138 lab=signp}
C {lab_pin.sym} 640 190 0 0 {name=l139 lab=em3}
C {lab_pin.sym} 640 220 0 0 {name=l140 lab=vdd}
C {nmos4.sym} 500 340 0 0 {name=M44 model=nmos_lvt w=0 l=20n extra="nfin=1" m=8}
C {lab_pin.sym} 520 310 0 0 {name=l141 lab=em3}
C {lab_pin.sym} 480 340 0 0 {name=l142 lab=signp}
C {lab_pin.sym} 520 370 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 520 340 0 0 {name=l144 lab=vss}
C {nmos4.sym} 760 -20 0 0 {name=M45 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 -50 0 0 {name=l145 lab=dm}
C {lab_pin.sym} 740 -20 0 0 {name=l146 lab=inm}
C {lab_pin.sym} 780 10 0 0 {name=l147 lab=am2}
C {lab_pin.sym} 780 -20 0 0 {name=l148 lab=vss}
C {nmos4.sym} 760 100 0 0 {name=M46 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 780 70 0 0 {name=l149 lab=am2}
C {lab_pin.sym} 740 100 0 0 {name=l150 lab=em2}
C {lab_pin.sym} 780 130 0 0 {name=l151 lab=tl}
C {lab_pin.sym} 780 100 0 0 {name=l152 lab=vss}
C {nmos4.sym} 760 220 0 0 {name=M47 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 190 0 0 {name=l153 lab=trim_mag[2]}
C {lab_pin.sym} 740 220 0 0 {name=l154 lab=signb}
C {lab_pin.sym} 780 250 0 0 {name=l155 lab=em2}
C {lab_pin.sym} 780 220 0 0 {name=l156 lab=vss}
C {pmos4.sym} 880 220 0 0 {name=M48 model=pmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 900 250 0 0 {name=l157 lab=trim_mag[2]}
C {lab_pin.sym} 860 220 0 0 {name=l158 lab=signp}
C {lab_pin.sym} 900 190 0 0 {name=l159 lab=em2}
C {lab_pin.sym} 900 220 0 0 {name=l160 lab=vdd}
C {nmos4.sym} 760 340 0 0 {name=M49 model=nmos_lvt w=0 l=20n extra="nfin=1" m=4}
C {lab_pin.sym} 780 310 0 0 {name=l161 lab=em2}
C {lab_pin.sym} 740 340 0 0 {name=l162 lab=signp}
C {lab_pin.sym} 780 370 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 780 340 0 0 {name=l164 lab=vss}
C {nmos4.sym} 1020 -20 0 0 {name=M50 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 -50 0 0 {name=l165 lab=dm}
C {lab_pin.sym} 1000 -20 0 0 {name=l166 lab=inm}
C {lab_pin.sym} 1040 10 0 0 {name=l167 lab=am1}
C {lab_pin.sym} 1040 -20 0 0 {name=l168 lab=vss}
C {nmos4.sym} 1020 100 0 0 {name=M51 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 1040 70 0 0 {name=l169 lab=am1}
C {lab_pin.sym} 1000 100 0 0 {name=l170 lab=em1}
C {lab_pin.sym} 1040 130 0 0 {name=l171 lab=tl}
C {lab_pin.sym} 1040 100 0 0 {name=l172 lab=vss}
C {nmos4.sym} 1020 220 0 0 {name=M52 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 190 0 0 {name=l173 lab=trim_mag[1]}
C {lab_pin.sym} 1000 220 0 0 {name=l174 lab=signb}
C {lab_pin.sym} 1040 250 0 0 {name=l175 lab=em1}
C {lab_pin.sym} 1040 220 0 0 {name=l176 lab=vss}
C {pmos4.sym} 1140 220 0 0 {name=M53 model=pmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1160 250 0 0 {name=l177 lab=trim_mag[1]}
C {lab_pin.sym} 1120 220 0 0 {name=l178 lab=signp}
C {lab_pin.sym} 1160 190 0 0 {name=l179 lab=em1}
C {lab_pin.sym} 1160 220 0 0 {name=l180 lab=vdd}
C {nmos4.sym} 1020 340 0 0 {name=M54 model=nmos_lvt w=0 l=20n extra="nfin=1" m=2}
C {lab_pin.sym} 1040 310 0 0 {name=l181 lab=em1}
C {lab_pin.sym} 1000 340 0 0 {name=l182 lab=signp}
C {lab_pin.sym} 1040 370 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1040 340 0 0 {name=l184 lab=vss}
C {nmos4.sym} 1280 -20 0 0 {name=M55 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 -50 0 0 {name=l185 lab=dm}
C {lab_pin.sym} 1260 -20 0 0 {name=l186 lab=inm}
C {lab_pin.sym} 1300 10 0 0 {name=l187 lab=am0}
C {lab_pin.sym} 1300 -20 0 0 {name=l188 lab=vss}
C {nmos4.sym} 1280 100 0 0 {name=M56 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l189 lab=am0}
C {lab_pin.sym} 1260 100 0 0 {name=l190 lab=em0}
C {lab_pin.sym} 1300 130 0 0 {name=l191 lab=tl}
C {lab_pin.sym} 1300 100 0 0 {name=l192 lab=vss}
C {nmos4.sym} 1280 220 0 0 {name=M57 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l193 lab=trim_mag[0]}
C {lab_pin.sym} 1260 220 0 0 {name=l194 lab=signb}
C {lab_pin.sym} 1300 250 0 0 {name=l195 lab=em0}
C {lab_pin.sym} 1300 220 0 0 {name=l196 lab=vss}
C {pmos4.sym} 1400 220 0 0 {name=M58 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 250 0 0 {name=l197 lab=trim_mag[0]}
C {lab_pin.sym} 1380 220 0 0 {name=l198 lab=signp}
C {lab_pin.sym} 1420 190 0 0 {name=l199 lab=em0}
C {lab_pin.sym} 1420 220 0 0 {name=l200 lab=vdd}
C {nmos4.sym} 1280 340 0 0 {name=M59 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1300 310 0 0 {name=l201 lab=em0}
C {lab_pin.sym} 1260 340 0 0 {name=l202 lab=signp}
C {lab_pin.sym} 1300 370 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1300 340 0 0 {name=l204 lab=vss}
T {sign 0 raises the threshold (dm legs)} 500 -580 0 0 0.2 0.2 {}
T {gates scale with the leg, to hold the enable against tail kickback} 500 380 0 0 0.2 0.2 {}
C {pmos4.sym} -400 100 0 0 {name=M60 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 130 0 0 {name=l205 lab=signb}
C {lab_pin.sym} -420 100 0 0 {name=l206 lab=trim_sign}
C {lab_pin.sym} -380 70 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} -380 100 0 0 {name=l208 lab=vdd}
C {nmos4.sym} -400 220 0 0 {name=M61 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 190 0 0 {name=l209 lab=signb}
C {lab_pin.sym} -420 220 0 0 {name=l210 lab=trim_sign}
C {lab_pin.sym} -380 250 0 0 {name=l211 lab=vss}
C {lab_pin.sym} -380 220 0 0 {name=l212 lab=vss}
C {pmos4.sym} -250 100 0 0 {name=M62 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 130 0 0 {name=l213 lab=signp}
C {lab_pin.sym} -270 100 0 0 {name=l214 lab=signb}
C {lab_pin.sym} -230 70 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -230 100 0 0 {name=l216 lab=vdd}
C {nmos4.sym} -250 220 0 0 {name=M63 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 190 0 0 {name=l217 lab=signp}
C {lab_pin.sym} -270 220 0 0 {name=l218 lab=signb}
C {lab_pin.sym} -230 250 0 0 {name=l219 lab=vss}
C {lab_pin.sym} -230 220 0 0 {name=l220 lab=vss}
T {signp matches signb drive} -190 170 0 0 0.2 0.2 {}
C {pmos4.sym} -400 400 0 0 {name=M70 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 430 0 0 {name=l221 lab=set}
C {lab_pin.sym} -420 400 0 0 {name=l222 lab=xp}
C {lab_pin.sym} -380 370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} -380 400 0 0 {name=l224 lab=vdd}
T {buffers keep the latch state off xp and xm} -340 350 0 0 0.2 0.2 {}
C {nmos4.sym} -400 520 0 0 {name=M71 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 490 0 0 {name=l225 lab=set}
C {lab_pin.sym} -420 520 0 0 {name=l226 lab=xp}
C {lab_pin.sym} -380 550 0 0 {name=l227 lab=vss}
C {lab_pin.sym} -380 520 0 0 {name=l228 lab=vss}
C {pmos4.sym} -250 400 0 0 {name=M72 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 430 0 0 {name=l229 lab=rst}
C {lab_pin.sym} -270 400 0 0 {name=l230 lab=xm}
C {lab_pin.sym} -230 370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} -230 400 0 0 {name=l232 lab=vdd}
C {nmos4.sym} -250 520 0 0 {name=M73 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 490 0 0 {name=l233 lab=rst}
C {lab_pin.sym} -270 520 0 0 {name=l234 lab=xm}
C {lab_pin.sym} -230 550 0 0 {name=l235 lab=vss}
C {lab_pin.sym} -230 520 0 0 {name=l236 lab=vss}
C {pmos4.sym} -100 340 0 0 {name=M74 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 370 0 0 {name=l237 lab=na}
C {lab_pin.sym} -120 340 0 0 {name=l238 lab=rst}
C {lab_pin.sym} -80 310 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} -80 340 0 0 {name=l240 lab=vdd}
C {pmos4.sym} -100 460 0 0 {name=M75 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 490 0 0 {name=l241 lab=q}
C {lab_pin.sym} -120 460 0 0 {name=l242 lab=qb}
C {lab_pin.sym} -80 430 0 0 {name=l243 lab=na}
C {lab_pin.sym} -80 460 0 0 {name=l244 lab=vdd}
C {nmos4.sym} -100 580 0 0 {name=M76 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -80 550 0 0 {name=l245 lab=q}
C {lab_pin.sym} -120 580 0 0 {name=l246 lab=rst}
C {lab_pin.sym} -80 610 0 0 {name=l247 lab=vss}
C {lab_pin.sym} -80 580 0 0 {name=l248 lab=vss}
C {nmos4.sym} 50 580 0 0 {name=M77 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 70 550 0 0 {name=l249 lab=q}
C {lab_pin.sym} 30 580 0 0 {name=l250 lab=qb}
C {lab_pin.sym} 70 610 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 70 580 0 0 {name=l252 lab=vss}
C {pmos4.sym} 200 340 0 0 {name=M78 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 370 0 0 {name=l253 lab=nb}
C {lab_pin.sym} 180 340 0 0 {name=l254 lab=set}
C {lab_pin.sym} 220 310 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l256 lab=vdd}
C {pmos4.sym} 200 460 0 0 {name=M79 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 490 0 0 {name=l257 lab=qb}
C {lab_pin.sym} 180 460 0 0 {name=l258 lab=q}
C {lab_pin.sym} 220 430 0 0 {name=l259 lab=nb}
C {lab_pin.sym} 220 460 0 0 {name=l260 lab=vdd}
C {nmos4.sym} 200 580 0 0 {name=M80 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 550 0 0 {name=l261 lab=qb}
C {lab_pin.sym} 180 580 0 0 {name=l262 lab=set}
C {lab_pin.sym} 220 610 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 220 580 0 0 {name=l264 lab=vss}
C {nmos4.sym} 350 580 0 0 {name=M81 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 370 550 0 0 {name=l265 lab=qb}
C {lab_pin.sym} 330 580 0 0 {name=l266 lab=q}
C {lab_pin.sym} 370 610 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 370 580 0 0 {name=l268 lab=vss}
C {code_shown.sym} 1800 -760 0 0 {name=wires only_toplevel=false value="
Cw_inp inp vss \{cwire\}
Cw_inm inm vss \{cwire\}
Cw_clk clk vss \{cwire\}
Cw_trim_sign trim_sign vss \{cwire\}
Cw_trim_mag3 trim_mag[3] vss \{cwire\}
Cw_trim_mag2 trim_mag[2] vss \{cwire\}
Cw_trim_mag1 trim_mag[1] vss \{cwire\}
Cw_trim_mag0 trim_mag[0] vss \{cwire\}
Cw_q q vss \{cwire\}
Cw_qb qb vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_xp xp vss \{cwire\}
Cw_xm xm vss \{cwire\}
Cw_dp dp vss \{cwire\}
Cw_dm dm vss \{cwire\}
Cw_tl tl vss \{cwire\}
Cw_ap3 ap3 vss \{cwire\}
Cw_ep3 ep3 vss \{cwire\}
Cw_signp signp vss \{cwire\}
Cw_signb signb vss \{cwire\}
Cw_ap2 ap2 vss \{cwire\}
Cw_ep2 ep2 vss \{cwire\}
Cw_ap1 ap1 vss \{cwire\}
Cw_ep1 ep1 vss \{cwire\}
Cw_ap0 ap0 vss \{cwire\}
Cw_ep0 ep0 vss \{cwire\}
Cw_am3 am3 vss \{cwire\}
Cw_em3 em3 vss \{cwire\}
Cw_am2 am2 vss \{cwire\}
Cw_em2 em2 vss \{cwire\}
Cw_am1 am1 vss \{cwire\}
Cw_em1 em1 vss \{cwire\}
Cw_am0 am0 vss \{cwire\}
Cw_em0 em0 vss \{cwire\}
Cw_set set vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_na na vss \{cwire\}
Cw_nb nb vss \{cwire\}
"}
