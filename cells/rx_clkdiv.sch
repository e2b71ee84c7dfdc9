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
C {INVx2_ASAP7_75t_L.sym} -160 -440 0 0 {name=xb3}
C {lab_pin.sym} -160 -500 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} -160 -380 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -220 -470 0 0 {name=l62 lab=ckd}
C {lab_pin.sym} -100 -470 0 0 {name=l63 lab=ckdb}
T {x2: complementary gates of four flops, so that ck_n keeps its load} -100 -490 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} 140 -440 0 0 {name=xrn}
C {lab_pin.sym} 140 -500 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 80 -470 0 0 {name=l66 lab=run}
C {lab_pin.sym} 200 -470 0 0 {name=l67 lab=run_n}
T {Flops: F[3:2] synchronise the reset release (sync, then run), F[1:0] are the Johnson counter (qa, qb).} -600 100 0 0 0.2 0.2 {}
T {Each is a transmission-gate master and slave held by weak inverters. Reset forces both latches, so a release in the clock's high phase holds the reset state until the next rising edge, as the kit's flop did.} -600 130 0 0 0.2 0.2 {}
C {nmos4.sym} -600 300 0 0 {name=MFmn[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 270 0 0 {name=l100 lab=vdd,sync,qb_n,qa}
C {lab_pin.sym} -620 300 0 0 {name=l101 lab=ckdb}
C {lab_pin.sym} -580 330 0 0 {name=l102 lab=dm[3:0]}
C {lab_pin.sym} -580 300 0 0 {name=l103 lab=vss}
C {pmos4.sym} -600 420 0 0 {name=MFmp[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -580 390 0 0 {name=l104 lab=vdd,sync,qb_n,qa}
C {lab_pin.sym} -620 420 0 0 {name=l105 lab=ckd}
C {lab_pin.sym} -580 450 0 0 {name=l106 lab=dm[3:0]}
C {lab_pin.sym} -580 420 0 0 {name=l107 lab=vdd}
T {2 fins: master TG, open while ckd is low} -540 240 0 0 0.2 0.2 {}
C {nmos4.sym} -360 300 0 0 {name=MFrn[3:0] model=nmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} -340 270 0 0 {name=l108 lab=dm[3:0]}
C {lab_pin.sym} -380 300 0 0 {name=l109 lab=rst,rst,run_n,run_n}
C {lab_pin.sym} -340 330 0 0 {name=l110 lab=vss}
C {lab_pin.sym} -340 300 0 0 {name=l111 lab=vss}
T {6 fins: master reset, overpowers the open TG and its driver (F[3] passes vdd) while reset is held} -300 240 0 0 0.2 0.2 {}
C {pmos4.sym} -120 300 0 0 {name=MFip[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -100 330 0 0 {name=l112 lab=dmb[3:0]}
C {lab_pin.sym} -140 300 0 0 {name=l113 lab=dm[3:0]}
C {lab_pin.sym} -100 270 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -100 300 0 0 {name=l115 lab=vdd}
C {nmos4.sym} -120 420 0 0 {name=MFin[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -100 390 0 0 {name=l116 lab=dmb[3:0]}
C {lab_pin.sym} -140 420 0 0 {name=l117 lab=dm[3:0]}
C {lab_pin.sym} -100 450 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -100 420 0 0 {name=l119 lab=vss}
T {2 fins: master inverter} -60 240 0 0 0.2 0.2 {}
C {pmos4.sym} 120 300 0 0 {name=MFkp[3:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 140 330 0 0 {name=l120 lab=dm[3:0]}
C {lab_pin.sym} 100 300 0 0 {name=l121 lab=dmb[3:0]}
C {lab_pin.sym} 140 270 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 140 300 0 0 {name=l123 lab=vdd}
C {nmos4.sym} 120 420 0 0 {name=MFkn[3:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 140 390 0 0 {name=l124 lab=dm[3:0]}
C {lab_pin.sym} 100 420 0 0 {name=l125 lab=dmb[3:0]}
C {lab_pin.sym} 140 450 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 140 420 0 0 {name=l127 lab=vss}
T {1 fin RVT: master keeper, yields to the TG} 180 240 0 0 0.2 0.2 {}
C {nmos4.sym} 360 300 0 0 {name=MFsn[3:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 380 270 0 0 {name=l128 lab=dmb[3:0]}
C {lab_pin.sym} 340 300 0 0 {name=l129 lab=ckd}
C {lab_pin.sym} 380 330 0 0 {name=l130 lab=ds[3:0]}
C {lab_pin.sym} 380 300 0 0 {name=l131 lab=vss}
C {pmos4.sym} 360 420 0 0 {name=MFsp[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 380 390 0 0 {name=l132 lab=dmb[3:0]}
C {lab_pin.sym} 340 420 0 0 {name=l133 lab=ckdb}
C {lab_pin.sym} 380 450 0 0 {name=l134 lab=ds[3:0]}
C {lab_pin.sym} 380 420 0 0 {name=l135 lab=vdd}
T {2 fins: slave TG, open while ckd is high} 420 240 0 0 0.2 0.2 {}
C {pmos4.sym} 600 300 0 0 {name=MFrp[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 330 0 0 {name=l136 lab=ds[3:0]}
C {lab_pin.sym} 580 300 0 0 {name=l137 lab=rst_n,rst_n,run,run}
C {lab_pin.sym} 620 270 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l139 lab=vdd}
T {2 fins: slave reset, meets only the keeper, because the master already passes a 1 when the TG is open} 660 240 0 0 0.2 0.2 {}
C {pmos4.sym} 840 300 0 0 {name=MFop[3:0] model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 860 330 0 0 {name=l140 lab=sync,run,qa,qb}
C {lab_pin.sym} 820 300 0 0 {name=l141 lab=ds[3:0]}
C {lab_pin.sym} 860 270 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l143 lab=vdd}
C {nmos4.sym} 840 420 0 0 {name=MFon[3:0] model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 860 390 0 0 {name=l144 lab=sync,run,qa,qb}
C {lab_pin.sym} 820 420 0 0 {name=l145 lab=ds[3:0]}
C {lab_pin.sym} 860 450 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l147 lab=vss}
T {3 fins: output, as the kit flop's} 900 240 0 0 0.2 0.2 {}
C {pmos4.sym} 1080 300 0 0 {name=MFhp[3:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1100 330 0 0 {name=l148 lab=ds[3:0]}
C {lab_pin.sym} 1060 300 0 0 {name=l149 lab=sync,run,qa,qb}
C {lab_pin.sym} 1100 270 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1100 300 0 0 {name=l151 lab=vdd}
C {nmos4.sym} 1080 420 0 0 {name=MFhn[3:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1100 390 0 0 {name=l152 lab=ds[3:0]}
C {lab_pin.sym} 1060 420 0 0 {name=l153 lab=sync,run,qa,qb}
C {lab_pin.sym} 1100 450 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1100 420 0 0 {name=l155 lab=vss}
T {1 fin RVT: slave keeper} 1140 240 0 0 0.2 0.2 {}
T {Johnson counter, divide by 4: qa takes qb_n, qb takes qa} -600 -160 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -560 -40 0 0 {name=xjq}
C {lab_pin.sym} -560 -100 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -560 20 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -620 -70 0 0 {name=l36 lab=qa}
C {lab_pin.sym} -500 -70 0 0 {name=l37 lab=qa_n}
C {INVx1_ASAP7_75t_L.sym} -360 -40 0 0 {name=xjb}
C {lab_pin.sym} -360 -100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -360 20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -420 -70 0 0 {name=l40 lab=qb}
C {lab_pin.sym} -300 -70 0 0 {name=l41 lab=qb_n}
T {Output driver} 100 -160 0 0 0.2 0.2 {}
C {INVx4_ASAP7_75t_L.sym} 140 -40 0 0 {name=xo}
C {lab_pin.sym} 140 -100 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 140 20 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 80 -70 0 0 {name=l47 lab=qa_n}
C {lab_pin.sym} 200 -70 0 0 {name=l48 lab=rclk}
T {x4: eight deserialisers and the FIFO} 200 -90 0 0 0.2 0.2 {}
C {code_shown.sym} 1400 -700 0 0 {name=wires only_toplevel=false value="
Cw_clk_even clk_even vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_rclk rclk vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_ck_n ck_n vss \{cwire\}
Cw_ckd ckd vss \{cwire\}
Cw_ckdb ckdb vss \{cwire\}
Cw_rst_n rst_n vss \{cwire\}
Cw_sync sync vss \{cwire\}
Cw_run run vss \{cwire\}
Cw_run_n run_n vss \{cwire\}
Cw_qa qa vss \{cwire\}
Cw_qa_n qa_n vss \{cwire\}
Cw_qb qb vss \{cwire\}
Cw_qb_n qb_n vss \{cwire\}
Cw_dm3 dm[3] vss \{cwire\}
Cw_dm2 dm[2] vss \{cwire\}
Cw_dm1 dm[1] vss \{cwire\}
Cw_dm0 dm[0] vss \{cwire\}
Cw_dmb3 dmb[3] vss \{cwire\}
Cw_dmb2 dmb[2] vss \{cwire\}
Cw_dmb1 dmb[1] vss \{cwire\}
Cw_dmb0 dmb[0] vss \{cwire\}
Cw_ds3 ds[3] vss \{cwire\}
Cw_ds2 ds[2] vss \{cwire\}
Cw_ds1 ds[1] vss \{cwire\}
Cw_ds0 ds[0] vss \{cwire\}
"}
