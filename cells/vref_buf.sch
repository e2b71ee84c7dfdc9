v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -280 -600 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -600 0 0 {name=p3 lab=vdd}
C {iopin.sym} -40 -600 0 0 {name=p4 lab=vss}
C {res.sym} -400 -350 0 0 {name=R1 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} -400 -380 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -400 -320 0 0 {name=l2 lab=bias}
T {about 2 uA, no start-up needed} -340 -400 0 0 0.2 0.2 {}
C {nmos4.sym} -400 -150 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 -180 0 0 {name=l3 lab=bias}
C {lab_pin.sym} -420 -150 0 0 {name=l4 lab=bias}
C {lab_pin.sym} -380 -120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -380 -150 0 0 {name=l6 lab=vss}
T {reference diode} -340 -200 0 0 0.2 0.2 {}
C {nmos4.sym} -100 -50 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=48" m=1}
C {lab_pin.sym} -80 -80 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -120 -50 0 0 {name=l8 lab=bias}
C {lab_pin.sym} -80 -20 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -80 -50 0 0 {name=l10 lab=vss}
T {tail, 24x reference} -40 -100 0 0 0.2 0.2 {}
C {nmos4.sym} -200 -200 0 0 {name=M3 model=nmos_lvt w=0 l=40n extra="nfin=512" m=1}
C {lab_pin.sym} -180 -230 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} -220 -200 0 0 {name=l12 lab=out}
C {lab_pin.sym} -180 -170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=vss}
T {lvt keeps the pair saturated up to 0.93 VDDQ in (slvt left it in triode above 0.90) and the tail at 0.19 V with 0.35 V in. 512 fins keep the offset under one Vref step} -140 -250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 -200 0 0 {name=M4 model=nmos_lvt w=0 l=40n extra="nfin=512" m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l18 lab=vss}
C {pmos4.sym} -200 -400 0 0 {name=M5 model=pmos_slvt w=0 l=40n extra="nfin=512" m=1}
C {lab_pin.sym} -180 -370 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} -220 -400 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} -180 -430 0 0 {name=l21 lab=mirror_source}
C {lab_pin.sym} -180 -400 0 0 {name=l22 lab=vdd}
T {low density lifts the mirror for 0.9 VDD in, 512 fins halve its threshold spread} -140 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 -400 0 0 {name=M6 model=pmos_slvt w=0 l=40n extra="nfin=512" m=1}
C {lab_pin.sym} 20 -370 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} -20 -400 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 20 -430 0 0 {name=l25 lab=stage1_source}
C {lab_pin.sym} 20 -400 0 0 {name=l26 lab=vdd}
C {res.sym} -200 -550 0 0 {name=R3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} -200 -580 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -200 -520 0 0 {name=l42 lab=mirror_source}
C {res.sym} 0 -550 0 0 {name=R4 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 -580 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 0 -520 0 0 {name=l44 lab=stage1_source}
T {1k degenerates the mirror with a 20 mV drop, so its own threshold error counts less} 60 -570 0 0 0.2 0.2 {}
C {pmos4.sym} 300 -400 0 0 {name=M7 model=pmos_slvt w=0 l=20n extra="nfin=768" m=1}
C {lab_pin.sym} 320 -370 0 0 {name=l27 lab=out}
C {lab_pin.sym} 280 -400 0 0 {name=l28 lab=stage1}
C {lab_pin.sym} 320 -430 0 0 {name=l29 lab=out_source}
C {lab_pin.sym} 320 -400 0 0 {name=l30 lab=vdd}
T {768 fins and a source resistor keep the mirror's density and drop, for no systematic offset} 360 -450 0 0 0.2 0.2 {}
C {res.sym} 300 -550 0 0 {name=R5 value="\{400*rscale\}" m=1}
C {lab_pin.sym} 300 -580 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 300 -520 0 0 {name=l46 lab=out_source}
T {2.5x the mirror current, so 400 ohm drops as much as the mirror's 1 kohm} 360 -570 0 0 0.2 0.2 {}
C {nmos4.sym} 300 -150 0 0 {name=M8 model=nmos_lvt w=0 l=20n extra="nfin=60" m=1}
C {lab_pin.sym} 320 -180 0 0 {name=l31 lab=out}
C {lab_pin.sym} 280 -150 0 0 {name=l32 lab=bias}
C {lab_pin.sym} 320 -120 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l34 lab=vss}
T {30x reference, slews the load down} 360 -200 0 0 0.2 0.2 {}
C {capa.sym} 550 -400 0 0 {name=C1 value="\{320f*cscale\}" m=1}
C {lab_pin.sym} 550 -430 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 550 -370 0 0 {name=l36 lab=zero}
T {Miller} 610 -450 0 0 0.2 0.2 {}
C {res.sym} 550 -250 0 0 {name=R2 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 550 -280 0 0 {name=l37 lab=zero}
C {lab_pin.sym} 550 -220 0 0 {name=l38 lab=out}
T {puts the zero in the left half-plane} 610 -300 0 0 0.2 0.2 {}
C {capa.sym} 750 -250 0 0 {name=C2 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 750 -280 0 0 {name=l39 lab=out}
C {lab_pin.sym} 750 -220 0 0 {name=l40 lab=vss}
T {holds vref against kickback} 810 -300 0 0 0.2 0.2 {}
C {code_shown.sym} 1210 -600 0 0 {name=wires only_toplevel=false value="
Cw_in in vss \{cwire\}
Cw_out out vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_bias bias vss \{cwire\}
Cw_tail tail vss \{cwire\}
Cw_mirror mirror vss \{cwire\}
Cw_stage1 stage1 vss \{cwire\}
Cw_zero zero vss \{cwire\}
Cw_mirror_source mirror_source vss \{cwire\}
Cw_stage1_source stage1_source vss \{cwire\}
Cw_out_source out_source vss \{cwire\}
"}
