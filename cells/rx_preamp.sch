v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_preamp} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -280 -480 0 0 {name=p2 lab=inm}
C {opin.sym} -160 -480 0 0 {name=p3 lab=outp}
C {opin.sym} -40 -480 0 0 {name=p4 lab=outm}
C {iopin.sym} 80 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} 200 -480 0 0 {name=p6 lab=vss}
C {res.sym} -300 -300 0 0 {name=R1 value="\{2100*rscale\}" m=1}
C {lab_pin.sym} -300 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -270 0 0 {name=l2 lab=outp}
T {2.1k with the 4x tail: gain 2.0 at tt, output common mode kept for the slicers} -240 -350 0 0 0.2 0.2 {}
C {res.sym} 0 -300 0 0 {name=R2 value="\{2100*rscale\}" m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=outm}
C {nmos4.sym} -320 -160 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} -300 -190 0 0 {name=l5 lab=outm}
C {lab_pin.sym} -340 -160 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -300 -130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -300 -160 0 0 {name=l8 lab=vss}
T {16 fins: offset and gm; lvt, because with the pad near VDDQ the slvt pair's far side stayed on and cut the output swing at 100 C} -260 -210 0 0 0.2 0.2 {}
C {nmos4.sym} -20 -160 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -40 -160 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 0 -160 0 0 {name=l12 lab=vss}
C {nmos4.sym} -170 0 0 0 {name=M3 model=nmos_slvt w=0 l=20n extra="nfin=512" m=1}
C {lab_pin.sym} -150 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -190 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -150 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -150 0 0 0 {name=l16 lab=vss}
T {4x the reference: tail times load is the output swing in which the top trim codes must balance (3x with the slvt pair and 2.6k ran a top code past the pad at ff, 0.665 V, 100 C)} -110 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 300 -300 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {lab_pin.sym} 320 -270 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=nk}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
C {pmos4.sym} 600 -300 0 0 {name=M5 model=pmos_lvt w=0 l=20n extra="nfin=32" m=1}
C {lab_pin.sym} 620 -270 0 0 {name=l21 lab=nk}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=nk}
C {lab_pin.sym} 620 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vdd}
C {nmos4.sym} 300 -160 0 0 {name=M6 model=nmos_slvt w=0 l=20n extra="nfin=128" m=1}
C {lab_pin.sym} 320 -190 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 280 -160 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 320 -130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 -160 0 0 {name=l28 lab=vss}
T {wide: Vt mismatch moves gm} 360 -210 0 0 0.2 0.2 {}
C {nmos4.sym} 600 -160 0 0 {name=M7 model=nmos_slvt w=0 l=20n extra="nfin=1024" m=1}
C {lab_pin.sym} 620 -190 0 0 {name=l29 lab=nk}
C {lab_pin.sym} 580 -160 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=rs}
C {lab_pin.sym} 620 -160 0 0 {name=l32 lab=vss}
T {K = 8} 660 -210 0 0 0.2 0.2 {}
C {res.sym} 620 -40 0 0 {name=R3 value="\{3000*rscale\}" m=1}
C {lab_pin.sym} 620 -70 0 0 {name=l33 lab=rs}
C {lab_pin.sym} 620 -10 0 0 {name=l34 lab=vss}
T {sets gm, ratioed to R1 and R2} 680 -90 0 0 0.2 0.2 {}
C {nmos4.sym} 860 -240 0 0 {name=M8 model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 880 -270 0 0 {name=l35 lab=nk}
C {lab_pin.sym} 840 -240 0 0 {name=l36 lab=nk}
C {lab_pin.sym} 880 -210 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 880 -240 0 0 {name=l38 lab=vss}
T {start-up, off once biased} 920 -290 0 0 0.2 0.2 {}
C {code_shown.sym} 1320 -560 0 0 {name=wires only_toplevel=false value="
Cw_inp inp vss \{cwire\}
Cw_inm inm vss \{cwire\}
Cw_outp outp vss \{cwire\}
Cw_outm outm vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_tail tail vss \{cwire\}
Cw_nbias nbias vss \{cwire\}
Cw_nk nk vss \{cwire\}
Cw_rs rs vss \{cwire\}
"}
