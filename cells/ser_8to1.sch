v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=d[7]}
C {ipin.sym} -520 -700 0 0 {name=p2 lab=d[6]}
C {ipin.sym} -440 -700 0 0 {name=p3 lab=d[5]}
C {ipin.sym} -360 -700 0 0 {name=p4 lab=d[4]}
C {ipin.sym} -280 -700 0 0 {name=p5 lab=d[3]}
C {ipin.sym} -200 -700 0 0 {name=p6 lab=d[2]}
C {ipin.sym} -120 -700 0 0 {name=p7 lab=d[1]}
C {ipin.sym} -40 -700 0 0 {name=p8 lab=d[0]}
C {ipin.sym} 40 -700 0 0 {name=p9 lab=ck4_t}
C {ipin.sym} 120 -700 0 0 {name=p10 lab=ck4_c}
C {ipin.sym} 200 -700 0 0 {name=p11 lab=ck2}
C {ipin.sym} 280 -700 0 0 {name=p12 lab=ck1}
C {opin.sym} 360 -700 0 0 {name=p13 lab=dout}
C {iopin.sym} 440 -700 0 0 {name=p14 lab=vdd}
C {iopin.sym} 520 -700 0 0 {name=p15 lab=vss}
T {Word register, loads on the falling edge of ck1} -600 -560 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -560 -440 0 0 {name=xi1}
C {lab_pin.sym} -560 -500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -560 -380 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -620 -470 0 0 {name=l3 lab=ck1}
C {lab_pin.sym} -500 -470 0 0 {name=l4 lab=ck1_n}
C {DFFHQNx1_ASAP7_75t_L.sym} -360 -440 0 0 {name=xw[7:0]}
C {lab_pin.sym} -360 -500 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -380 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -470 0 0 {name=l7 lab=ck1_n}
C {lab_pin.sym} -420 -450 0 0 {name=l8 lab=d[7:0]}
C {lab_pin.sym} -300 -470 0 0 {name=l9 lab=w_n[7:0]}
T {8:4 on ck1} -100 -560 0 0 0.2 0.2 {}
C {AOI22xp5_ASAP7_75t_L.sym} -60 -440 0 0 {name=xs[3:0]}
C {lab_pin.sym} -60 -500 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -60 -380 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -120 -470 0 0 {name=l12 lab=w_n[3:0]}
C {lab_pin.sym} -120 -450 0 0 {name=l13 lab=ck1_n}
C {lab_pin.sym} -120 -410 0 0 {name=l14 lab=w_n[7:4]}
C {lab_pin.sym} -120 -430 0 0 {name=l15 lab=ck1}
C {lab_pin.sym} 0 -470 0 0 {name=l16 lab=s[3:0]}
T {d[3:0] while ck1 is low} 0 -490 0 0 0.2 0.2 {}
T {Retime on the falling edge of ck2} 200 -560 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} 240 -280 0 0 {name=xi2}
C {lab_pin.sym} 240 -340 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 240 -220 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 -310 0 0 {name=l19 lab=ck2}
C {lab_pin.sym} 300 -310 0 0 {name=l20 lab=ck2_n}
C {DFFHQNx1_ASAP7_75t_L.sym} 240 -440 0 0 {name=xr[3:0]}
C {lab_pin.sym} 240 -500 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 240 -380 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 -470 0 0 {name=l23 lab=ck2_n}
C {lab_pin.sym} 180 -450 0 0 {name=l24 lab=s[3:0]}
C {lab_pin.sym} 300 -470 0 0 {name=l25 lab=r_n[3:0]}
T {4:2 on ck2} 500 -560 0 0 0.2 0.2 {}
C {AOI22xp5_ASAP7_75t_L.sym} 540 -440 0 0 {name=xm[1:0]}
C {lab_pin.sym} 540 -500 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 540 -380 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 480 -470 0 0 {name=l28 lab=r_n[1:0]}
C {lab_pin.sym} 480 -450 0 0 {name=l29 lab=ck2_n}
C {lab_pin.sym} 480 -410 0 0 {name=l30 lab=r_n[3:2]}
C {lab_pin.sym} 480 -430 0 0 {name=l31 lab=ck2}
C {lab_pin.sym} 600 -470 0 0 {name=l32 lab=eo[1:0]}
T {eo[0] even, eo[1] odd} 600 -490 0 0 0.2 0.2 {}
T {Retime on ck4_t, delay odd half a cycle} -600 -160 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_L.sym} -560 -40 0 0 {name=xf[1:0]}
C {lab_pin.sym} -560 -100 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -560 20 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -620 -70 0 0 {name=l35 lab=ck4_t}
C {lab_pin.sym} -620 -50 0 0 {name=l36 lab=eo[1:0]}
C {lab_pin.sym} -500 -70 0 0 {name=l37 lab=f_n[1:0]}
C {DHLx1_ASAP7_75t_L.sym} -360 -40 0 0 {name=xl}
C {lab_pin.sym} -360 -100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -360 20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -420 -70 0 0 {name=l40 lab=ck4_c}
C {lab_pin.sym} -420 -50 0 0 {name=l41 lab=f_n[1]}
C {lab_pin.sym} -300 -70 0 0 {name=l42 lab=odd_n}
T {open while ck4_t is low} -300 -90 0 0 0.2 0.2 {}
T {2:1 on ck4_t and ck4_c} -100 -160 0 0 0.2 0.2 {}
C {nmos4.sym} -60 0 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -40 -30 0 0 {name=l43 lab=mux_n}
C {lab_pin.sym} -80 0 0 0 {name=l44 lab=ck4_c}
C {lab_pin.sym} -40 30 0 0 {name=l45 lab=f_n[0]}
C {lab_pin.sym} -40 0 0 0 {name=l46 lab=vss}
T {even while ck4_t is low} 0 -50 0 0 0.2 0.2 {}
C {pmos4.sym} -60 140 0 0 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -40 170 0 0 {name=l47 lab=mux_n}
C {lab_pin.sym} -80 140 0 0 {name=l48 lab=ck4_t}
C {lab_pin.sym} -40 110 0 0 {name=l49 lab=f_n[0]}
C {lab_pin.sym} -40 140 0 0 {name=l50 lab=vdd}
C {nmos4.sym} 200 0 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l51 lab=mux_n}
C {lab_pin.sym} 180 0 0 0 {name=l52 lab=ck4_t}
C {lab_pin.sym} 220 30 0 0 {name=l53 lab=odd_n}
C {lab_pin.sym} 220 0 0 0 {name=l54 lab=vss}
T {odd while ck4_t is high} 260 -50 0 0 0.2 0.2 {}
C {pmos4.sym} 200 140 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 170 0 0 {name=l55 lab=mux_n}
C {lab_pin.sym} 180 140 0 0 {name=l56 lab=ck4_c}
C {lab_pin.sym} 220 110 0 0 {name=l57 lab=odd_n}
C {lab_pin.sym} 220 140 0 0 {name=l58 lab=vdd}
C {INVx3_ASAP7_75t_L.sym} 500 -40 0 0 {name=xo}
C {lab_pin.sym} 500 -100 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 500 20 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 440 -70 0 0 {name=l61 lab=mux_n}
C {lab_pin.sym} 560 -70 0 0 {name=l62 lab=dout}
T {x3: drives tx_predrv} 560 -90 0 0 0.2 0.2 {}
C {code_shown.sym} 1000 -700 0 0 {name=wires only_toplevel=false value="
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
Cw_w_n7 w_n[7] vss \{cwire\}
Cw_w_n6 w_n[6] vss \{cwire\}
Cw_w_n5 w_n[5] vss \{cwire\}
Cw_w_n4 w_n[4] vss \{cwire\}
Cw_w_n3 w_n[3] vss \{cwire\}
Cw_w_n2 w_n[2] vss \{cwire\}
Cw_w_n1 w_n[1] vss \{cwire\}
Cw_w_n0 w_n[0] vss \{cwire\}
Cw_s3 s[3] vss \{cwire\}
Cw_s2 s[2] vss \{cwire\}
Cw_s1 s[1] vss \{cwire\}
Cw_s0 s[0] vss \{cwire\}
Cw_ck2_n ck2_n vss \{cwire\}
Cw_r_n3 r_n[3] vss \{cwire\}
Cw_r_n2 r_n[2] vss \{cwire\}
Cw_r_n1 r_n[1] vss \{cwire\}
Cw_r_n0 r_n[0] vss \{cwire\}
Cw_eo1 eo[1] vss \{cwire\}
Cw_eo0 eo[0] vss \{cwire\}
Cw_f_n1 f_n[1] vss \{cwire\}
Cw_f_n0 f_n[0] vss \{cwire\}
Cw_odd_n odd_n vss \{cwire\}
Cw_mux_n mux_n vss \{cwire\}
"}
