v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=d[7]}
C {ipin.sym} -520 -900 0 0 {name=p2 lab=d[6]}
C {ipin.sym} -440 -900 0 0 {name=p3 lab=d[5]}
C {ipin.sym} -360 -900 0 0 {name=p4 lab=d[4]}
C {ipin.sym} -280 -900 0 0 {name=p5 lab=d[3]}
C {ipin.sym} -200 -900 0 0 {name=p6 lab=d[2]}
C {ipin.sym} -120 -900 0 0 {name=p7 lab=d[1]}
C {ipin.sym} -40 -900 0 0 {name=p8 lab=d[0]}
C {ipin.sym} 40 -900 0 0 {name=p9 lab=ck4_t}
C {ipin.sym} 120 -900 0 0 {name=p10 lab=ck4_c}
C {ipin.sym} 200 -900 0 0 {name=p11 lab=ck2}
C {ipin.sym} 280 -900 0 0 {name=p12 lab=ck1}
C {opin.sym} 360 -900 0 0 {name=p13 lab=dout}
C {iopin.sym} 440 -900 0 0 {name=p14 lab=vdd}
C {iopin.sym} 520 -900 0 0 {name=p15 lab=vss}
T {Flops are static master-slave pairs of transmission gates and inverters, 12 devices each} -600 -820 0 0 0.25 0.25 {}
T {Keepers are 1 fin at 40 nm, so that a 2-fin gate and a 1-fin driver write them at every corner} -600 -790 0 0 0.2 0.2 {}
T {Word register, loads on the falling edge of ck1} -600 -740 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -560 -640 0 0 {name=xi1}
C {lab_pin.sym} -560 -700 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -560 -580 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -620 -670 0 0 {name=l3 lab=ck1}
C {lab_pin.sym} -500 -670 0 0 {name=l4 lab=ck1_n}
T {x2: 8 flops and the 8:4 select} -500 -690 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -360 -640 0 0 {name=xi3}
C {lab_pin.sym} -360 -700 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -580 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -670 0 0 {name=l7 lab=ck1_n}
C {lab_pin.sym} -300 -670 0 0 {name=l8 lab=ck1_d}
T {x2: complement phase of 8 flops, ck1 pin load unchanged} -300 -690 0 0 0.2 0.2 {}
C {nmos4.sym} -600 -440 0 0 {name=MW1n[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 -470 0 0 {name=l9 lab=wm[7:0]}
C {lab_pin.sym} -620 -440 0 0 {name=l10 lab=ck1_d}
C {lab_pin.sym} -580 -410 0 0 {name=l11 lab=d[7:0]}
C {lab_pin.sym} -580 -440 0 0 {name=l12 lab=vss}
C {pmos4.sym} -500 -440 0 0 {name=MW1p[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -480 -410 0 0 {name=l13 lab=wm[7:0]}
C {lab_pin.sym} -520 -440 0 0 {name=l14 lab=ck1_n}
C {lab_pin.sym} -480 -470 0 0 {name=l15 lab=d[7:0]}
C {lab_pin.sym} -480 -440 0 0 {name=l16 lab=vdd}
T {master gate, open while ck1 is high} -600 -500 0 0 0.2 0.2 {}
C {nmos4.sym} -400 -440 0 0 {name=MW2n[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 -470 0 0 {name=l17 lab=wmb[7:0]}
C {lab_pin.sym} -420 -440 0 0 {name=l18 lab=wm[7:0]}
C {lab_pin.sym} -380 -410 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -380 -440 0 0 {name=l20 lab=vss}
C {pmos4.sym} -300 -440 0 0 {name=MW2p[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -280 -410 0 0 {name=l21 lab=wmb[7:0]}
C {lab_pin.sym} -320 -440 0 0 {name=l22 lab=wm[7:0]}
C {lab_pin.sym} -280 -470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -280 -440 0 0 {name=l24 lab=vdd}
T {2 fins: writes the slave through its gate} -400 -500 0 0 0.2 0.2 {}
C {nmos4.sym} -200 -440 0 0 {name=MW3n[7:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -180 -470 0 0 {name=l25 lab=wm[7:0]}
C {lab_pin.sym} -220 -440 0 0 {name=l26 lab=wmb[7:0]}
C {lab_pin.sym} -180 -410 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -180 -440 0 0 {name=l28 lab=vss}
C {pmos4.sym} -100 -440 0 0 {name=MW3p[7:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -80 -410 0 0 {name=l29 lab=wm[7:0]}
C {lab_pin.sym} -120 -440 0 0 {name=l30 lab=wmb[7:0]}
C {lab_pin.sym} -80 -470 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -80 -440 0 0 {name=l32 lab=vdd}
T {keeper} -200 -500 0 0 0.2 0.2 {}
C {nmos4.sym} -600 -300 0 0 {name=MW4n[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 -330 0 0 {name=l33 lab=ws[7:0]}
C {lab_pin.sym} -620 -300 0 0 {name=l34 lab=ck1_n}
C {lab_pin.sym} -580 -270 0 0 {name=l35 lab=wmb[7:0]}
C {lab_pin.sym} -580 -300 0 0 {name=l36 lab=vss}
C {pmos4.sym} -500 -300 0 0 {name=MW4p[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -480 -270 0 0 {name=l37 lab=ws[7:0]}
C {lab_pin.sym} -520 -300 0 0 {name=l38 lab=ck1_d}
C {lab_pin.sym} -480 -330 0 0 {name=l39 lab=wmb[7:0]}
C {lab_pin.sym} -480 -300 0 0 {name=l40 lab=vdd}
T {slave gate, open while ck1 is low} -600 -360 0 0 0.2 0.2 {}
C {nmos4.sym} -400 -300 0 0 {name=MW5n[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 -330 0 0 {name=l41 lab=w[7:0]}
C {lab_pin.sym} -420 -300 0 0 {name=l42 lab=ws[7:0]}
C {lab_pin.sym} -380 -270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -380 -300 0 0 {name=l44 lab=vss}
C {pmos4.sym} -300 -300 0 0 {name=MW5p[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -280 -270 0 0 {name=l45 lab=w[7:0]}
C {lab_pin.sym} -320 -300 0 0 {name=l46 lab=ws[7:0]}
C {lab_pin.sym} -280 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l48 lab=vdd}
T {2 fins: drives one select gate} -400 -360 0 0 0.2 0.2 {}
C {nmos4.sym} -200 -300 0 0 {name=MW6n[7:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -180 -330 0 0 {name=l49 lab=ws[7:0]}
C {lab_pin.sym} -220 -300 0 0 {name=l50 lab=w[7:0]}
C {lab_pin.sym} -180 -270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -180 -300 0 0 {name=l52 lab=vss}
C {pmos4.sym} -100 -300 0 0 {name=MW6p[7:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -80 -270 0 0 {name=l53 lab=ws[7:0]}
C {lab_pin.sym} -120 -300 0 0 {name=l54 lab=w[7:0]}
C {lab_pin.sym} -80 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l56 lab=vdd}
T {keeper} -200 -360 0 0 0.2 0.2 {}
T {8:4 on ck1} 100 -740 0 0 0.2 0.2 {}
C {AOI22xp5_ASAP7_75t_L.sym} 140 -640 0 0 {name=xs[3:0]}
C {lab_pin.sym} 140 -700 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 140 -580 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 80 -670 0 0 {name=l59 lab=w[3:0]}
C {lab_pin.sym} 80 -650 0 0 {name=l60 lab=ck1_n}
C {lab_pin.sym} 80 -610 0 0 {name=l61 lab=w[7:4]}
C {lab_pin.sym} 80 -630 0 0 {name=l62 lab=ck1}
C {lab_pin.sym} 200 -670 0 0 {name=l63 lab=s_n[3:0]}
T {inverted d[3:0] while ck1 is low} 200 -690 0 0 0.2 0.2 {}
T {Retime on the falling edge of ck2} 100 -540 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} 140 -440 0 0 {name=xi2}
C {lab_pin.sym} 140 -500 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 80 -470 0 0 {name=l66 lab=ck2}
C {lab_pin.sym} 200 -470 0 0 {name=l67 lab=ck2_n}
C {INVx1_ASAP7_75t_L.sym} 340 -440 0 0 {name=xi4}
C {lab_pin.sym} 340 -500 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 340 -380 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 280 -470 0 0 {name=l70 lab=ck2_n}
C {lab_pin.sym} 400 -470 0 0 {name=l71 lab=ck2_d}
T {x1: complement phase of 4 flops} 400 -490 0 0 0.2 0.2 {}
C {nmos4.sym} 100 -300 0 0 {name=MR1n[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 120 -330 0 0 {name=l72 lab=rm[3:0]}
C {lab_pin.sym} 80 -300 0 0 {name=l73 lab=ck2_d}
C {lab_pin.sym} 120 -270 0 0 {name=l74 lab=s_n[3:0]}
C {lab_pin.sym} 120 -300 0 0 {name=l75 lab=vss}
C {pmos4.sym} 200 -300 0 0 {name=MR1p[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 -270 0 0 {name=l76 lab=rm[3:0]}
C {lab_pin.sym} 180 -300 0 0 {name=l77 lab=ck2_n}
C {lab_pin.sym} 220 -330 0 0 {name=l78 lab=s_n[3:0]}
C {lab_pin.sym} 220 -300 0 0 {name=l79 lab=vdd}
T {master gate, open while ck2 is high} 100 -360 0 0 0.2 0.2 {}
C {nmos4.sym} 300 -300 0 0 {name=MR2n[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 -330 0 0 {name=l80 lab=rmb[3:0]}
C {lab_pin.sym} 280 -300 0 0 {name=l81 lab=rm[3:0]}
C {lab_pin.sym} 320 -270 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l83 lab=vss}
C {pmos4.sym} 400 -300 0 0 {name=MR2p[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 -270 0 0 {name=l84 lab=rmb[3:0]}
C {lab_pin.sym} 380 -300 0 0 {name=l85 lab=rm[3:0]}
C {lab_pin.sym} 420 -330 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l87 lab=vdd}
C {nmos4.sym} 500 -300 0 0 {name=MR3n[3:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 520 -330 0 0 {name=l88 lab=rm[3:0]}
C {lab_pin.sym} 480 -300 0 0 {name=l89 lab=rmb[3:0]}
C {lab_pin.sym} 520 -270 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 520 -300 0 0 {name=l91 lab=vss}
C {pmos4.sym} 600 -300 0 0 {name=MR3p[3:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 620 -270 0 0 {name=l92 lab=rm[3:0]}
C {lab_pin.sym} 580 -300 0 0 {name=l93 lab=rmb[3:0]}
C {lab_pin.sym} 620 -330 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l95 lab=vdd}
C {nmos4.sym} 100 -160 0 0 {name=MR4n[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 120 -190 0 0 {name=l96 lab=rs[3:0]}
C {lab_pin.sym} 80 -160 0 0 {name=l97 lab=ck2_n}
C {lab_pin.sym} 120 -130 0 0 {name=l98 lab=rmb[3:0]}
C {lab_pin.sym} 120 -160 0 0 {name=l99 lab=vss}
C {pmos4.sym} 200 -160 0 0 {name=MR4p[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 -130 0 0 {name=l100 lab=rs[3:0]}
C {lab_pin.sym} 180 -160 0 0 {name=l101 lab=ck2_d}
C {lab_pin.sym} 220 -190 0 0 {name=l102 lab=rmb[3:0]}
C {lab_pin.sym} 220 -160 0 0 {name=l103 lab=vdd}
T {slave gate, open while ck2 is low} 100 -220 0 0 0.2 0.2 {}
C {nmos4.sym} 300 -160 0 0 {name=MR5n[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 -190 0 0 {name=l104 lab=r[3:0]}
C {lab_pin.sym} 280 -160 0 0 {name=l105 lab=rs[3:0]}
C {lab_pin.sym} 320 -130 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 320 -160 0 0 {name=l107 lab=vss}
C {pmos4.sym} 400 -160 0 0 {name=MR5p[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 -130 0 0 {name=l108 lab=r[3:0]}
C {lab_pin.sym} 380 -160 0 0 {name=l109 lab=rs[3:0]}
C {lab_pin.sym} 420 -190 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 420 -160 0 0 {name=l111 lab=vdd}
C {nmos4.sym} 500 -160 0 0 {name=MR6n[3:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 520 -190 0 0 {name=l112 lab=rs[3:0]}
C {lab_pin.sym} 480 -160 0 0 {name=l113 lab=r[3:0]}
C {lab_pin.sym} 520 -130 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 520 -160 0 0 {name=l115 lab=vss}
C {pmos4.sym} 600 -160 0 0 {name=MR6p[3:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 620 -130 0 0 {name=l116 lab=rs[3:0]}
C {lab_pin.sym} 580 -160 0 0 {name=l117 lab=r[3:0]}
C {lab_pin.sym} 620 -190 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 620 -160 0 0 {name=l119 lab=vdd}
T {4:2 on ck2} 800 -540 0 0 0.2 0.2 {}
C {AOI22xp5_ASAP7_75t_L.sym} 840 -440 0 0 {name=xm[1:0]}
C {lab_pin.sym} 840 -500 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 840 -380 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 780 -470 0 0 {name=l122 lab=r[1:0]}
C {lab_pin.sym} 780 -450 0 0 {name=l123 lab=ck2_n}
C {lab_pin.sym} 780 -410 0 0 {name=l124 lab=r[3:2]}
C {lab_pin.sym} 780 -430 0 0 {name=l125 lab=ck2}
C {lab_pin.sym} 900 -470 0 0 {name=l126 lab=eo[1:0]}
T {eo[0] even, eo[1] odd, true data} 900 -490 0 0 0.2 0.2 {}
T {Retime on ck4_t, delay odd half a cycle} -600 -20 0 0 0.2 0.2 {}
C {nmos4.sym} -600 100 0 0 {name=MF1n[1:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 70 0 0 {name=l127 lab=fm[1:0]}
C {lab_pin.sym} -620 100 0 0 {name=l128 lab=ck4_c}
C {lab_pin.sym} -580 130 0 0 {name=l129 lab=eo[1:0]}
C {lab_pin.sym} -580 100 0 0 {name=l130 lab=vss}
C {pmos4.sym} -500 100 0 0 {name=MF1p[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -480 130 0 0 {name=l131 lab=fm[1:0]}
C {lab_pin.sym} -520 100 0 0 {name=l132 lab=ck4_t}
C {lab_pin.sym} -480 70 0 0 {name=l133 lab=eo[1:0]}
C {lab_pin.sym} -480 100 0 0 {name=l134 lab=vdd}
T {master gate, open while ck4_t is low} -600 40 0 0 0.2 0.2 {}
C {nmos4.sym} -400 100 0 0 {name=MF2n[1:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 70 0 0 {name=l135 lab=fmb[1:0]}
C {lab_pin.sym} -420 100 0 0 {name=l136 lab=fm[1:0]}
C {lab_pin.sym} -380 130 0 0 {name=l137 lab=vss}
C {lab_pin.sym} -380 100 0 0 {name=l138 lab=vss}
C {pmos4.sym} -300 100 0 0 {name=MF2p[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -280 130 0 0 {name=l139 lab=fmb[1:0]}
C {lab_pin.sym} -320 100 0 0 {name=l140 lab=fm[1:0]}
C {lab_pin.sym} -280 70 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -280 100 0 0 {name=l142 lab=vdd}
C {nmos4.sym} -200 100 0 0 {name=MF3n[1:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -180 70 0 0 {name=l143 lab=fm[1:0]}
C {lab_pin.sym} -220 100 0 0 {name=l144 lab=fmb[1:0]}
C {lab_pin.sym} -180 130 0 0 {name=l145 lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=l146 lab=vss}
C {pmos4.sym} -100 100 0 0 {name=MF3p[1:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -80 130 0 0 {name=l147 lab=fm[1:0]}
C {lab_pin.sym} -120 100 0 0 {name=l148 lab=fmb[1:0]}
C {lab_pin.sym} -80 70 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -80 100 0 0 {name=l150 lab=vdd}
C {nmos4.sym} -600 240 0 0 {name=MF4n[1:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 210 0 0 {name=l151 lab=fs[1:0]}
C {lab_pin.sym} -620 240 0 0 {name=l152 lab=ck4_t}
C {lab_pin.sym} -580 270 0 0 {name=l153 lab=fmb[1:0]}
C {lab_pin.sym} -580 240 0 0 {name=l154 lab=vss}
C {pmos4.sym} -500 240 0 0 {name=MF4p[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -480 270 0 0 {name=l155 lab=fs[1:0]}
C {lab_pin.sym} -520 240 0 0 {name=l156 lab=ck4_c}
C {lab_pin.sym} -480 210 0 0 {name=l157 lab=fmb[1:0]}
C {lab_pin.sym} -480 240 0 0 {name=l158 lab=vdd}
T {slave gate, open while ck4_t is high} -600 180 0 0 0.2 0.2 {}
C {nmos4.sym} -400 240 0 0 {name=MF5n[1:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 210 0 0 {name=l159 lab=f[1:0]}
C {lab_pin.sym} -420 240 0 0 {name=l160 lab=fs[1:0]}
C {lab_pin.sym} -380 270 0 0 {name=l161 lab=vss}
C {lab_pin.sym} -380 240 0 0 {name=l162 lab=vss}
C {pmos4.sym} -300 240 0 0 {name=MF5p[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -280 270 0 0 {name=l163 lab=f[1:0]}
C {lab_pin.sym} -320 240 0 0 {name=l164 lab=fs[1:0]}
C {lab_pin.sym} -280 210 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -280 240 0 0 {name=l166 lab=vdd}
C {nmos4.sym} -200 240 0 0 {name=MF6n[1:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -180 210 0 0 {name=l167 lab=fs[1:0]}
C {lab_pin.sym} -220 240 0 0 {name=l168 lab=f[1:0]}
C {lab_pin.sym} -180 270 0 0 {name=l169 lab=vss}
C {lab_pin.sym} -180 240 0 0 {name=l170 lab=vss}
C {pmos4.sym} -100 240 0 0 {name=MF6p[1:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} -80 270 0 0 {name=l171 lab=fs[1:0]}
C {lab_pin.sym} -120 240 0 0 {name=l172 lab=f[1:0]}
C {lab_pin.sym} -80 210 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -80 240 0 0 {name=l174 lab=vdd}
C {nmos4.sym} 0 240 0 0 {name=MF7n[1:0] model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 20 210 0 0 {name=l231 lab=f_n[1:0]}
C {lab_pin.sym} -20 240 0 0 {name=l232 lab=f[1:0]}
C {lab_pin.sym} 20 270 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l234 lab=vss}
C {pmos4.sym} 0 340 0 0 {name=MF7p[1:0] model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 20 370 0 0 {name=l235 lab=f_n[1:0]}
C {lab_pin.sym} -20 340 0 0 {name=l236 lab=f[1:0]}
C {lab_pin.sym} 20 310 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 340 0 0 {name=l238 lab=vdd}
T {QN, 3 fins as the kit flop's output: drives the multiplexer or the odd latch} 0 180 0 0 0.2 0.2 {}
C {nmos4.sym} 100 100 0 0 {name=ML1n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 120 70 0 0 {name=l175 lab=ol}
C {lab_pin.sym} 80 100 0 0 {name=l176 lab=ck4_c}
C {lab_pin.sym} 120 130 0 0 {name=l177 lab=f_n[1]}
C {lab_pin.sym} 120 100 0 0 {name=l178 lab=vss}
C {pmos4.sym} 200 100 0 0 {name=ML1p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 130 0 0 {name=l179 lab=ol}
C {lab_pin.sym} 180 100 0 0 {name=l180 lab=ck4_t}
C {lab_pin.sym} 220 70 0 0 {name=l181 lab=f_n[1]}
C {lab_pin.sym} 220 100 0 0 {name=l182 lab=vdd}
T {odd latch gate, open while ck4_t is low} 100 40 0 0 0.2 0.2 {}
C {nmos4.sym} 300 100 0 0 {name=ML2n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 70 0 0 {name=l183 lab=olb}
C {lab_pin.sym} 280 100 0 0 {name=l184 lab=ol}
C {lab_pin.sym} 320 130 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l186 lab=vss}
C {pmos4.sym} 400 100 0 0 {name=ML2p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 130 0 0 {name=l187 lab=olb}
C {lab_pin.sym} 380 100 0 0 {name=l188 lab=ol}
C {lab_pin.sym} 420 70 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l190 lab=vdd}
C {nmos4.sym} 500 100 0 0 {name=ML3n model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 520 70 0 0 {name=l191 lab=ol}
C {lab_pin.sym} 480 100 0 0 {name=l192 lab=olb}
C {lab_pin.sym} 520 130 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l194 lab=vss}
C {pmos4.sym} 600 100 0 0 {name=ML3p model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 620 130 0 0 {name=l195 lab=ol}
C {lab_pin.sym} 580 100 0 0 {name=l196 lab=olb}
C {lab_pin.sym} 620 70 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l198 lab=vdd}
C {nmos4.sym} 300 240 0 0 {name=ML4n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 320 210 0 0 {name=l199 lab=odd_n}
C {lab_pin.sym} 280 240 0 0 {name=l200 lab=olb}
C {lab_pin.sym} 320 270 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l202 lab=vss}
C {pmos4.sym} 400 240 0 0 {name=ML4p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 420 270 0 0 {name=l203 lab=odd_n}
C {lab_pin.sym} 380 240 0 0 {name=l204 lab=olb}
C {lab_pin.sym} 420 210 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l206 lab=vdd}
T {output inverter, 3 fins, keeps the mux off the held node} 300 180 0 0 0.2 0.2 {}
T {2:1 on ck4_t and ck4_c} -600 380 0 0 0.2 0.2 {}
C {nmos4.sym} -600 500 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 470 0 0 {name=l207 lab=mux_n}
C {lab_pin.sym} -620 500 0 0 {name=l208 lab=ck4_c}
C {lab_pin.sym} -580 530 0 0 {name=l209 lab=f_n[0]}
C {lab_pin.sym} -580 500 0 0 {name=l210 lab=vss}
C {pmos4.sym} -500 500 0 0 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -480 530 0 0 {name=l211 lab=mux_n}
C {lab_pin.sym} -520 500 0 0 {name=l212 lab=ck4_t}
C {lab_pin.sym} -480 470 0 0 {name=l213 lab=f_n[0]}
C {lab_pin.sym} -480 500 0 0 {name=l214 lab=vdd}
T {even while ck4_t is low} -600 440 0 0 0.2 0.2 {}
C {nmos4.sym} -400 500 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 470 0 0 {name=l215 lab=mux_n}
C {lab_pin.sym} -420 500 0 0 {name=l216 lab=ck4_t}
C {lab_pin.sym} -380 530 0 0 {name=l217 lab=odd_n}
C {lab_pin.sym} -380 500 0 0 {name=l218 lab=vss}
C {pmos4.sym} -300 500 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -280 530 0 0 {name=l219 lab=mux_n}
C {lab_pin.sym} -320 500 0 0 {name=l220 lab=ck4_c}
C {lab_pin.sym} -280 470 0 0 {name=l221 lab=odd_n}
C {lab_pin.sym} -280 500 0 0 {name=l222 lab=vdd}
T {odd while ck4_t is high} -400 440 0 0 0.2 0.2 {}
C {INVx3_ASAP7_75t_L.sym} 200 500 0 0 {name=xo}
C {lab_pin.sym} 200 440 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 200 560 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 140 470 0 0 {name=l229 lab=mux_n}
C {lab_pin.sym} 260 470 0 0 {name=l230 lab=dout}
T {x3: drives tx_predrv} 260 450 0 0 0.2 0.2 {}
C {code_shown.sym} 1000 -900 0 0 {name=wires only_toplevel=false value="
Cw_d7 d[7] vss \{cwire\}
Cw_d6 d[6] vss \{cwire\}
Cw_d5 d[5] vss \{cwire\}
Cw_d4 d[4] vss \{cwire\}
Cw_d3 d[3] vss \{cwire\}
Cw_d2 d[2] vss \{cwire\}
Cw_d1 d[1] vss \{cwire\}
Cw_d0 d[0] vss \{cwire\}
Cw_ck4_t ck4_t vss \{cwire\}
Cw_ck4_c ck4_c vss \{cwire\}
Cw_ck2 ck2 vss \{cwire\}
Cw_ck1 ck1 vss \{cwire\}
Cw_dout dout vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_ck1_n ck1_n vss \{cwire\}
Cw_ck1_d ck1_d vss \{cwire\}
Cw_wm7 wm[7] vss \{cwire\}
Cw_wm6 wm[6] vss \{cwire\}
Cw_wm5 wm[5] vss \{cwire\}
Cw_wm4 wm[4] vss \{cwire\}
Cw_wm3 wm[3] vss \{cwire\}
Cw_wm2 wm[2] vss \{cwire\}
Cw_wm1 wm[1] vss \{cwire\}
Cw_wm0 wm[0] vss \{cwire\}
Cw_wmb7 wmb[7] vss \{cwire\}
Cw_wmb6 wmb[6] vss \{cwire\}
Cw_wmb5 wmb[5] vss \{cwire\}
Cw_wmb4 wmb[4] vss \{cwire\}
Cw_wmb3 wmb[3] vss \{cwire\}
Cw_wmb2 wmb[2] vss \{cwire\}
Cw_wmb1 wmb[1] vss \{cwire\}
Cw_wmb0 wmb[0] vss \{cwire\}
Cw_ws7 ws[7] vss \{cwire\}
Cw_ws6 ws[6] vss \{cwire\}
Cw_ws5 ws[5] vss \{cwire\}
Cw_ws4 ws[4] vss \{cwire\}
Cw_ws3 ws[3] vss \{cwire\}
Cw_ws2 ws[2] vss \{cwire\}
Cw_ws1 ws[1] vss \{cwire\}
Cw_ws0 ws[0] vss \{cwire\}
Cw_w7 w[7] vss \{cwire\}
Cw_w6 w[6] vss \{cwire\}
Cw_w5 w[5] vss \{cwire\}
Cw_w4 w[4] vss \{cwire\}
Cw_w3 w[3] vss \{cwire\}
Cw_w2 w[2] vss \{cwire\}
Cw_w1 w[1] vss \{cwire\}
Cw_w0 w[0] vss \{cwire\}
Cw_s_n3 s_n[3] vss \{cwire\}
Cw_s_n2 s_n[2] vss \{cwire\}
Cw_s_n1 s_n[1] vss \{cwire\}
Cw_s_n0 s_n[0] vss \{cwire\}
Cw_ck2_n ck2_n vss \{cwire\}
Cw_ck2_d ck2_d vss \{cwire\}
Cw_rm3 rm[3] vss \{cwire\}
Cw_rm2 rm[2] vss \{cwire\}
Cw_rm1 rm[1] vss \{cwire\}
Cw_rm0 rm[0] vss \{cwire\}
Cw_rmb3 rmb[3] vss \{cwire\}
Cw_rmb2 rmb[2] vss \{cwire\}
Cw_rmb1 rmb[1] vss \{cwire\}
Cw_rmb0 rmb[0] vss \{cwire\}
Cw_rs3 rs[3] vss \{cwire\}
Cw_rs2 rs[2] vss \{cwire\}
Cw_rs1 rs[1] vss \{cwire\}
Cw_rs0 rs[0] vss \{cwire\}
Cw_r3 r[3] vss \{cwire\}
Cw_r2 r[2] vss \{cwire\}
Cw_r1 r[1] vss \{cwire\}
Cw_r0 r[0] vss \{cwire\}
Cw_eo1 eo[1] vss \{cwire\}
Cw_eo0 eo[0] vss \{cwire\}
Cw_fm1 fm[1] vss \{cwire\}
Cw_fm0 fm[0] vss \{cwire\}
Cw_fmb1 fmb[1] vss \{cwire\}
Cw_fmb0 fmb[0] vss \{cwire\}
Cw_fs1 fs[1] vss \{cwire\}
Cw_fs0 fs[0] vss \{cwire\}
Cw_f1 f[1] vss \{cwire\}
Cw_f0 f[0] vss \{cwire\}
Cw_ol ol vss \{cwire\}
Cw_olb olb vss \{cwire\}
Cw_f_n1 f_n[1] vss \{cwire\}
Cw_f_n0 f_n[0] vss \{cwire\}
Cw_odd_n odd_n vss \{cwire\}
Cw_mux_n mux_n vss \{cwire\}
"}
