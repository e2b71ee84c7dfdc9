v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=clk_even}
C {ipin.sym} -520 -700 0 0 {name=p2 lab=rst}
C {opin.sym} -440 -700 0 0 {name=p3 lab=rclk}
C {iopin.sym} -360 -700 0 0 {name=p4 lab=vdd}
C {iopin.sym} -280 -700 0 0 {name=p5 lab=vss}
T {Clock buffer} -600 -560 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -560 -440 0 0 {name=xb1}
C {lab_pin.sym} -560 -500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -560 -380 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -620 -470 0 0 {name=l3 lab=clk_even}
C {lab_pin.sym} -500 -470 0 0 {name=l4 lab=ck_n}
T {x1: light load on the DQS path} -500 -490 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -360 -440 0 0 {name=xb2}
C {lab_pin.sym} -360 -500 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -380 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -470 0 0 {name=l7 lab=ck_n}
C {lab_pin.sym} -300 -470 0 0 {name=l8 lab=ckd}
T {Reset synchroniser on clk_even} -100 -560 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -60 -440 0 0 {name=xr0}
C {lab_pin.sym} -60 -500 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -60 -380 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -120 -470 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 0 -470 0 0 {name=l12 lab=rst_n}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 140 -440 0 0 {name=xr1}
C {lab_pin.sym} 140 -500 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 80 -470 0 0 {name=l15 lab=ckd}
C {lab_pin.sym} 80 -450 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 80 -430 0 0 {name=l17 lab=rst_n}
C {lab_pin.sym} 80 -410 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 200 -470 0 0 {name=l19 lab=sync_n}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 340 -440 0 0 {name=xr2}
C {lab_pin.sym} 340 -500 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 340 -380 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 280 -470 0 0 {name=l22 lab=ckd}
C {lab_pin.sym} 280 -450 0 0 {name=l23 lab=sync_n}
C {lab_pin.sym} 280 -430 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 280 -410 0 0 {name=l25 lab=rst_n}
C {lab_pin.sym} 400 -470 0 0 {name=l26 lab=run}
T {Johnson counter, divide by 4} -600 -160 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_L.sym} -560 -40 0 0 {name=xja}
C {lab_pin.sym} -560 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -560 20 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -620 -70 0 0 {name=l29 lab=ckd}
C {lab_pin.sym} -620 -50 0 0 {name=l30 lab=qb_n}
C {lab_pin.sym} -620 -30 0 0 {name=l31 lab=run}
C {lab_pin.sym} -620 -10 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -500 -70 0 0 {name=l33 lab=qa_n}
C {INVx1_ASAP7_75t_L.sym} -360 120 0 0 {name=xjq}
C {lab_pin.sym} -360 60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -360 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -420 90 0 0 {name=l36 lab=qa_n}
C {lab_pin.sym} -300 90 0 0 {name=l37 lab=qa}
C {DFFASRHQNx1_ASAP7_75t_L.sym} -160 -40 0 0 {name=xjb}
C {lab_pin.sym} -160 -100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -160 20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -220 -70 0 0 {name=l40 lab=ckd}
C {lab_pin.sym} -220 -50 0 0 {name=l41 lab=qa}
C {lab_pin.sym} -220 -30 0 0 {name=l42 lab=run}
C {lab_pin.sym} -220 -10 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -100 -70 0 0 {name=l44 lab=qb_n}
T {Output driver} 100 -160 0 0 0.2 0.2 {}
C {INVx4_ASAP7_75t_L.sym} 140 -40 0 0 {name=xo}
C {lab_pin.sym} 140 -100 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 140 20 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 80 -70 0 0 {name=l47 lab=qa_n}
C {lab_pin.sym} 200 -70 0 0 {name=l48 lab=rclk}
T {x4: eight deserialisers and the FIFO} 200 -90 0 0 0.2 0.2 {}
C {code_shown.sym} 740 -700 0 0 {name=wires only_toplevel=false value="
Cw_clk_even clk_even vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_rclk rclk vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_ck_n ck_n vss \{cwire\}
Cw_ckd ckd vss \{cwire\}
Cw_rst_n rst_n vss \{cwire\}
Cw_sync_n sync_n vss \{cwire\}
Cw_run run vss \{cwire\}
Cw_qb_n qb_n vss \{cwire\}
Cw_qa_n qa_n vss \{cwire\}
Cw_qa qa vss \{cwire\}
"}
