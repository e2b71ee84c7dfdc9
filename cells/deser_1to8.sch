v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=d_even}
C {ipin.sym} -520 -700 0 0 {name=p2 lab=d_odd}
C {ipin.sym} -440 -700 0 0 {name=p3 lab=clk_even}
C {ipin.sym} -360 -700 0 0 {name=p4 lab=clk_odd}
C {ipin.sym} -280 -700 0 0 {name=p5 lab=rclk}
C {opin.sym} -200 -700 0 0 {name=p6 lab=q[7]}
C {opin.sym} -120 -700 0 0 {name=p7 lab=q[6]}
C {opin.sym} -40 -700 0 0 {name=p8 lab=q[5]}
C {opin.sym} 40 -700 0 0 {name=p9 lab=q[4]}
C {opin.sym} 120 -700 0 0 {name=p10 lab=q[3]}
C {opin.sym} 200 -700 0 0 {name=p11 lab=q[2]}
C {opin.sym} 280 -700 0 0 {name=p12 lab=q[1]}
C {opin.sym} 360 -700 0 0 {name=p13 lab=q[0]}
C {iopin.sym} 440 -700 0 0 {name=p14 lab=vdd}
C {iopin.sym} 520 -700 0 0 {name=p15 lab=vss}
T {Clock buffers, equal load on both phases} -600 -560 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -560 -440 0 0 {name=xe1}
C {lab_pin.sym} -560 -500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -560 -380 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -620 -470 0 0 {name=l3 lab=clk_even}
C {lab_pin.sym} -500 -470 0 0 {name=l4 lab=ce_n}
C {INVx3_ASAP7_75t_L.sym} -360 -440 0 0 {name=xe2}
C {lab_pin.sym} -360 -500 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -380 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -470 0 0 {name=l7 lab=ce_n}
C {lab_pin.sym} -300 -470 0 0 {name=l8 lab=cke}
C {INVx1_ASAP7_75t_L.sym} -560 -280 0 0 {name=xd1}
C {lab_pin.sym} -560 -340 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -560 -220 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -620 -310 0 0 {name=l11 lab=clk_odd}
C {lab_pin.sym} -500 -310 0 0 {name=l12 lab=co_n}
C {INVx2_ASAP7_75t_L.sym} -360 -280 0 0 {name=xd2}
C {lab_pin.sym} -360 -340 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -360 -220 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -420 -310 0 0 {name=l15 lab=co_n}
C {lab_pin.sym} -300 -310 0 0 {name=l16 lab=cko}
C {INVx1_ASAP7_75t_L.sym} -560 -120 0 0 {name=xw1}
C {lab_pin.sym} -560 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -560 -60 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -620 -150 0 0 {name=l19 lab=rclk}
C {lab_pin.sym} -500 -150 0 0 {name=l20 lab=cw_n}
C {INVx2_ASAP7_75t_L.sym} -360 -120 0 0 {name=xw2}
C {lab_pin.sym} -360 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -360 -60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -420 -150 0 0 {name=l23 lab=cw_n}
C {lab_pin.sym} -300 -150 0 0 {name=l24 lab=ckw}
T {Even: capture on clk_odd, shift on clk_even} -100 -560 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_L.sym} -60 -440 0 0 {name=xe0}
C {lab_pin.sym} -60 -500 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -60 -380 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -120 -470 0 0 {name=l27 lab=cko}
C {lab_pin.sym} -120 -450 0 0 {name=l28 lab=d_even}
C {lab_pin.sym} 0 -470 0 0 {name=l29 lab=ev_n[0]}
C {DFFHQNx1_ASAP7_75t_L.sym} 140 -440 0 0 {name=xe[4:1]}
C {lab_pin.sym} 140 -500 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 80 -470 0 0 {name=l32 lab=cke}
C {lab_pin.sym} 80 -450 0 0 {name=l33 lab=ev_n[3:0]}
C {lab_pin.sym} 200 -470 0 0 {name=l34 lab=ev_n[4:1]}
T {Odd: capture and shift on clk_even} 400 -560 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_L.sym} 440 -440 0 0 {name=xp}
C {lab_pin.sym} 440 -500 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 440 -380 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 380 -470 0 0 {name=l37 lab=cke}
C {lab_pin.sym} 380 -450 0 0 {name=l38 lab=d_odd}
C {lab_pin.sym} 500 -470 0 0 {name=l39 lab=op_n}
C {DFFHQNx1_ASAP7_75t_L.sym} 640 -440 0 0 {name=xo[2:0]}
C {lab_pin.sym} 640 -500 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 640 -380 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 580 -470 0 0 {name=l42 lab=cke}
C {lab_pin.sym} 580 -450 0 0 {name=l43 lab=od_n[1:0],op_n}
C {lab_pin.sym} 700 -470 0 0 {name=l44 lab=od_n[2:0]}
T {Both shift registers change just after clk_even rises, so rclk, which trails clk_even by a divider delay, samples them mid-cycle.} -100 -300 0 0 0.2 0.2 {}
T {Taps of the wrong polarity} -100 -160 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -60 -40 0 0 {name=xt[3:0]}
C {lab_pin.sym} -60 -100 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -120 -70 0 0 {name=l47 lab=ev_n[1],od_n[0],ev_n[3],od_n[2]}
C {lab_pin.sym} 0 -70 0 0 {name=l48 lab=wd[6],wd[5],wd[2],wd[1]}
T {Word register on rclk, q[0] first} 240 -160 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_L.sym} 280 -40 0 0 {name=xq[7:0]}
C {lab_pin.sym} 280 -100 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 280 20 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l51 lab=ckw}
C {lab_pin.sym} 220 -50 0 0 {name=l52 lab=op_n,wd[6],wd[5],ev_n[2],od_n[1],wd[2],wd[1],ev_n[4]}
C {lab_pin.sym} 340 -70 0 0 {name=l53 lab=q[7:0]}
C {code_shown.sym} 1040 -700 0 0 {name=wires only_toplevel=false value="
Cw_d_even d_even vss \{cwire\}
Cw_d_odd d_odd vss \{cwire\}
Cw_clk_even clk_even vss \{cwire\}
Cw_clk_odd clk_odd vss \{cwire\}
Cw_rclk rclk vss \{cwire\}
Cw_q7 q[7] vss \{cwire\}
Cw_q6 q[6] vss \{cwire\}
Cw_q5 q[5] vss \{cwire\}
Cw_q4 q[4] vss \{cwire\}
Cw_q3 q[3] vss \{cwire\}
Cw_q2 q[2] vss \{cwire\}
Cw_q1 q[1] vss \{cwire\}
Cw_q0 q[0] vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_ce_n ce_n vss \{cwire\}
Cw_cke cke vss \{cwire\}
Cw_co_n co_n vss \{cwire\}
Cw_cko cko vss \{cwire\}
Cw_cw_n cw_n vss \{cwire\}
Cw_ckw ckw vss \{cwire\}
Cw_ev_n0 ev_n[0] vss \{cwire\}
Cw_ev_n3 ev_n[3] vss \{cwire\}
Cw_ev_n2 ev_n[2] vss \{cwire\}
Cw_ev_n1 ev_n[1] vss \{cwire\}
Cw_ev_n4 ev_n[4] vss \{cwire\}
Cw_op_n op_n vss \{cwire\}
Cw_od_n1 od_n[1] vss \{cwire\}
Cw_od_n0 od_n[0] vss \{cwire\}
Cw_od_n2 od_n[2] vss \{cwire\}
Cw_wd6 wd[6] vss \{cwire\}
Cw_wd5 wd[5] vss \{cwire\}
Cw_wd2 wd[2] vss \{cwire\}
Cw_wd1 wd[1] vss \{cwire\}
"}
