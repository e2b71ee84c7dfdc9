v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DQS receiver} -400 -700 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=dqs_t}
C {ipin.sym} -280 -600 0 0 {name=p2 lab=dqs_c}
C {opin.sym} -160 -600 0 0 {name=p3 lab=clk_t}
C {opin.sym} -40 -600 0 0 {name=p4 lab=clk_c}
C {iopin.sym} 80 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} 200 -600 0 0 {name=p6 lab=vss}
C {nmos4.sym} -100 0 0 0 {name=Mtail model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=vss}
T {gate at vdd: self-biased tail} -40 -50 0 0 0.2 0.2 {}
C {nmos4.sym} -250 -160 0 0 {name=Min_t model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 -190 0 0 {name=l5 lab=amp_c}
C {lab_pin.sym} -270 -160 0 0 {name=l6 lab=dqs_t}
C {lab_pin.sym} -230 -130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -230 -160 0 0 {name=l8 lab=vss}
T {slvt pair for the POD common mode} -190 -210 0 0 0.2 0.2 {}
C {nmos4.sym} 50 -160 0 0 {name=Min_c model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 -190 0 0 {name=l9 lab=amp_t}
C {lab_pin.sym} 30 -160 0 0 {name=l10 lab=dqs_c}
C {lab_pin.sym} 70 -130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 70 -160 0 0 {name=l12 lab=vss}
C {pmos4.sym} 50 -320 0 0 {name=Mload_t model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 70 -290 0 0 {name=l13 lab=amp_t}
C {lab_pin.sym} 30 -320 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 70 -350 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 70 -320 0 0 {name=l16 lab=vdd}
T {2-fin triode loads hold the output common mode near mid-supply at ss} 110 -370 0 0 0.2 0.2 {}
C {pmos4.sym} -250 -320 0 0 {name=Mload_c model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -230 -290 0 0 {name=l17 lab=amp_c}
C {lab_pin.sym} -270 -320 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -230 -350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -230 -320 0 0 {name=l20 lab=vdd}
C {pmos4.sym} 400 -320 0 0 {name=Msq_tp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 -290 0 0 {name=l21 lab=sq_tb}
C {lab_pin.sym} 380 -320 0 0 {name=l22 lab=amp_t}
C {lab_pin.sym} 420 -350 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -320 0 0 {name=l24 lab=vdd}
C {nmos4.sym} 400 -200 0 0 {name=Msq_tn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l25 lab=sq_tb}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=amp_t}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vss}
C {pmos4.sym} 400 0 0 0 {name=Msq_cp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=sq_cb}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=amp_c}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=vdd}
C {nmos4.sym} 400 120 0 0 {name=Msq_cn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 90 0 0 {name=l33 lab=sq_cb}
C {lab_pin.sym} 380 120 0 0 {name=l34 lab=amp_c}
C {lab_pin.sym} 420 150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l36 lab=vss}
C {pmos4.sym} 600 -320 0 0 {name=Mkp_tp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 -290 0 0 {name=l37 lab=sq_cb}
C {lab_pin.sym} 580 -320 0 0 {name=l38 lab=sq_tb}
C {lab_pin.sym} 620 -350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -320 0 0 {name=l40 lab=vdd}
T {weak cross-coupled pair aligns the crossings} 660 -370 0 0 0.2 0.2 {}
C {nmos4.sym} 600 -200 0 0 {name=Mkp_tn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=sq_cb}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=sq_tb}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=vss}
C {pmos4.sym} 600 0 0 0 {name=Mkp_cp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 30 0 0 {name=l45 lab=sq_tb}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=sq_cb}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {nmos4.sym} 600 120 0 0 {name=Mkp_cn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 90 0 0 {name=l49 lab=sq_tb}
C {lab_pin.sym} 580 120 0 0 {name=l50 lab=sq_cb}
C {lab_pin.sym} 620 150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l52 lab=vss}
C {pmos4.sym} 900 -320 0 0 {name=Mdrv_tp model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 920 -290 0 0 {name=l53 lab=clk_t}
C {lab_pin.sym} 880 -320 0 0 {name=l54 lab=sq_tb}
C {lab_pin.sym} 920 -350 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 -320 0 0 {name=l56 lab=vdd}
T {6/4 fins into one dqs_delay input} 960 -370 0 0 0.2 0.2 {}
C {nmos4.sym} 900 -200 0 0 {name=Mdrv_tn model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 920 -230 0 0 {name=l57 lab=clk_t}
C {lab_pin.sym} 880 -200 0 0 {name=l58 lab=sq_tb}
C {lab_pin.sym} 920 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l60 lab=vss}
C {pmos4.sym} 900 0 0 0 {name=Mdrv_cp model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 920 30 0 0 {name=l61 lab=clk_c}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=sq_cb}
C {lab_pin.sym} 920 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l64 lab=vdd}
C {nmos4.sym} 900 120 0 0 {name=Mdrv_cn model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 920 90 0 0 {name=l65 lab=clk_c}
C {lab_pin.sym} 880 120 0 0 {name=l66 lab=sq_cb}
C {lab_pin.sym} 920 150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l68 lab=vss}
C {code_shown.sym} 1360 -700 0 0 {name=wires only_toplevel=false value="
* wire loads
Cw_dqs_t dqs_t vss \{cwire\}
Cw_dqs_c dqs_c vss \{cwire\}
Cw_clk_t clk_t vss \{cwire\}
Cw_clk_c clk_c vss \{cwire\}
Cw_amp_c amp_c vss \{cwire\}
Cw_amp_t amp_t vss \{cwire\}
Cw_sq_cb sq_cb vss \{cwire\}
Cw_sq_tb sq_tb vss \{cwire\}
Cw_tail tail vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
"}
