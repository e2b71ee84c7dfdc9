v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
template="legs=1"}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=on}
C {ipin.sym} -320 -600 0 0 {name=p2 lab=code[6:0]}
C {iopin.sym} -240 -600 0 0 {name=p3 lab=pad}
C {iopin.sym} -160 -600 0 0 {name=p4 lab=vddq}
C {iopin.sym} -80 -600 0 0 {name=p5 lab=vss}
C {pmos4.sym} 0 -400 0 0 {name=M1p model=pmos_lvt w=0 l=20n extra="nfin=7" m=\{legs\}}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=on_n}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vddq}
C {nmos4.sym} 0 -280 0 0 {name=M1n model=nmos_lvt w=0 l=20n extra="nfin=5" m=\{legs\}}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=on_n}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=on}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
T {Input buffer} 0 -500 0 0 0.2 0.2 {}
T {7+5 fins: 0.7 fF on pd_on per leg} 0 -460 0 0 0.2 0.2 {}
C {pmos4.sym} 700 -400 0 0 {name=MCp[6:0] model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 720 -370 0 0 {name=l9 lab=code_n[6:0]}
C {lab_pin.sym} 680 -400 0 0 {name=l10 lab=code[6:0]}
C {lab_pin.sym} 720 -430 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 720 -400 0 0 {name=l12 lab=vddq}
C {nmos4.sym} 700 -280 0 0 {name=MCn[6:0] model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 720 -310 0 0 {name=l13 lab=code_n[6:0]}
C {lab_pin.sym} 680 -280 0 0 {name=l14 lab=code[6:0]}
C {lab_pin.sym} 720 -250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 -280 0 0 {name=l16 lab=vss}
T {Code inverters} 700 -500 0 0 0.2 0.2 {}
T {static, minimum size} 700 -460 0 0 0.2 0.2 {}
C {pmos4.sym} 0 0 0 0 {name=MDa[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=x[3:0]}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=code_n[3:0]}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=vddq}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vddq}
C {pmos4.sym} 0 120 0 0 {name=MDb[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=g[3:0]}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=on_n}
C {lab_pin.sym} 20 90 0 0 {name=l23 lab=x[3:0]}
C {lab_pin.sym} 20 120 0 0 {name=l24 lab=vddq}
C {nmos4.sym} 0 240 0 0 {name=MDc[3:0] model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=g[3:0]}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=on_n}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
C {nmos4.sym} 80 240 0 0 {name=MDd[3:0] model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 100 210 0 0 {name=l29 lab=g[3:0]}
C {lab_pin.sym} 60 240 0 0 {name=l30 lab=code_n[3:0]}
C {lab_pin.sym} 100 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 100 240 0 0 {name=l32 lab=vss}
C {pmos4.sym} 240 0 0 0 {name=MDa4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 260 30 0 0 {name=l33 lab=x[4]}
C {lab_pin.sym} 220 0 0 0 {name=l34 lab=code_n[4]}
C {lab_pin.sym} 260 -30 0 0 {name=l35 lab=vddq}
C {lab_pin.sym} 260 0 0 0 {name=l36 lab=vddq}
C {pmos4.sym} 240 120 0 0 {name=MDb4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 260 150 0 0 {name=l37 lab=g[4]}
C {lab_pin.sym} 220 120 0 0 {name=l38 lab=on_n}
C {lab_pin.sym} 260 90 0 0 {name=l39 lab=x[4]}
C {lab_pin.sym} 260 120 0 0 {name=l40 lab=vddq}
C {nmos4.sym} 240 240 0 0 {name=MDc4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{2*legs\}}
C {lab_pin.sym} 260 210 0 0 {name=l41 lab=g[4]}
C {lab_pin.sym} 220 240 0 0 {name=l42 lab=on_n}
C {lab_pin.sym} 260 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 260 240 0 0 {name=l44 lab=vss}
C {nmos4.sym} 320 240 0 0 {name=MDd4 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{2*legs\}}
C {lab_pin.sym} 340 210 0 0 {name=l45 lab=g[4]}
C {lab_pin.sym} 300 240 0 0 {name=l46 lab=code_n[4]}
C {lab_pin.sym} 340 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l48 lab=vss}
C {pmos4.sym} 480 0 0 0 {name=MDa5 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 500 30 0 0 {name=l49 lab=x[5]}
C {lab_pin.sym} 460 0 0 0 {name=l50 lab=code_n[5]}
C {lab_pin.sym} 500 -30 0 0 {name=l51 lab=vddq}
C {lab_pin.sym} 500 0 0 0 {name=l52 lab=vddq}
C {pmos4.sym} 480 120 0 0 {name=MDb5 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 500 150 0 0 {name=l53 lab=g[5]}
C {lab_pin.sym} 460 120 0 0 {name=l54 lab=on_n}
C {lab_pin.sym} 500 90 0 0 {name=l55 lab=x[5]}
C {lab_pin.sym} 500 120 0 0 {name=l56 lab=vddq}
C {nmos4.sym} 480 240 0 0 {name=MDc5 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{4*legs\}}
C {lab_pin.sym} 500 210 0 0 {name=l57 lab=g[5]}
C {lab_pin.sym} 460 240 0 0 {name=l58 lab=on_n}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l60 lab=vss}
C {nmos4.sym} 560 240 0 0 {name=MDd5 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{4*legs\}}
C {lab_pin.sym} 580 210 0 0 {name=l61 lab=g[5]}
C {lab_pin.sym} 540 240 0 0 {name=l62 lab=code_n[5]}
C {lab_pin.sym} 580 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l64 lab=vss}
C {pmos4.sym} 720 0 0 0 {name=MDa6 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 740 30 0 0 {name=l65 lab=x[6]}
C {lab_pin.sym} 700 0 0 0 {name=l66 lab=code_n[6]}
C {lab_pin.sym} 740 -30 0 0 {name=l67 lab=vddq}
C {lab_pin.sym} 740 0 0 0 {name=l68 lab=vddq}
C {pmos4.sym} 720 120 0 0 {name=MDb6 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 740 150 0 0 {name=l69 lab=g[6]}
C {lab_pin.sym} 700 120 0 0 {name=l70 lab=on_n}
C {lab_pin.sym} 740 90 0 0 {name=l71 lab=x[6]}
C {lab_pin.sym} 740 120 0 0 {name=l72 lab=vddq}
C {nmos4.sym} 720 240 0 0 {name=MDc6 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{8*legs\}}
C {lab_pin.sym} 740 210 0 0 {name=l73 lab=g[6]}
C {lab_pin.sym} 700 240 0 0 {name=l74 lab=on_n}
C {lab_pin.sym} 740 270 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l76 lab=vss}
C {nmos4.sym} 800 240 0 0 {name=MDd6 model=nmos_lvt w=0 l=20n extra="nfin=1" m=\{8*legs\}}
C {lab_pin.sym} 820 210 0 0 {name=l77 lab=g[6]}
C {lab_pin.sym} 780 240 0 0 {name=l78 lab=code_n[6]}
C {lab_pin.sym} 820 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l80 lab=vss}
T {Gate drivers, NOR of on_n and code_n} 0 -100 0 0 0.2 0.2 {}
T {one unit per 16 finger fins} 0 -60 0 0 0.2 0.2 {}
C {nmos4.sym} 0 500 0 0 {name=MF0 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 470 0 0 {name=l81 lab=d[0]}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=g[0]}
C {lab_pin.sym} 20 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l84 lab=vss}
C {res.sym} 60 700 0 0 {name=R0 value="\{12600*rscale/legs\}" m=1}
C {lab_pin.sym} 60 670 0 0 {name=l85 lab=pad}
C {lab_pin.sym} 60 730 0 0 {name=l86 lab=d[0]}
C {nmos4.sym} 160 500 0 0 {name=MF1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 180 470 0 0 {name=l87 lab=d[1]}
C {lab_pin.sym} 140 500 0 0 {name=l88 lab=g[1]}
C {lab_pin.sym} 180 530 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l90 lab=vss}
C {res.sym} 220 700 0 0 {name=R1 value="\{12600/2*rscale/legs\}" m=1}
C {lab_pin.sym} 220 670 0 0 {name=l91 lab=pad}
C {lab_pin.sym} 220 730 0 0 {name=l92 lab=d[1]}
C {nmos4.sym} 320 500 0 0 {name=MF2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 340 470 0 0 {name=l93 lab=d[2]}
C {lab_pin.sym} 300 500 0 0 {name=l94 lab=g[2]}
C {lab_pin.sym} 340 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 340 500 0 0 {name=l96 lab=vss}
C {res.sym} 380 700 0 0 {name=R2 value="\{12600/4*rscale/legs\}" m=1}
C {lab_pin.sym} 380 670 0 0 {name=l97 lab=pad}
C {lab_pin.sym} 380 730 0 0 {name=l98 lab=d[2]}
C {nmos4.sym} 480 500 0 0 {name=MF3 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 500 470 0 0 {name=l99 lab=d[3]}
C {lab_pin.sym} 460 500 0 0 {name=l100 lab=g[3]}
C {lab_pin.sym} 500 530 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=l102 lab=vss}
C {res.sym} 540 700 0 0 {name=R3 value="\{12600/8*rscale/legs\}" m=1}
C {lab_pin.sym} 540 670 0 0 {name=l103 lab=pad}
C {lab_pin.sym} 540 730 0 0 {name=l104 lab=d[3]}
C {nmos4.sym} 640 500 0 0 {name=MF4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{16*legs\}}
C {lab_pin.sym} 660 470 0 0 {name=l105 lab=d[4]}
C {lab_pin.sym} 620 500 0 0 {name=l106 lab=g[4]}
C {lab_pin.sym} 660 530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 500 0 0 {name=l108 lab=vss}
C {res.sym} 700 700 0 0 {name=R4 value="\{12600/16*rscale/legs\}" m=1}
C {lab_pin.sym} 700 670 0 0 {name=l109 lab=pad}
C {lab_pin.sym} 700 730 0 0 {name=l110 lab=d[4]}
C {nmos4.sym} 800 500 0 0 {name=MF5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{32*legs\}}
C {lab_pin.sym} 820 470 0 0 {name=l111 lab=d[5]}
C {lab_pin.sym} 780 500 0 0 {name=l112 lab=g[5]}
C {lab_pin.sym} 820 530 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l114 lab=vss}
C {res.sym} 860 700 0 0 {name=R5 value="\{12600/32*rscale/legs\}" m=1}
C {lab_pin.sym} 860 670 0 0 {name=l115 lab=pad}
C {lab_pin.sym} 860 730 0 0 {name=l116 lab=d[5]}
C {nmos4.sym} 960 500 0 0 {name=MF6 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{64*legs\}}
C {lab_pin.sym} 980 470 0 0 {name=l117 lab=d[6]}
C {lab_pin.sym} 940 500 0 0 {name=l118 lab=g[6]}
C {lab_pin.sym} 980 530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l120 lab=vss}
C {res.sym} 1020 700 0 0 {name=R6 value="\{12600/64*rscale/legs\}" m=1}
C {lab_pin.sym} 1020 670 0 0 {name=l121 lab=pad}
C {lab_pin.sym} 1020 730 0 0 {name=l122 lab=d[6]}
T {Binary fingers, code[0] is the half step} 0 400 0 0 0.2 0.2 {}
T {2 fins per step stay linear up to a 0.7 V pad} 0 440 0 0 0.2 0.2 {}
T {12.6k/2^i, about 4/5 of the leg, code 64 at tt} 0 780 0 0 0.2 0.2 {}
C {code_shown.sym} 1420 -600 0 0 {name=wires only_toplevel=false value="
Cw_on on vss \{cwire*legs\}
Cw_code0 code[0] vss \{cwire*legs\}
Cw_code1 code[1] vss \{cwire*legs\}
Cw_code2 code[2] vss \{cwire*legs\}
Cw_code3 code[3] vss \{cwire*legs\}
Cw_code4 code[4] vss \{cwire*legs\}
Cw_code5 code[5] vss \{cwire*legs\}
Cw_code6 code[6] vss \{cwire*legs\}
Cw_pad pad vss \{cwire*legs\}
Cw_vddq vddq vss \{cwire*legs\}
Cw_on_n on_n vss \{cwire*legs\}
Cw_code_n0 code_n[0] vss \{cwire*legs\}
Cw_code_n1 code_n[1] vss \{cwire*legs\}
Cw_code_n2 code_n[2] vss \{cwire*legs\}
Cw_code_n3 code_n[3] vss \{cwire*legs\}
Cw_code_n4 code_n[4] vss \{cwire*legs\}
Cw_code_n5 code_n[5] vss \{cwire*legs\}
Cw_code_n6 code_n[6] vss \{cwire*legs\}
Cw_g0 g[0] vss \{cwire*legs\}
Cw_g1 g[1] vss \{cwire*legs\}
Cw_g2 g[2] vss \{cwire*legs\}
Cw_g3 g[3] vss \{cwire*legs\}
Cw_x0 x[0] vss \{cwire*legs\}
Cw_x1 x[1] vss \{cwire*legs\}
Cw_x2 x[2] vss \{cwire*legs\}
Cw_x3 x[3] vss \{cwire*legs\}
Cw_g4 g[4] vss \{cwire*legs\}
Cw_x4 x[4] vss \{cwire*legs\}
Cw_g5 g[5] vss \{cwire*legs\}
Cw_x5 x[5] vss \{cwire*legs\}
Cw_g6 g[6] vss \{cwire*legs\}
Cw_x6 x[6] vss \{cwire*legs\}
Cw_d0 d[0] vss \{cwire*legs\}
Cw_d1 d[1] vss \{cwire*legs\}
Cw_d2 d[2] vss \{cwire*legs\}
Cw_d3 d[3] vss \{cwire*legs\}
Cw_d4 d[4] vss \{cwire*legs\}
Cw_d5 d[5] vss \{cwire*legs\}
Cw_d6 d[6] vss \{cwire*legs\}
"}
