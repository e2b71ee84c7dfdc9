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
C {pmos4.sym} 0 -400 0 0 {name=M1p model=pmos_lvt w=0 l=20n extra="nfin=3" m=\{legs\}}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=on_1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vddq}
C {nmos4.sym} 0 -280 0 0 {name=M1n model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=on_1}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=on}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
C {pmos4.sym} 160 -400 0 0 {name=M2p model=pmos_lvt w=0 l=20n extra="nfin=7" m=\{legs\}}
C {lab_pin.sym} 180 -370 0 0 {name=l9 lab=on_p}
C {lab_pin.sym} 140 -400 0 0 {name=l10 lab=on_1}
C {lab_pin.sym} 180 -430 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 180 -400 0 0 {name=l12 lab=vddq}
C {nmos4.sym} 160 -280 0 0 {name=M2n model=nmos_lvt w=0 l=20n extra="nfin=5" m=\{legs\}}
C {lab_pin.sym} 180 -310 0 0 {name=l13 lab=on_p}
C {lab_pin.sym} 140 -280 0 0 {name=l14 lab=on_1}
C {lab_pin.sym} 180 -250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 -280 0 0 {name=l16 lab=vss}
T {Input buffer} 0 -500 0 0 0.2 0.2 {}
T {3+2 fins: 0.4 fF on pu_on per leg} 0 -460 0 0 0.2 0.2 {}
C {pmos4.sym} 0 0 0 0 {name=MDa[3:0] model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=gn[3:0]}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=on_p}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=vddq}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vddq}
C {pmos4.sym} 80 0 0 0 {name=MDb[3:0] model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{legs\}}
C {lab_pin.sym} 100 30 0 0 {name=l21 lab=gn[3:0]}
C {lab_pin.sym} 60 0 0 0 {name=l22 lab=code[3:0]}
C {lab_pin.sym} 100 -30 0 0 {name=l23 lab=vddq}
C {lab_pin.sym} 100 0 0 0 {name=l24 lab=vddq}
C {nmos4.sym} 0 120 0 0 {name=MDc[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=gn[3:0]}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=on_p}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=x[3:0]}
C {lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
C {nmos4.sym} 0 240 0 0 {name=MDd[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 210 0 0 {name=l29 lab=x[3:0]}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=code[3:0]}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l32 lab=vss}
C {pmos4.sym} 240 0 0 0 {name=MDa4 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{2*legs\}}
C {lab_pin.sym} 260 30 0 0 {name=l33 lab=gn[4]}
C {lab_pin.sym} 220 0 0 0 {name=l34 lab=on_p}
C {lab_pin.sym} 260 -30 0 0 {name=l35 lab=vddq}
C {lab_pin.sym} 260 0 0 0 {name=l36 lab=vddq}
C {pmos4.sym} 320 0 0 0 {name=MDb4 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{2*legs\}}
C {lab_pin.sym} 340 30 0 0 {name=l37 lab=gn[4]}
C {lab_pin.sym} 300 0 0 0 {name=l38 lab=code[4]}
C {lab_pin.sym} 340 -30 0 0 {name=l39 lab=vddq}
C {lab_pin.sym} 340 0 0 0 {name=l40 lab=vddq}
C {nmos4.sym} 240 120 0 0 {name=MDc4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 260 90 0 0 {name=l41 lab=gn[4]}
C {lab_pin.sym} 220 120 0 0 {name=l42 lab=on_p}
C {lab_pin.sym} 260 150 0 0 {name=l43 lab=x[4]}
C {lab_pin.sym} 260 120 0 0 {name=l44 lab=vss}
C {nmos4.sym} 240 240 0 0 {name=MDd4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 260 210 0 0 {name=l45 lab=x[4]}
C {lab_pin.sym} 220 240 0 0 {name=l46 lab=code[4]}
C {lab_pin.sym} 260 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 260 240 0 0 {name=l48 lab=vss}
C {pmos4.sym} 480 0 0 0 {name=MDa5 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{4*legs\}}
C {lab_pin.sym} 500 30 0 0 {name=l49 lab=gn[5]}
C {lab_pin.sym} 460 0 0 0 {name=l50 lab=on_p}
C {lab_pin.sym} 500 -30 0 0 {name=l51 lab=vddq}
C {lab_pin.sym} 500 0 0 0 {name=l52 lab=vddq}
C {pmos4.sym} 560 0 0 0 {name=MDb5 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{4*legs\}}
C {lab_pin.sym} 580 30 0 0 {name=l53 lab=gn[5]}
C {lab_pin.sym} 540 0 0 0 {name=l54 lab=code[5]}
C {lab_pin.sym} 580 -30 0 0 {name=l55 lab=vddq}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=vddq}
C {nmos4.sym} 480 120 0 0 {name=MDc5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 500 90 0 0 {name=l57 lab=gn[5]}
C {lab_pin.sym} 460 120 0 0 {name=l58 lab=on_p}
C {lab_pin.sym} 500 150 0 0 {name=l59 lab=x[5]}
C {lab_pin.sym} 500 120 0 0 {name=l60 lab=vss}
C {nmos4.sym} 480 240 0 0 {name=MDd5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 500 210 0 0 {name=l61 lab=x[5]}
C {lab_pin.sym} 460 240 0 0 {name=l62 lab=code[5]}
C {lab_pin.sym} 500 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l64 lab=vss}
C {pmos4.sym} 720 0 0 0 {name=MDa6 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{8*legs\}}
C {lab_pin.sym} 740 30 0 0 {name=l65 lab=gn[6]}
C {lab_pin.sym} 700 0 0 0 {name=l66 lab=on_p}
C {lab_pin.sym} 740 -30 0 0 {name=l67 lab=vddq}
C {lab_pin.sym} 740 0 0 0 {name=l68 lab=vddq}
C {pmos4.sym} 800 0 0 0 {name=MDb6 model=pmos_lvt w=0 l=20n extra="nfin=1" m=\{8*legs\}}
C {lab_pin.sym} 820 30 0 0 {name=l69 lab=gn[6]}
C {lab_pin.sym} 780 0 0 0 {name=l70 lab=code[6]}
C {lab_pin.sym} 820 -30 0 0 {name=l71 lab=vddq}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vddq}
C {nmos4.sym} 720 120 0 0 {name=MDc6 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 740 90 0 0 {name=l73 lab=gn[6]}
C {lab_pin.sym} 700 120 0 0 {name=l74 lab=on_p}
C {lab_pin.sym} 740 150 0 0 {name=l75 lab=x[6]}
C {lab_pin.sym} 740 120 0 0 {name=l76 lab=vss}
C {nmos4.sym} 720 240 0 0 {name=MDd6 model=nmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 740 210 0 0 {name=l77 lab=x[6]}
C {lab_pin.sym} 700 240 0 0 {name=l78 lab=code[6]}
C {lab_pin.sym} 740 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l80 lab=vss}
T {Gate drivers, NAND of on_p and code} 0 -100 0 0 0.2 0.2 {}
T {one unit per 16 finger fins} 0 -60 0 0 0.2 0.2 {}
C {pmos4.sym} 0 500 0 0 {name=MF0 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{legs\}}
C {lab_pin.sym} 20 530 0 0 {name=l81 lab=d[0]}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=gn[0]}
C {lab_pin.sym} 20 470 0 0 {name=l83 lab=vddq}
C {lab_pin.sym} 20 500 0 0 {name=l84 lab=vddq}
C {res.sym} 60 700 0 0 {name=R0 value="\{11700*rscale/legs\}" m=1}
C {lab_pin.sym} 60 670 0 0 {name=l85 lab=pad}
C {lab_pin.sym} 60 730 0 0 {name=l86 lab=d[0]}
C {pmos4.sym} 160 500 0 0 {name=MF1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{2*legs\}}
C {lab_pin.sym} 180 530 0 0 {name=l87 lab=d[1]}
C {lab_pin.sym} 140 500 0 0 {name=l88 lab=gn[1]}
C {lab_pin.sym} 180 470 0 0 {name=l89 lab=vddq}
C {lab_pin.sym} 180 500 0 0 {name=l90 lab=vddq}
C {res.sym} 220 700 0 0 {name=R1 value="\{11700/2*rscale/legs\}" m=1}
C {lab_pin.sym} 220 670 0 0 {name=l91 lab=pad}
C {lab_pin.sym} 220 730 0 0 {name=l92 lab=d[1]}
C {pmos4.sym} 320 500 0 0 {name=MF2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{4*legs\}}
C {lab_pin.sym} 340 530 0 0 {name=l93 lab=d[2]}
C {lab_pin.sym} 300 500 0 0 {name=l94 lab=gn[2]}
C {lab_pin.sym} 340 470 0 0 {name=l95 lab=vddq}
C {lab_pin.sym} 340 500 0 0 {name=l96 lab=vddq}
C {res.sym} 380 700 0 0 {name=R2 value="\{11700/4*rscale/legs\}" m=1}
C {lab_pin.sym} 380 670 0 0 {name=l97 lab=pad}
C {lab_pin.sym} 380 730 0 0 {name=l98 lab=d[2]}
C {pmos4.sym} 480 500 0 0 {name=MF3 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{8*legs\}}
C {lab_pin.sym} 500 530 0 0 {name=l99 lab=d[3]}
C {lab_pin.sym} 460 500 0 0 {name=l100 lab=gn[3]}
C {lab_pin.sym} 500 470 0 0 {name=l101 lab=vddq}
C {lab_pin.sym} 500 500 0 0 {name=l102 lab=vddq}
C {res.sym} 540 700 0 0 {name=R3 value="\{11700/8*rscale/legs\}" m=1}
C {lab_pin.sym} 540 670 0 0 {name=l103 lab=pad}
C {lab_pin.sym} 540 730 0 0 {name=l104 lab=d[3]}
C {pmos4.sym} 640 500 0 0 {name=MF4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{16*legs\}}
C {lab_pin.sym} 660 530 0 0 {name=l105 lab=d[4]}
C {lab_pin.sym} 620 500 0 0 {name=l106 lab=gn[4]}
C {lab_pin.sym} 660 470 0 0 {name=l107 lab=vddq}
C {lab_pin.sym} 660 500 0 0 {name=l108 lab=vddq}
C {res.sym} 700 700 0 0 {name=R4 value="\{11700/16*rscale/legs\}" m=1}
C {lab_pin.sym} 700 670 0 0 {name=l109 lab=pad}
C {lab_pin.sym} 700 730 0 0 {name=l110 lab=d[4]}
C {pmos4.sym} 800 500 0 0 {name=MF5 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{32*legs\}}
C {lab_pin.sym} 820 530 0 0 {name=l111 lab=d[5]}
C {lab_pin.sym} 780 500 0 0 {name=l112 lab=gn[5]}
C {lab_pin.sym} 820 470 0 0 {name=l113 lab=vddq}
C {lab_pin.sym} 820 500 0 0 {name=l114 lab=vddq}
C {res.sym} 860 700 0 0 {name=R5 value="\{11700/32*rscale/legs\}" m=1}
C {lab_pin.sym} 860 670 0 0 {name=l115 lab=pad}
C {lab_pin.sym} 860 730 0 0 {name=l116 lab=d[5]}
C {pmos4.sym} 960 500 0 0 {name=MF6 model=pmos_lvt w=0 l=20n extra="nfin=2" m=\{64*legs\}}
C {lab_pin.sym} 980 530 0 0 {name=l117 lab=d[6]}
C {lab_pin.sym} 940 500 0 0 {name=l118 lab=gn[6]}
C {lab_pin.sym} 980 470 0 0 {name=l119 lab=vddq}
C {lab_pin.sym} 980 500 0 0 {name=l120 lab=vddq}
C {res.sym} 1020 700 0 0 {name=R6 value="\{11700/64*rscale/legs\}" m=1}
C {lab_pin.sym} 1020 670 0 0 {name=l121 lab=pad}
C {lab_pin.sym} 1020 730 0 0 {name=l122 lab=d[6]}
T {Binary fingers, code[0] is the half step} 0 400 0 0 0.2 0.2 {}
T {2 fins per step keep Vds small over the POD swing} 0 440 0 0 0.2 0.2 {}
T {11.7k/2^i, about 3/4 of the leg, code 65 at tt} 0 780 0 0 0.2 0.2 {}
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
Cw_on_1 on_1 vss \{cwire*legs\}
Cw_on_p on_p vss \{cwire*legs\}
Cw_gn0 gn[0] vss \{cwire*legs\}
Cw_gn1 gn[1] vss \{cwire*legs\}
Cw_gn2 gn[2] vss \{cwire*legs\}
Cw_gn3 gn[3] vss \{cwire*legs\}
Cw_x0 x[0] vss \{cwire*legs\}
Cw_x1 x[1] vss \{cwire*legs\}
Cw_x2 x[2] vss \{cwire*legs\}
Cw_x3 x[3] vss \{cwire*legs\}
Cw_gn4 gn[4] vss \{cwire*legs\}
Cw_x4 x[4] vss \{cwire*legs\}
Cw_gn5 gn[5] vss \{cwire*legs\}
Cw_x5 x[5] vss \{cwire*legs\}
Cw_gn6 gn[6] vss \{cwire*legs\}
Cw_x6 x[6] vss \{cwire*legs\}
Cw_d0 d[0] vss \{cwire*legs\}
Cw_d1 d[1] vss \{cwire*legs\}
Cw_d2 d[2] vss \{cwire*legs\}
Cw_d3 d[3] vss \{cwire*legs\}
Cw_d4 d[4] vss \{cwire*legs\}
Cw_d5 d[5] vss \{cwire*legs\}
Cw_d6 d[6] vss \{cwire*legs\}
"}
