v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=ck_t}
C {ipin.sym} -520 -700 0 0 {name=p2 lab=ck_c}
C {ipin.sym} -440 -700 0 0 {name=p3 lab=rst}
C {opin.sym} -360 -700 0 0 {name=p4 lab=ck4_t}
C {opin.sym} -280 -700 0 0 {name=p5 lab=ck4_c}
C {opin.sym} -200 -700 0 0 {name=p6 lab=ck2}
C {opin.sym} -120 -700 0 0 {name=p7 lab=ck1}
C {iopin.sym} -40 -700 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 -700 0 0 {name=p9 lab=vss}
T {True clock chain} -600 -560 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -560 -440 0 0 {name=xt1}
C {lab_pin.sym} -560 -500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -560 -380 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -620 -470 0 0 {name=l3 lab=ck_t}
C {lab_pin.sym} -500 -470 0 0 {name=l4 lab=t1}
C {INVx2_ASAP7_75t_L.sym} -360 -600 0 0 {name=xt6[3:0]}
C {lab_pin.sym} -360 -660 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -540 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -630 0 0 {name=l7 lab=t1,td[3:1]}
C {lab_pin.sym} -300 -630 0 0 {name=l8 lab=td[3:0]}
T {four x2 stages: ck2 and ck1 trail ck4 by about 40 ps, not a full clock-to-q} -300 -650 0 0 0.2 0.2 {}
C {INVx3_ASAP7_75t_L.sym} -360 -440 0 0 {name=xt2}
C {lab_pin.sym} -360 -500 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -360 -380 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -420 -470 0 0 {name=l11 lab=td[0]}
C {lab_pin.sym} -300 -470 0 0 {name=l12 lab=t2}
C {INVx6_ASAP7_75t_L.sym} -160 -440 0 0 {name=xt3}
C {lab_pin.sym} -160 -500 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -160 -380 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 -470 0 0 {name=l15 lab=t2}
C {lab_pin.sym} -100 -470 0 0 {name=l16 lab=t3}
C {INVx11_ASAP7_75t_L.sym} 40 -440 0 0 {name=xt5[1:0]}
C {lab_pin.sym} 40 -500 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 40 -380 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 -470 0 0 {name=l19 lab=t3}
C {lab_pin.sym} 100 -470 0 0 {name=l20 lab=ck4_t}
T {2 x11: 16 serialisers and the spine} 100 -490 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -360 -280 0 0 {name=xt4}
C {lab_pin.sym} -360 -340 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -360 -220 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -420 -310 0 0 {name=l23 lab=t1}
C {lab_pin.sym} -300 -310 0 0 {name=l24 lab=ckd}
T {divider clock, in phase with ck_t} -300 -330 0 0 0.2 0.2 {}
T {Complement chain} -600 -160 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -560 -40 0 0 {name=xc1}
C {lab_pin.sym} -560 -100 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -560 20 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -620 -70 0 0 {name=l27 lab=ck_c}
C {lab_pin.sym} -500 -70 0 0 {name=l28 lab=c1}
C {INVx2_ASAP7_75t_L.sym} -360 -200 0 0 {name=xc6[3:0]}
C {lab_pin.sym} -360 -260 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -360 -140 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -420 -230 0 0 {name=l31 lab=c1,cd[3:1]}
C {lab_pin.sym} -300 -230 0 0 {name=l32 lab=cd[3:0]}
C {INVx3_ASAP7_75t_L.sym} -360 -40 0 0 {name=xc2}
C {lab_pin.sym} -360 -100 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -360 20 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -420 -70 0 0 {name=l35 lab=cd[0]}
C {lab_pin.sym} -300 -70 0 0 {name=l36 lab=c2}
C {INVx6_ASAP7_75t_L.sym} -160 -40 0 0 {name=xc3}
C {lab_pin.sym} -160 -100 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -160 20 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -220 -70 0 0 {name=l39 lab=c2}
C {lab_pin.sym} -100 -70 0 0 {name=l40 lab=c3}
C {INVx11_ASAP7_75t_L.sym} 40 -40 0 0 {name=xc5[1:0]}
C {lab_pin.sym} 40 -100 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 40 20 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 -70 0 0 {name=l43 lab=c3}
C {lab_pin.sym} 100 -70 0 0 {name=l44 lab=ck4_c}
C {INVx2_ASAP7_75t_L.sym} -360 120 0 0 {name=xc4}
C {lab_pin.sym} -360 60 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -360 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -420 90 0 0 {name=l47 lab=c1}
C {lab_pin.sym} -300 90 0 0 {name=l48 lab=c_dummy}
T {matches the load of xt4 on t1} -300 70 0 0 0.2 0.2 {}
T {Reset synchroniser on ck_t} 300 -560 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} 340 -440 0 0 {name=xr0}
C {lab_pin.sym} 340 -500 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 340 -380 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 280 -470 0 0 {name=l51 lab=rst}
C {lab_pin.sym} 400 -470 0 0 {name=l52 lab=rst_n}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 540 -440 0 0 {name=xr1}
C {lab_pin.sym} 540 -500 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 540 -380 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 480 -470 0 0 {name=l55 lab=ckd}
C {lab_pin.sym} 480 -450 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 480 -430 0 0 {name=l57 lab=rst_n}
C {lab_pin.sym} 480 -410 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 600 -470 0 0 {name=l59 lab=sync_n}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 740 -440 0 0 {name=xr2}
C {lab_pin.sym} 740 -500 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 740 -380 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 680 -470 0 0 {name=l62 lab=ckd}
C {lab_pin.sym} 680 -450 0 0 {name=l63 lab=sync_n}
C {lab_pin.sym} 680 -430 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 680 -410 0 0 {name=l65 lab=rst_n}
C {lab_pin.sym} 800 -470 0 0 {name=l66 lab=run}
T {set during reset, so run is low} 800 -490 0 0 0.2 0.2 {}
T {Divide by 2 and 4} 300 -160 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 340 -40 0 0 {name=xd2}
C {lab_pin.sym} 340 -100 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 340 20 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 280 -70 0 0 {name=l69 lab=ckd}
C {lab_pin.sym} 280 -50 0 0 {name=l70 lab=q2_n}
C {lab_pin.sym} 280 -30 0 0 {name=l71 lab=run}
C {lab_pin.sym} 280 -10 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 400 -70 0 0 {name=l73 lab=q2_n}
C {XOR2xp5_ASAP7_75t_L.sym} 540 120 0 0 {name=xd4x}
C {lab_pin.sym} 540 60 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 540 180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 480 90 0 0 {name=l76 lab=q1_n}
C {lab_pin.sym} 480 110 0 0 {name=l77 lab=q2_n}
C {lab_pin.sym} 600 90 0 0 {name=l78 lab=q1_next}
T {ck1 toggles as ck2 rises} 600 70 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 740 -40 0 0 {name=xd4}
C {lab_pin.sym} 740 -100 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 740 20 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 680 -70 0 0 {name=l81 lab=ckd}
C {lab_pin.sym} 680 -50 0 0 {name=l82 lab=q1_next}
C {lab_pin.sym} 680 -30 0 0 {name=l83 lab=run}
C {lab_pin.sym} 680 -10 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 800 -70 0 0 {name=l85 lab=q1_n}
T {Output drivers} 1000 -160 0 0 0.2 0.2 {}
C {INVx3_ASAP7_75t_L.sym} 1040 -40 0 0 {name=xo2a}
C {lab_pin.sym} 1040 -100 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1040 20 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 -70 0 0 {name=l88 lab=q2_n}
C {lab_pin.sym} 1100 -70 0 0 {name=l89 lab=ck2_n}
C {INVx11_ASAP7_75t_L.sym} 1240 -40 0 0 {name=xo2b[1:0]}
C {lab_pin.sym} 1240 -100 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1240 20 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1180 -70 0 0 {name=l92 lab=ck2_n}
C {lab_pin.sym} 1300 -70 0 0 {name=l93 lab=ck2}
C {INVx3_ASAP7_75t_L.sym} 1040 120 0 0 {name=xo1a}
C {lab_pin.sym} 1040 60 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1040 180 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 980 90 0 0 {name=l96 lab=q1_n}
C {lab_pin.sym} 1100 90 0 0 {name=l97 lab=ck1_n}
C {INVx11_ASAP7_75t_L.sym} 1240 120 0 0 {name=xo1b[1:0]}
C {lab_pin.sym} 1240 60 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1240 180 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1180 90 0 0 {name=l100 lab=ck1_n}
C {lab_pin.sym} 1300 90 0 0 {name=l101 lab=ck1}
T {same x22 drive as ck4} 1300 70 0 0 0.2 0.2 {}
C {code_shown.sym} 1700 -700 0 0 {name=wires only_toplevel=false value="
Cw_ck_t ck_t vss \{cwire\}
Cw_ck_c ck_c vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_ck4_t ck4_t vss \{cwire\}
Cw_ck4_c ck4_c vss \{cwire\}
Cw_ck2 ck2 vss \{cwire\}
Cw_ck1 ck1 vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_t1 t1 vss \{cwire\}
Cw_td3 td[3] vss \{cwire\}
Cw_td2 td[2] vss \{cwire\}
Cw_td1 td[1] vss \{cwire\}
Cw_td0 td[0] vss \{cwire\}
Cw_t2 t2 vss \{cwire\}
Cw_t3 t3 vss \{cwire\}
Cw_ckd ckd vss \{cwire\}
Cw_c1 c1 vss \{cwire\}
Cw_cd3 cd[3] vss \{cwire\}
Cw_cd2 cd[2] vss \{cwire\}
Cw_cd1 cd[1] vss \{cwire\}
Cw_cd0 cd[0] vss \{cwire\}
Cw_c2 c2 vss \{cwire\}
Cw_c3 c3 vss \{cwire\}
Cw_c_dummy c_dummy vss \{cwire\}
Cw_rst_n rst_n vss \{cwire\}
Cw_sync_n sync_n vss \{cwire\}
Cw_run run vss \{cwire\}
Cw_q2_n q2_n vss \{cwire\}
Cw_q1_n q1_n vss \{cwire\}
Cw_q1_next q1_next vss \{cwire\}
Cw_ck2_n ck2_n vss \{cwire\}
Cw_ck1_n ck1_n vss \{cwire\}
"}
