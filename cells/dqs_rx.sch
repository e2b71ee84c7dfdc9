v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=dqs_t}
C {ipin.sym} -520 -400 0 0 {name=p2 lab=dqs_c}
C {opin.sym} -440 -400 0 0 {name=p3 lab=clk_t}
C {opin.sym} -360 -400 0 0 {name=p4 lab=clk_c}
C {iopin.sym} -280 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vss}
C {nmos4.sym} 0 0 0 0 {name=Mtail model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nmos4.sym} 200 0 0 0 {name=Min_t model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=amp_c}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=dqs_t}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {nmos4.sym} 400 0 0 0 {name=Min_c model=nmos_slvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=amp_t}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=dqs_c}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {pmos4.sym} 600 0 0 0 {name=Mload_t model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=amp_t}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {pmos4.sym} 800 0 0 0 {name=Mload_c model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=amp_c}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {pmos4.sym} 1000 0 0 0 {name=Msq_tp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=sq_tb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=amp_t}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {nmos4.sym} 1200 0 0 0 {name=Msq_tn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=sq_tb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=amp_t}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {pmos4.sym} 1400 0 0 0 {name=Msq_cp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l29 lab=sq_cb}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=amp_c}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {nmos4.sym} 1600 0 0 0 {name=Msq_cn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=sq_cb}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=amp_c}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
C {pmos4.sym} 1800 0 0 0 {name=Mkp_tp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1820 30 0 1 {name=l37 lab=sq_cb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=sq_tb}
C {lab_pin.sym} 1820 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=vdd}
C {nmos4.sym} 2000 0 0 0 {name=Mkp_tn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=sq_cb}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=sq_tb}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vss}
C {pmos4.sym} 2200 0 0 0 {name=Mkp_cp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2220 30 0 1 {name=l45 lab=sq_tb}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=sq_cb}
C {lab_pin.sym} 2220 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l48 lab=vdd}
C {nmos4.sym} 2400 0 0 0 {name=Mkp_cn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=sq_tb}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=sq_cb}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=vss}
C {pmos4.sym} 2600 0 0 0 {name=Mdrv_tp model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 2620 30 0 1 {name=l53 lab=clk_t}
C {lab_pin.sym} 2580 0 0 0 {name=l54 lab=sq_tb}
C {lab_pin.sym} 2620 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l56 lab=vdd}
C {nmos4.sym} 2800 0 0 0 {name=Mdrv_tn model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l57 lab=clk_t}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=sq_tb}
C {lab_pin.sym} 2820 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l60 lab=vss}
C {pmos4.sym} 3000 0 0 0 {name=Mdrv_cp model=pmos_lvt w=0 l=20n extra="nfin=6" m=1}
C {lab_pin.sym} 3020 30 0 1 {name=l61 lab=clk_c}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=sq_cb}
C {lab_pin.sym} 3020 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=vdd}
C {nmos4.sym} 3200 0 0 0 {name=Mdrv_cn model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l65 lab=clk_c}
C {lab_pin.sym} 3180 0 0 0 {name=l66 lab=sq_cb}
C {lab_pin.sym} 3220 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l68 lab=vss}
T {gate at vdd: self-biased tail} 30 -60 0 0 0.2 0.2 {}
T {slvt pair for the POD common mode} 230 -60 0 0 0.2 0.2 {}
T {triode loads set the output common mode} 630 -60 0 0 0.2 0.2 {}
T {weak cross-coupled pair aligns the crossings} 1830 -60 0 0 0.2 0.2 {}
T {DQS receiver} -600 -520 0 0 0.3 0.3 {}
C {code_shown.sym} 0 400 0 0 {name=wires only_toplevel=false value="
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
