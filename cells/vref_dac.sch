v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=code[5]}
C {ipin.sym} -280 -600 0 0 {name=p2 lab=code[4]}
C {ipin.sym} -160 -600 0 0 {name=p3 lab=code[3]}
C {ipin.sym} -40 -600 0 0 {name=p4 lab=code[2]}
C {ipin.sym} 80 -600 0 0 {name=p5 lab=code[1]}
C {ipin.sym} 200 -600 0 0 {name=p6 lab=code[0]}
C {opin.sym} 320 -600 0 0 {name=p7 lab=vout}
C {iopin.sym} 440 -600 0 0 {name=p8 lab=vddq}
C {iopin.sym} 560 -600 0 0 {name=p9 lab=vss}
T {one pin per code bit, as ngspice misreads a comma-joined bus port list} -400 -700 0 0 0.2 0.2 {}
C {pmos4.sym} -400 -400 0 0 {name=M1[5:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 -370 0 0 {name=l1 lab=code_b[5:0]}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=code[5:0]}
C {lab_pin.sym} -380 -430 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=vddq}
T {2 fins: the code is static, and code_b drives at most 32 switch gates} -340 -450 0 0 0.2 0.2 {}
C {nmos4.sym} -400 -250 0 0 {name=M2[5:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} -380 -280 0 0 {name=l5 lab=code_b[5:0]}
C {lab_pin.sym} -420 -250 0 0 {name=l6 lab=code[5:0]}
C {lab_pin.sym} -380 -220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -250 0 0 {name=l8 lab=vss}
T {2 fins, as the pull-up} -340 -200 0 0 0.2 0.2 {}
C {res.sym} 0 -400 0 0 {name=R1 value="\{4.42k*rscale\}" m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l9 lab=vddq}
C {lab_pin.sym} 0 -370 0 0 {name=l10 lab=tap[63]}
T {top tap at 0.93 VDDQ, above every trained slicer window with the buffer offset left over} 60 -450 0 0 0.2 0.2 {}
C {res.sym} 0 -250 0 0 {name=R2[62:0] value="\{400*rscale\}" m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l11 lab=tap[63:1]}
C {lab_pin.sym} 0 -220 0 0 {name=l12 lab=tap[62:0]}
T {one step of 0.396/63 VDDQ, 4.62 mV at ff, about 11 uA in all} 60 -300 0 0 0.2 0.2 {}
C {res.sym} 0 -100 0 0 {name=R3 value="\{34.0k*rscale\}" m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l13 lab=tap[0]}
C {lab_pin.sym} 0 -70 0 0 {name=l14 lab=vss}
T {bottom tap at 0.534 VDDQ} 60 -150 0 0 0.2 0.2 {}
C {pmos4.sym} 250 -400 0 0 {name=M3[31:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 270 -430 0 0 {name=l15 lab=tap[31:0]}
C {lab_pin.sym} 230 -400 0 0 {name=l16 lab=code[5]}
C {lab_pin.sym} 270 -370 0 0 {name=l17 lab=mux1[31:0]}
C {lab_pin.sym} 270 -400 0 0 {name=l18 lab=vddq}
T {lvt, 2 fins: no tap is below 0.53 VDDQ, so a PMOS alone passes it (13 kohm at ss, 100 C)} 250 -520 0 0 0.2 0.2 {}
C {pmos4.sym} 250 -250 0 0 {name=M4[31:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 270 -280 0 0 {name=l19 lab=tap[63:32]}
C {lab_pin.sym} 230 -250 0 0 {name=l20 lab=code_b[5]}
C {lab_pin.sym} 270 -220 0 0 {name=l21 lab=mux1[31:0]}
C {lab_pin.sym} 270 -250 0 0 {name=l22 lab=vddq}
T {lvt, 2 fins: upper taps have more Vsg still} 310 -300 0 0 0.2 0.2 {}
C {pmos4.sym} 450 -400 0 0 {name=M5[15:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 470 -430 0 0 {name=l23 lab=mux1[15:0]}
C {lab_pin.sym} 430 -400 0 0 {name=l24 lab=code[4]}
C {lab_pin.sym} 470 -370 0 0 {name=l25 lab=mux2[15:0]}
C {lab_pin.sym} 470 -400 0 0 {name=l26 lab=vddq}
T {2 fins, as at the taps} 510 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 450 -250 0 0 {name=M6[15:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 470 -280 0 0 {name=l27 lab=mux1[31:16]}
C {lab_pin.sym} 430 -250 0 0 {name=l28 lab=code_b[4]}
C {lab_pin.sym} 470 -220 0 0 {name=l29 lab=mux2[15:0]}
C {lab_pin.sym} 470 -250 0 0 {name=l30 lab=vddq}
T {2 fins, as at the taps} 510 -300 0 0 0.2 0.2 {}
C {pmos4.sym} 650 -400 0 0 {name=M7[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 670 -430 0 0 {name=l31 lab=mux2[7:0]}
C {lab_pin.sym} 630 -400 0 0 {name=l32 lab=code[3]}
C {lab_pin.sym} 670 -370 0 0 {name=l33 lab=mux3[7:0]}
C {lab_pin.sym} 670 -400 0 0 {name=l34 lab=vddq}
T {2 fins, as at the taps} 710 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 650 -250 0 0 {name=M8[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 670 -280 0 0 {name=l35 lab=mux2[15:8]}
C {lab_pin.sym} 630 -250 0 0 {name=l36 lab=code_b[3]}
C {lab_pin.sym} 670 -220 0 0 {name=l37 lab=mux3[7:0]}
C {lab_pin.sym} 670 -250 0 0 {name=l38 lab=vddq}
T {2 fins, as at the taps} 710 -300 0 0 0.2 0.2 {}
C {pmos4.sym} 850 -400 0 0 {name=M9[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 870 -430 0 0 {name=l39 lab=mux3[3:0]}
C {lab_pin.sym} 830 -400 0 0 {name=l40 lab=code[2]}
C {lab_pin.sym} 870 -370 0 0 {name=l41 lab=mux4[3:0]}
C {lab_pin.sym} 870 -400 0 0 {name=l42 lab=vddq}
T {2 fins, as at the taps} 910 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 850 -250 0 0 {name=M10[3:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 870 -280 0 0 {name=l43 lab=mux3[7:4]}
C {lab_pin.sym} 830 -250 0 0 {name=l44 lab=code_b[2]}
C {lab_pin.sym} 870 -220 0 0 {name=l45 lab=mux4[3:0]}
C {lab_pin.sym} 870 -250 0 0 {name=l46 lab=vddq}
T {2 fins, as at the taps} 910 -300 0 0 0.2 0.2 {}
C {pmos4.sym} 1050 -400 0 0 {name=M11[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1070 -430 0 0 {name=l47 lab=mux4[1:0]}
C {lab_pin.sym} 1030 -400 0 0 {name=l48 lab=code[1]}
C {lab_pin.sym} 1070 -370 0 0 {name=l49 lab=mux5[1:0]}
C {lab_pin.sym} 1070 -400 0 0 {name=l50 lab=vddq}
T {2 fins, as at the taps} 1110 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 1050 -250 0 0 {name=M12[1:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1070 -280 0 0 {name=l51 lab=mux4[3:2]}
C {lab_pin.sym} 1030 -250 0 0 {name=l52 lab=code_b[1]}
C {lab_pin.sym} 1070 -220 0 0 {name=l53 lab=mux5[1:0]}
C {lab_pin.sym} 1070 -250 0 0 {name=l54 lab=vddq}
T {2 fins, as at the taps} 1110 -300 0 0 0.2 0.2 {}
C {pmos4.sym} 1250 -400 0 0 {name=M13 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1270 -430 0 0 {name=l55 lab=mux5[0]}
C {lab_pin.sym} 1230 -400 0 0 {name=l56 lab=code[0]}
C {lab_pin.sym} 1270 -370 0 0 {name=l57 lab=vout}
C {lab_pin.sym} 1270 -400 0 0 {name=l58 lab=vddq}
T {2 fins: vout drives only the buffer gate} 1310 -450 0 0 0.2 0.2 {}
C {pmos4.sym} 1250 -250 0 0 {name=M14 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1270 -280 0 0 {name=l59 lab=mux5[1]}
C {lab_pin.sym} 1230 -250 0 0 {name=l60 lab=code_b[0]}
C {lab_pin.sym} 1270 -220 0 0 {name=l61 lab=vout}
C {lab_pin.sym} 1270 -250 0 0 {name=l62 lab=vddq}
T {2 fins, as above} 1310 -300 0 0 0.2 0.2 {}
C {code_shown.sym} 1650 -700 0 0 {name=wires only_toplevel=false value="
Cw_code0 code[0] vss \{cwire\}
Cw_code1 code[1] vss \{cwire\}
Cw_code2 code[2] vss \{cwire\}
Cw_code3 code[3] vss \{cwire\}
Cw_code4 code[4] vss \{cwire\}
Cw_code5 code[5] vss \{cwire\}
Cw_code_b0 code_b[0] vss \{cwire\}
Cw_code_b1 code_b[1] vss \{cwire\}
Cw_code_b2 code_b[2] vss \{cwire\}
Cw_code_b3 code_b[3] vss \{cwire\}
Cw_code_b4 code_b[4] vss \{cwire\}
Cw_code_b5 code_b[5] vss \{cwire\}
Cw_tap0 tap[0] vss \{cwire\}
Cw_tap1 tap[1] vss \{cwire\}
Cw_tap2 tap[2] vss \{cwire\}
Cw_tap3 tap[3] vss \{cwire\}
Cw_tap4 tap[4] vss \{cwire\}
Cw_tap5 tap[5] vss \{cwire\}
Cw_tap6 tap[6] vss \{cwire\}
Cw_tap7 tap[7] vss \{cwire\}
Cw_tap8 tap[8] vss \{cwire\}
Cw_tap9 tap[9] vss \{cwire\}
Cw_tap10 tap[10] vss \{cwire\}
Cw_tap11 tap[11] vss \{cwire\}
Cw_tap12 tap[12] vss \{cwire\}
Cw_tap13 tap[13] vss \{cwire\}
Cw_tap14 tap[14] vss \{cwire\}
Cw_tap15 tap[15] vss \{cwire\}
Cw_tap16 tap[16] vss \{cwire\}
Cw_tap17 tap[17] vss \{cwire\}
Cw_tap18 tap[18] vss \{cwire\}
Cw_tap19 tap[19] vss \{cwire\}
Cw_tap20 tap[20] vss \{cwire\}
Cw_tap21 tap[21] vss \{cwire\}
Cw_tap22 tap[22] vss \{cwire\}
Cw_tap23 tap[23] vss \{cwire\}
Cw_tap24 tap[24] vss \{cwire\}
Cw_tap25 tap[25] vss \{cwire\}
Cw_tap26 tap[26] vss \{cwire\}
Cw_tap27 tap[27] vss \{cwire\}
Cw_tap28 tap[28] vss \{cwire\}
Cw_tap29 tap[29] vss \{cwire\}
Cw_tap30 tap[30] vss \{cwire\}
Cw_tap31 tap[31] vss \{cwire\}
Cw_tap32 tap[32] vss \{cwire\}
Cw_tap33 tap[33] vss \{cwire\}
Cw_tap34 tap[34] vss \{cwire\}
Cw_tap35 tap[35] vss \{cwire\}
Cw_tap36 tap[36] vss \{cwire\}
Cw_tap37 tap[37] vss \{cwire\}
Cw_tap38 tap[38] vss \{cwire\}
Cw_tap39 tap[39] vss \{cwire\}
Cw_tap40 tap[40] vss \{cwire\}
Cw_tap41 tap[41] vss \{cwire\}
Cw_tap42 tap[42] vss \{cwire\}
Cw_tap43 tap[43] vss \{cwire\}
Cw_tap44 tap[44] vss \{cwire\}
Cw_tap45 tap[45] vss \{cwire\}
Cw_tap46 tap[46] vss \{cwire\}
Cw_tap47 tap[47] vss \{cwire\}
Cw_tap48 tap[48] vss \{cwire\}
Cw_tap49 tap[49] vss \{cwire\}
Cw_tap50 tap[50] vss \{cwire\}
Cw_tap51 tap[51] vss \{cwire\}
Cw_tap52 tap[52] vss \{cwire\}
Cw_tap53 tap[53] vss \{cwire\}
Cw_tap54 tap[54] vss \{cwire\}
Cw_tap55 tap[55] vss \{cwire\}
Cw_tap56 tap[56] vss \{cwire\}
Cw_tap57 tap[57] vss \{cwire\}
Cw_tap58 tap[58] vss \{cwire\}
Cw_tap59 tap[59] vss \{cwire\}
Cw_tap60 tap[60] vss \{cwire\}
Cw_tap61 tap[61] vss \{cwire\}
Cw_tap62 tap[62] vss \{cwire\}
Cw_tap63 tap[63] vss \{cwire\}
Cw_mux1_0 mux1[0] vss \{cwire\}
Cw_mux1_1 mux1[1] vss \{cwire\}
Cw_mux1_2 mux1[2] vss \{cwire\}
Cw_mux1_3 mux1[3] vss \{cwire\}
Cw_mux1_4 mux1[4] vss \{cwire\}
Cw_mux1_5 mux1[5] vss \{cwire\}
Cw_mux1_6 mux1[6] vss \{cwire\}
Cw_mux1_7 mux1[7] vss \{cwire\}
Cw_mux1_8 mux1[8] vss \{cwire\}
Cw_mux1_9 mux1[9] vss \{cwire\}
Cw_mux1_10 mux1[10] vss \{cwire\}
Cw_mux1_11 mux1[11] vss \{cwire\}
Cw_mux1_12 mux1[12] vss \{cwire\}
Cw_mux1_13 mux1[13] vss \{cwire\}
Cw_mux1_14 mux1[14] vss \{cwire\}
Cw_mux1_15 mux1[15] vss \{cwire\}
Cw_mux1_16 mux1[16] vss \{cwire\}
Cw_mux1_17 mux1[17] vss \{cwire\}
Cw_mux1_18 mux1[18] vss \{cwire\}
Cw_mux1_19 mux1[19] vss \{cwire\}
Cw_mux1_20 mux1[20] vss \{cwire\}
Cw_mux1_21 mux1[21] vss \{cwire\}
Cw_mux1_22 mux1[22] vss \{cwire\}
Cw_mux1_23 mux1[23] vss \{cwire\}
Cw_mux1_24 mux1[24] vss \{cwire\}
Cw_mux1_25 mux1[25] vss \{cwire\}
Cw_mux1_26 mux1[26] vss \{cwire\}
Cw_mux1_27 mux1[27] vss \{cwire\}
Cw_mux1_28 mux1[28] vss \{cwire\}
Cw_mux1_29 mux1[29] vss \{cwire\}
Cw_mux1_30 mux1[30] vss \{cwire\}
Cw_mux1_31 mux1[31] vss \{cwire\}
Cw_mux2_0 mux2[0] vss \{cwire\}
Cw_mux2_1 mux2[1] vss \{cwire\}
Cw_mux2_2 mux2[2] vss \{cwire\}
Cw_mux2_3 mux2[3] vss \{cwire\}
Cw_mux2_4 mux2[4] vss \{cwire\}
Cw_mux2_5 mux2[5] vss \{cwire\}
Cw_mux2_6 mux2[6] vss \{cwire\}
Cw_mux2_7 mux2[7] vss \{cwire\}
Cw_mux2_8 mux2[8] vss \{cwire\}
Cw_mux2_9 mux2[9] vss \{cwire\}
Cw_mux2_10 mux2[10] vss \{cwire\}
Cw_mux2_11 mux2[11] vss \{cwire\}
Cw_mux2_12 mux2[12] vss \{cwire\}
Cw_mux2_13 mux2[13] vss \{cwire\}
Cw_mux2_14 mux2[14] vss \{cwire\}
Cw_mux2_15 mux2[15] vss \{cwire\}
Cw_mux3_0 mux3[0] vss \{cwire\}
Cw_mux3_1 mux3[1] vss \{cwire\}
Cw_mux3_2 mux3[2] vss \{cwire\}
Cw_mux3_3 mux3[3] vss \{cwire\}
Cw_mux3_4 mux3[4] vss \{cwire\}
Cw_mux3_5 mux3[5] vss \{cwire\}
Cw_mux3_6 mux3[6] vss \{cwire\}
Cw_mux3_7 mux3[7] vss \{cwire\}
Cw_mux4_0 mux4[0] vss \{cwire\}
Cw_mux4_1 mux4[1] vss \{cwire\}
Cw_mux4_2 mux4[2] vss \{cwire\}
Cw_mux4_3 mux4[3] vss \{cwire\}
Cw_mux5_0 mux5[0] vss \{cwire\}
Cw_mux5_1 mux5[1] vss \{cwire\}
Cw_vout vout vss \{cwire\}
Cw_vddq vddq vss \{cwire\}
"}
