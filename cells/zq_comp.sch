v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_comp} -600 -760 0 0 0.2 0.2 {}
C {ipin.sym} -600 -680 0 0 {name=p1 lab=sense}
C {ipin.sym} -460 -680 0 0 {name=p2 lab=clk}
C {ipin.sym} -320 -680 0 0 {name=p3 lab=swap}
C {opin.sym} -180 -680 0 0 {name=p4 lab=out}
C {iopin.sym} -40 -680 0 0 {name=p5 lab=vdd}
C {iopin.sym} 100 -680 0 0 {name=p6 lab=vss}
T {Swap select} -600 -520 0 0 0.2 0.2 {}
C {pmos4.sym} -600 -400 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 -370 0 0 {name=l1 lab=swapb}
C {lab_pin.sym} -620 -400 0 0 {name=l2 lab=swap}
C {lab_pin.sym} -580 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -400 0 0 {name=l4 lab=vdd}
C {nmos4.sym} -600 -280 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 -310 0 0 {name=l5 lab=swapb}
C {lab_pin.sym} -620 -280 0 0 {name=l6 lab=swap}
C {lab_pin.sym} -580 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -280 0 0 {name=l8 lab=vss}
T {2 fins: static, drives eight switch gates} -600 -480 0 0 0.2 0.2 {}
T {Input swap} -400 -520 0 0 0.2 0.2 {}
C {pmos4.sym} -400 -400 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -380 -370 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -420 -400 0 0 {name=l10 lab=swap}
C {lab_pin.sym} -380 -430 0 0 {name=l11 lab=filtered}
C {lab_pin.sym} -380 -400 0 0 {name=l12 lab=vdd}
C {nmos4.sym} -400 -280 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -380 -310 0 0 {name=l13 lab=inp}
C {lab_pin.sym} -420 -280 0 0 {name=l14 lab=swapb}
C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=filtered}
C {lab_pin.sym} -380 -280 0 0 {name=l16 lab=vss}
C {pmos4.sym} -240 -400 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -220 -370 0 0 {name=l17 lab=inm}
C {lab_pin.sym} -260 -400 0 0 {name=l18 lab=swap}
C {lab_pin.sym} -220 -430 0 0 {name=l19 lab=ref}
C {lab_pin.sym} -220 -400 0 0 {name=l20 lab=vdd}
C {nmos4.sym} -240 -280 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -220 -310 0 0 {name=l21 lab=inm}
C {lab_pin.sym} -260 -280 0 0 {name=l22 lab=swapb}
C {lab_pin.sym} -220 -250 0 0 {name=l23 lab=ref}
C {lab_pin.sym} -220 -280 0 0 {name=l24 lab=vss}
C {pmos4.sym} -80 -400 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -60 -370 0 0 {name=l25 lab=inp}
C {lab_pin.sym} -100 -400 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} -60 -430 0 0 {name=l27 lab=ref}
C {lab_pin.sym} -60 -400 0 0 {name=l28 lab=vdd}
C {nmos4.sym} -80 -280 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -60 -310 0 0 {name=l29 lab=inp}
C {lab_pin.sym} -100 -280 0 0 {name=l30 lab=swap}
C {lab_pin.sym} -60 -250 0 0 {name=l31 lab=ref}
C {lab_pin.sym} -60 -280 0 0 {name=l32 lab=vss}
C {pmos4.sym} 80 -400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 100 -370 0 0 {name=l33 lab=inm}
C {lab_pin.sym} 60 -400 0 0 {name=l34 lab=swapb}
C {lab_pin.sym} 100 -430 0 0 {name=l35 lab=filtered}
C {lab_pin.sym} 100 -400 0 0 {name=l36 lab=vdd}
C {nmos4.sym} 80 -280 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 100 -310 0 0 {name=l37 lab=inm}
C {lab_pin.sym} 60 -280 0 0 {name=l38 lab=swap}
C {lab_pin.sym} 100 -250 0 0 {name=l39 lab=filtered}
C {lab_pin.sym} 100 -280 0 0 {name=l40 lab=vss}
T {16+16 fins: the kick crosses a low resistance, so the switches' own threshold spread, which swap averaging cannot cancel, moves the trip point little} -400 -480 0 0 0.2 0.2 {}
T {four equal gates, so both inputs see the same switch for either swap} -400 -200 0 0 0.2 0.2 {}
T {VDDQ/2 reference} 300 -520 0 0 0.2 0.2 {}
C {res.sym} 300 -400 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l42 lab=ref}
C {res.sym} 300 -280 0 0 {name=R2 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 300 -310 0 0 {name=l43 lab=ref}
C {lab_pin.sym} 300 -250 0 0 {name=l44 lab=vss}
T {20k each: 18 uA, and equal values put ref at VDDQ/2 at every corner} 340 -480 0 0 0.2 0.2 {}
C {capa.sym} 460 -280 0 0 {name=C1 value="\{500f*cscale\}" m=1}
C {lab_pin.sym} 460 -310 0 0 {name=l45 lab=ref}
C {lab_pin.sym} 460 -250 0 0 {name=l46 lab=vss}
T {500f: the kick of one strobe moves ref by under 1 mV} 500 -300 0 0 0.2 0.2 {}
T {Sense filter} 300 -160 0 0 0.2 0.2 {}
C {res.sym} 300 -40 0 0 {name=R3 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l90 lab=sense}
C {lab_pin.sym} 300 -10 0 0 {name=l91 lab=filtered}
C {capa.sym} 460 -40 0 0 {name=C2 value="\{500f*cscale\}" m=1}
C {lab_pin.sym} 460 -70 0 0 {name=l92 lab=filtered}
C {lab_pin.sym} 460 -10 0 0 {name=l93 lab=vss}
T {10k and 500f: the same source as ref, so the kick lands alike on both inputs and no error is common to both swap states} 500 -60 0 0 0.2 0.2 {}
T {StrongARM} -400 -100 0 0 0.2 0.2 {}
C {pmos4.sym} -400 0 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 30 0 0 {name=l47 lab=xp}
C {lab_pin.sym} -420 0 0 0 {name=l48 lab=clk}
C {lab_pin.sym} -380 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l50 lab=vdd}
T {4 fins: precharge within the low half of a 1 ns strobe at ss} -340 -50 0 0 0.2 0.2 {}
C {pmos4.sym} -250 0 0 0 {name=M12 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 30 0 0 {name=l51 lab=xp}
C {lab_pin.sym} -270 0 0 0 {name=l52 lab=xm}
C {lab_pin.sym} -230 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -230 0 0 0 {name=l54 lab=vdd}
C {pmos4.sym} 50 0 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 30 0 0 {name=l55 lab=xm}
C {lab_pin.sym} 30 0 0 0 {name=l56 lab=xp}
C {lab_pin.sym} 70 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 70 0 0 0 {name=l58 lab=vdd}
T {4 fins: regeneration, speed is not needed here} -190 60 0 0 0.2 0.2 {}
C {pmos4.sym} 200 0 0 0 {name=M14 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 30 0 0 {name=l59 lab=xm}
C {lab_pin.sym} 180 0 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l62 lab=vdd}
C {nmos4.sym} -250 120 0 0 {name=M15 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 90 0 0 {name=l63 lab=xp}
C {lab_pin.sym} -270 120 0 0 {name=l64 lab=xm}
C {lab_pin.sym} -230 150 0 0 {name=l65 lab=dp}
C {lab_pin.sym} -230 120 0 0 {name=l66 lab=vss}
C {nmos4.sym} 50 120 0 0 {name=M16 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 90 0 0 {name=l67 lab=xm}
C {lab_pin.sym} 30 120 0 0 {name=l68 lab=xp}
C {lab_pin.sym} 70 150 0 0 {name=l69 lab=dm}
C {lab_pin.sym} 70 120 0 0 {name=l70 lab=vss}
T {4 fins: matches the PMOS pair} 110 120 0 0 0.2 0.2 {}
C {pmos4.sym} -400 200 0 0 {name=M17 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 230 0 0 {name=l71 lab=dp}
C {lab_pin.sym} -420 200 0 0 {name=l72 lab=clk}
C {lab_pin.sym} -380 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -380 200 0 0 {name=l74 lab=vdd}
C {pmos4.sym} 200 200 0 0 {name=M18 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 230 0 0 {name=l75 lab=dm}
C {lab_pin.sym} 180 200 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 220 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l78 lab=vdd}
T {4 fins: dp and dm start every decision at vdd, so none carries over} 260 200 0 0 0.2 0.2 {}
C {nmos4.sym} -250 280 0 0 {name=M19 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -230 250 0 0 {name=l79 lab=dp}
C {lab_pin.sym} -270 280 0 0 {name=l80 lab=inp}
C {lab_pin.sym} -230 310 0 0 {name=l81 lab=tl}
C {lab_pin.sym} -230 280 0 0 {name=l82 lab=vss}
C {nmos4.sym} 50 280 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 70 250 0 0 {name=l83 lab=dm}
C {lab_pin.sym} 30 280 0 0 {name=l84 lab=inm}
C {lab_pin.sym} 70 310 0 0 {name=l85 lab=tl}
C {lab_pin.sym} 70 280 0 0 {name=l86 lab=vss}
T {16 fins: 5 mV threshold sigma a device, small beside the code range, and the swap cancels it} 110 280 0 0 0.2 0.2 {}
C {nmos4.sym} -100 420 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -80 390 0 0 {name=l87 lab=tl}
C {lab_pin.sym} -120 420 0 0 {name=l88 lab=clk}
C {lab_pin.sym} -80 450 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -80 420 0 0 {name=l90 lab=vss}
T {16 fins: a small drop at the tail leaves the pair some overdrive at a VDDQ/2 input at ss} -40 420 0 0 0.2 0.2 {}
T {Output latch} -400 500 0 0 0.2 0.2 {}
C {pmos4.sym} -400 600 0 0 {name=M22 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 630 0 0 {name=l91 lab=set}
C {lab_pin.sym} -420 600 0 0 {name=l92 lab=xp}
C {lab_pin.sym} -380 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -380 600 0 0 {name=l94 lab=vdd}
C {nmos4.sym} -400 720 0 0 {name=M23 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 690 0 0 {name=l95 lab=set}
C {lab_pin.sym} -420 720 0 0 {name=l96 lab=xp}
C {lab_pin.sym} -380 750 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -380 720 0 0 {name=l98 lab=vss}
C {pmos4.sym} -250 600 0 0 {name=M24 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 630 0 0 {name=l99 lab=rst}
C {lab_pin.sym} -270 600 0 0 {name=l100 lab=xm}
C {lab_pin.sym} -230 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -230 600 0 0 {name=l102 lab=vdd}
C {nmos4.sym} -250 720 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 690 0 0 {name=l103 lab=rst}
C {lab_pin.sym} -270 720 0 0 {name=l104 lab=xm}
C {lab_pin.sym} -230 750 0 0 {name=l105 lab=vss}
C {lab_pin.sym} -230 720 0 0 {name=l106 lab=vss}
T {2 fins: equal small loads on xp and xm, and the latch is their only fan-out} -400 540 0 0 0.2 0.2 {}
C {pmos4.sym} -100 600 0 0 {name=M26 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 630 0 0 {name=l107 lab=na}
C {lab_pin.sym} -120 600 0 0 {name=l108 lab=rst}
C {lab_pin.sym} -80 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -80 600 0 0 {name=l110 lab=vdd}
C {pmos4.sym} -100 720 0 0 {name=M27 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 750 0 0 {name=l111 lab=q}
C {lab_pin.sym} -120 720 0 0 {name=l112 lab=qb}
C {lab_pin.sym} -80 690 0 0 {name=l113 lab=na}
C {lab_pin.sym} -80 720 0 0 {name=l114 lab=vdd}
C {nmos4.sym} -100 840 0 0 {name=M28 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -80 810 0 0 {name=l115 lab=q}
C {lab_pin.sym} -120 840 0 0 {name=l116 lab=rst}
C {lab_pin.sym} -80 870 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -80 840 0 0 {name=l118 lab=vss}
C {nmos4.sym} 50 840 0 0 {name=M29 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 70 810 0 0 {name=l119 lab=q}
C {lab_pin.sym} 30 840 0 0 {name=l120 lab=qb}
C {lab_pin.sym} 70 870 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 70 840 0 0 {name=l122 lab=vss}
C {pmos4.sym} 200 600 0 0 {name=M30 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 630 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 180 600 0 0 {name=l124 lab=set}
C {lab_pin.sym} 220 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l126 lab=vdd}
C {pmos4.sym} 200 720 0 0 {name=M31 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 750 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 180 720 0 0 {name=l128 lab=q}
C {lab_pin.sym} 220 690 0 0 {name=l129 lab=nb}
C {lab_pin.sym} 220 720 0 0 {name=l130 lab=vdd}
C {nmos4.sym} 200 840 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 810 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 180 840 0 0 {name=l132 lab=set}
C {lab_pin.sym} 220 870 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 220 840 0 0 {name=l134 lab=vss}
C {nmos4.sym} 350 840 0 0 {name=M33 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 370 810 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 330 840 0 0 {name=l136 lab=q}
C {lab_pin.sym} 370 870 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 370 840 0 0 {name=l138 lab=vss}
T {NOR pair: 4-fin series pull-ups against 2-fin pull-downs for a mid-rail trip, holds the decision through precharge} -100 920 0 0 0.2 0.2 {}
T {Swap undo and output} -400 1000 0 0 0.2 0.2 {}
C {pmos4.sym} -400 1100 0 0 {name=M35 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 1130 0 0 {name=l139 lab=y}
C {lab_pin.sym} -420 1100 0 0 {name=l140 lab=swap}
C {lab_pin.sym} -380 1070 0 0 {name=l141 lab=qb}
C {lab_pin.sym} -380 1100 0 0 {name=l142 lab=vdd}
C {nmos4.sym} -400 1220 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 1190 0 0 {name=l143 lab=y}
C {lab_pin.sym} -420 1220 0 0 {name=l144 lab=swapb}
C {lab_pin.sym} -380 1250 0 0 {name=l145 lab=qb}
C {lab_pin.sym} -380 1220 0 0 {name=l146 lab=vss}
C {pmos4.sym} -250 1100 0 0 {name=M37 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 1130 0 0 {name=l147 lab=y}
C {lab_pin.sym} -270 1100 0 0 {name=l148 lab=swapb}
C {lab_pin.sym} -230 1070 0 0 {name=l149 lab=q}
C {lab_pin.sym} -230 1100 0 0 {name=l150 lab=vdd}
C {nmos4.sym} -250 1220 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 1190 0 0 {name=l151 lab=y}
C {lab_pin.sym} -270 1220 0 0 {name=l152 lab=swap}
C {lab_pin.sym} -230 1250 0 0 {name=l153 lab=q}
C {lab_pin.sym} -230 1220 0 0 {name=l154 lab=vss}
T {2+2 fins: one switch on q and one on qb keep the latch loads equal} -400 1040 0 0 0.2 0.2 {}
T {swap low passes qb and swap high passes q, so out is high for sense above ref either way} -400 1300 0 0 0.2 0.2 {}
C {pmos4.sym} -100 1100 0 0 {name=M38 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -80 1130 0 0 {name=l155 lab=out}
C {lab_pin.sym} -120 1100 0 0 {name=l156 lab=y}
C {lab_pin.sym} -80 1070 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} -80 1100 0 0 {name=l158 lab=vdd}
C {nmos4.sym} -100 1220 0 0 {name=M39 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -80 1190 0 0 {name=l159 lab=out}
C {lab_pin.sym} -120 1220 0 0 {name=l160 lab=y}
C {lab_pin.sym} -80 1250 0 0 {name=l161 lab=vss}
C {lab_pin.sym} -80 1220 0 0 {name=l162 lab=vss}
T {2 fins: one flop input of the logic and its wire} -40 1160 0 0 0.2 0.2 {}
C {code_shown.sym} 800 -760 0 0 {name=wires only_toplevel=false value="
Cw_sense sense vss \{cwire\}
Cw_clk clk vss \{cwire\}
Cw_swap swap vss \{cwire\}
Cw_out out vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_swapb swapb vss \{cwire\}
Cw_ref ref vss \{cwire\}
Cw_filtered filtered vss \{cwire\}
Cw_inp inp vss \{cwire\}
Cw_inm inm vss \{cwire\}
Cw_xp xp vss \{cwire\}
Cw_xm xm vss \{cwire\}
Cw_dp dp vss \{cwire\}
Cw_dm dm vss \{cwire\}
Cw_tl tl vss \{cwire\}
Cw_set set vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_na na vss \{cwire\}
Cw_nb nb vss \{cwire\}
Cw_q q vss \{cwire\}
Cw_qb qb vss \{cwire\}
Cw_y y vss \{cwire\}
"}
