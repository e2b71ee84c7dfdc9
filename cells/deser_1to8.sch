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
C {INVx2_ASAP7_75t_L.sym} -160 -440 0 0 {name=xe3}
C {lab_pin.sym} -160 -500 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} -160 -380 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -220 -470 0 0 {name=l82 lab=cke}
C {lab_pin.sym} -100 -470 0 0 {name=l83 lab=ckeb}
T {x2: eight flops' complementary gates} -100 -490 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} -160 -280 0 0 {name=xd3}
C {lab_pin.sym} -160 -340 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -160 -220 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -220 -310 0 0 {name=l86 lab=cko}
C {lab_pin.sym} -100 -310 0 0 {name=l87 lab=ckob}
T {x1: one flop} -100 -330 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} -160 -120 0 0 {name=xw3}
C {lab_pin.sym} -160 -180 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} -160 -60 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -220 -150 0 0 {name=l90 lab=ckw}
C {lab_pin.sym} -100 -150 0 0 {name=l91 lab=ckwb}
T {x2: eight flops' complementary gates} -100 -170 0 0 0.2 0.2 {}
T {Flops: transmission-gate master and slave, each held by a weak inverter. Both TGs share the buffered clock and its complement, so the flop needs no clock inverters of its own.} 0 100 0 0 0.2 0.2 {}
T {Every flop is non-inverting, so the word register takes each tap directly.} 0 130 0 0 0.2 0.2 {}
T {Shift and capture on clk_even (ev[1:4] shift the even bits, op captures d_odd, od[0:2] shift it)} 0 200 0 0 0.2 0.2 {}
T {Both shift registers change just after clk_even rises, so rclk, which trails clk_even by a divider delay, samples them mid-cycle.} 0 230 0 0 0.2 0.2 {}
C {nmos4.sym} 0 320 0 0 {name=MAmn[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 290 0 0 {name=l100 lab=ev[0],ev[1],ev[2],ev[3],d_odd,op,od[0],od[1]}
C {lab_pin.sym} -20 320 0 0 {name=l101 lab=ckeb}
C {lab_pin.sym} 20 350 0 0 {name=l102 lab=am[7:0]}
C {lab_pin.sym} 20 320 0 0 {name=l103 lab=vss}
C {pmos4.sym} 0 440 0 0 {name=MAmp[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 410 0 0 {name=l104 lab=ev[0],ev[1],ev[2],ev[3],d_odd,op,od[0],od[1]}
C {lab_pin.sym} -20 440 0 0 {name=l105 lab=cke}
C {lab_pin.sym} 20 470 0 0 {name=l106 lab=am[7:0]}
C {lab_pin.sym} 20 440 0 0 {name=l107 lab=vdd}
T {2 fins: master TG, open while the clock is low, strong enough to overwrite the 1-fin RVT keeper} 60 260 0 0 0.2 0.2 {}
C {pmos4.sym} 240 320 0 0 {name=MAip[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 350 0 0 {name=l108 lab=amb[7:0]}
C {lab_pin.sym} 220 320 0 0 {name=l109 lab=am[7:0]}
C {lab_pin.sym} 260 290 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 260 320 0 0 {name=l111 lab=vdd}
C {nmos4.sym} 240 440 0 0 {name=MAin[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 410 0 0 {name=l112 lab=amb[7:0]}
C {lab_pin.sym} 220 440 0 0 {name=l113 lab=am[7:0]}
C {lab_pin.sym} 260 470 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 260 440 0 0 {name=l115 lab=vss}
T {2 fins: master inverter, drives the slave TG and the keeper} 300 260 0 0 0.2 0.2 {}
C {pmos4.sym} 480 320 0 0 {name=MAkp[7:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 350 0 0 {name=l116 lab=am[7:0]}
C {lab_pin.sym} 460 320 0 0 {name=l117 lab=amb[7:0]}
C {lab_pin.sym} 500 290 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l119 lab=vdd}
C {nmos4.sym} 480 440 0 0 {name=MAkn[7:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 410 0 0 {name=l120 lab=am[7:0]}
C {lab_pin.sym} 460 440 0 0 {name=l121 lab=amb[7:0]}
C {lab_pin.sym} 500 470 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 500 440 0 0 {name=l123 lab=vss}
T {1 fin RVT: master keeper, holds the node and yields to the TG} 540 260 0 0 0.2 0.2 {}
C {nmos4.sym} 720 320 0 0 {name=MAsn[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 290 0 0 {name=l124 lab=amb[7:0]}
C {lab_pin.sym} 700 320 0 0 {name=l125 lab=cke}
C {lab_pin.sym} 740 350 0 0 {name=l126 lab=as[7:0]}
C {lab_pin.sym} 740 320 0 0 {name=l127 lab=vss}
C {pmos4.sym} 720 440 0 0 {name=MAsp[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 410 0 0 {name=l128 lab=amb[7:0]}
C {lab_pin.sym} 700 440 0 0 {name=l129 lab=ckeb}
C {lab_pin.sym} 740 470 0 0 {name=l130 lab=as[7:0]}
C {lab_pin.sym} 740 440 0 0 {name=l131 lab=vdd}
T {2 fins: slave TG, open while the clock is high} 780 260 0 0 0.2 0.2 {}
C {pmos4.sym} 960 320 0 0 {name=MAop[7:0] model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 350 0 0 {name=l132 lab=ev[1],ev[2],ev[3],ev[4],op,od[0],od[1],od[2]}
C {lab_pin.sym} 940 320 0 0 {name=l133 lab=as[7:0]}
C {lab_pin.sym} 980 290 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l135 lab=vdd}
C {nmos4.sym} 960 440 0 0 {name=MAon[7:0] model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 410 0 0 {name=l136 lab=ev[1],ev[2],ev[3],ev[4],op,od[0],od[1],od[2]}
C {lab_pin.sym} 940 440 0 0 {name=l137 lab=as[7:0]}
C {lab_pin.sym} 980 470 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 980 440 0 0 {name=l139 lab=vss}
T {3 fins: output, as the kit flop's, drives the next master TG, a word register TG and wire} 1020 260 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 320 0 0 {name=MAhp[7:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 350 0 0 {name=l140 lab=as[7:0]}
C {lab_pin.sym} 1180 320 0 0 {name=l141 lab=ev[1],ev[2],ev[3],ev[4],op,od[0],od[1],od[2]}
C {lab_pin.sym} 1220 290 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l143 lab=vdd}
C {nmos4.sym} 1200 440 0 0 {name=MAhn[7:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 410 0 0 {name=l144 lab=as[7:0]}
C {lab_pin.sym} 1180 440 0 0 {name=l145 lab=ev[1],ev[2],ev[3],ev[4],op,od[0],od[1],od[2]}
C {lab_pin.sym} 1220 470 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l147 lab=vss}
T {1 fin RVT: slave keeper} 1260 260 0 0 0.2 0.2 {}
T {Even capture on clk_odd (ev[0])} 0 600 0 0 0.2 0.2 {}
C {nmos4.sym} 0 720 0 0 {name=MBmn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 690 0 0 {name=l200 lab=d_even}
C {lab_pin.sym} -20 720 0 0 {name=l201 lab=ckob}
C {lab_pin.sym} 20 750 0 0 {name=l202 lab=bm}
C {lab_pin.sym} 20 720 0 0 {name=l203 lab=vss}
C {pmos4.sym} 0 840 0 0 {name=MBmp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 810 0 0 {name=l204 lab=d_even}
C {lab_pin.sym} -20 840 0 0 {name=l205 lab=cko}
C {lab_pin.sym} 20 870 0 0 {name=l206 lab=bm}
C {lab_pin.sym} 20 840 0 0 {name=l207 lab=vdd}
T {2 fins: master TG} 60 660 0 0 0.2 0.2 {}
C {pmos4.sym} 240 720 0 0 {name=MBip model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 750 0 0 {name=l208 lab=bmb}
C {lab_pin.sym} 220 720 0 0 {name=l209 lab=bm}
C {lab_pin.sym} 260 690 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 260 720 0 0 {name=l211 lab=vdd}
C {nmos4.sym} 240 840 0 0 {name=MBin model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 810 0 0 {name=l212 lab=bmb}
C {lab_pin.sym} 220 840 0 0 {name=l213 lab=bm}
C {lab_pin.sym} 260 870 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 260 840 0 0 {name=l215 lab=vss}
T {2 fins: master inverter} 300 660 0 0 0.2 0.2 {}
C {pmos4.sym} 480 720 0 0 {name=MBkp model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 750 0 0 {name=l216 lab=bm}
C {lab_pin.sym} 460 720 0 0 {name=l217 lab=bmb}
C {lab_pin.sym} 500 690 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l219 lab=vdd}
C {nmos4.sym} 480 840 0 0 {name=MBkn model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 810 0 0 {name=l220 lab=bm}
C {lab_pin.sym} 460 840 0 0 {name=l221 lab=bmb}
C {lab_pin.sym} 500 870 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 500 840 0 0 {name=l223 lab=vss}
T {1 fin RVT: master keeper} 540 660 0 0 0.2 0.2 {}
C {nmos4.sym} 720 720 0 0 {name=MBsn model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 690 0 0 {name=l224 lab=bmb}
C {lab_pin.sym} 700 720 0 0 {name=l225 lab=cko}
C {lab_pin.sym} 740 750 0 0 {name=l226 lab=bs}
C {lab_pin.sym} 740 720 0 0 {name=l227 lab=vss}
C {pmos4.sym} 720 840 0 0 {name=MBsp model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 810 0 0 {name=l228 lab=bmb}
C {lab_pin.sym} 700 840 0 0 {name=l229 lab=ckob}
C {lab_pin.sym} 740 870 0 0 {name=l230 lab=bs}
C {lab_pin.sym} 740 840 0 0 {name=l231 lab=vdd}
T {2 fins: slave TG} 780 660 0 0 0.2 0.2 {}
C {pmos4.sym} 960 720 0 0 {name=MBop model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 750 0 0 {name=l232 lab=ev[0]}
C {lab_pin.sym} 940 720 0 0 {name=l233 lab=bs}
C {lab_pin.sym} 980 690 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 980 720 0 0 {name=l235 lab=vdd}
C {nmos4.sym} 960 840 0 0 {name=MBon model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 810 0 0 {name=l236 lab=ev[0]}
C {lab_pin.sym} 940 840 0 0 {name=l237 lab=bs}
C {lab_pin.sym} 980 870 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 980 840 0 0 {name=l239 lab=vss}
T {3 fins: output} 1020 660 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 720 0 0 {name=MBhp model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 750 0 0 {name=l240 lab=bs}
C {lab_pin.sym} 1180 720 0 0 {name=l241 lab=ev[0]}
C {lab_pin.sym} 1220 690 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l243 lab=vdd}
C {nmos4.sym} 1200 840 0 0 {name=MBhn model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 810 0 0 {name=l244 lab=bs}
C {lab_pin.sym} 1180 840 0 0 {name=l245 lab=ev[0]}
C {lab_pin.sym} 1220 870 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l247 lab=vss}
T {1 fin RVT: slave keeper} 1260 660 0 0 0.2 0.2 {}
T {Word register on rclk, q[0] first} 0 1000 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1120 0 0 {name=MWmn[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1090 0 0 {name=l300 lab=op,ev[1],od[0],ev[2],od[1],ev[3],od[2],ev[4]}
C {lab_pin.sym} -20 1120 0 0 {name=l301 lab=ckwb}
C {lab_pin.sym} 20 1150 0 0 {name=l302 lab=wm[7:0]}
C {lab_pin.sym} 20 1120 0 0 {name=l303 lab=vss}
C {pmos4.sym} 0 1240 0 0 {name=MWmp[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1210 0 0 {name=l304 lab=op,ev[1],od[0],ev[2],od[1],ev[3],od[2],ev[4]}
C {lab_pin.sym} -20 1240 0 0 {name=l305 lab=ckw}
C {lab_pin.sym} 20 1270 0 0 {name=l306 lab=wm[7:0]}
C {lab_pin.sym} 20 1240 0 0 {name=l307 lab=vdd}
T {2 fins: master TG} 60 1060 0 0 0.2 0.2 {}
C {pmos4.sym} 240 1120 0 0 {name=MWip[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 1150 0 0 {name=l308 lab=wmb[7:0]}
C {lab_pin.sym} 220 1120 0 0 {name=l309 lab=wm[7:0]}
C {lab_pin.sym} 260 1090 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 260 1120 0 0 {name=l311 lab=vdd}
C {nmos4.sym} 240 1240 0 0 {name=MWin[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 260 1210 0 0 {name=l312 lab=wmb[7:0]}
C {lab_pin.sym} 220 1240 0 0 {name=l313 lab=wm[7:0]}
C {lab_pin.sym} 260 1270 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 260 1240 0 0 {name=l315 lab=vss}
T {2 fins: master inverter} 300 1060 0 0 0.2 0.2 {}
C {pmos4.sym} 480 1120 0 0 {name=MWkp[7:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 1150 0 0 {name=l316 lab=wm[7:0]}
C {lab_pin.sym} 460 1120 0 0 {name=l317 lab=wmb[7:0]}
C {lab_pin.sym} 500 1090 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 500 1120 0 0 {name=l319 lab=vdd}
C {nmos4.sym} 480 1240 0 0 {name=MWkn[7:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 500 1210 0 0 {name=l320 lab=wm[7:0]}
C {lab_pin.sym} 460 1240 0 0 {name=l321 lab=wmb[7:0]}
C {lab_pin.sym} 500 1270 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 500 1240 0 0 {name=l323 lab=vss}
T {1 fin RVT: master keeper} 540 1060 0 0 0.2 0.2 {}
C {nmos4.sym} 720 1120 0 0 {name=MWsn[7:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 1090 0 0 {name=l324 lab=wmb[7:0]}
C {lab_pin.sym} 700 1120 0 0 {name=l325 lab=ckw}
C {lab_pin.sym} 740 1150 0 0 {name=l326 lab=ws[7:0]}
C {lab_pin.sym} 740 1120 0 0 {name=l327 lab=vss}
C {pmos4.sym} 720 1240 0 0 {name=MWsp[7:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 740 1210 0 0 {name=l328 lab=wmb[7:0]}
C {lab_pin.sym} 700 1240 0 0 {name=l329 lab=ckwb}
C {lab_pin.sym} 740 1270 0 0 {name=l330 lab=ws[7:0]}
C {lab_pin.sym} 740 1240 0 0 {name=l331 lab=vdd}
T {2 fins: slave TG} 780 1060 0 0 0.2 0.2 {}
C {pmos4.sym} 960 1120 0 0 {name=MWop[7:0] model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 1150 0 0 {name=l332 lab=q[7:0]}
C {lab_pin.sym} 940 1120 0 0 {name=l333 lab=ws[7:0]}
C {lab_pin.sym} 980 1090 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 980 1120 0 0 {name=l335 lab=vdd}
C {nmos4.sym} 960 1240 0 0 {name=MWon[7:0] model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 980 1210 0 0 {name=l336 lab=q[7:0]}
C {lab_pin.sym} 940 1240 0 0 {name=l337 lab=ws[7:0]}
C {lab_pin.sym} 980 1270 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 980 1240 0 0 {name=l339 lab=vss}
T {3 fins: output, as the kit flop's, drives the FIFO} 1020 1060 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 1120 0 0 {name=MWhp[7:0] model=pmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 1150 0 0 {name=l340 lab=ws[7:0]}
C {lab_pin.sym} 1180 1120 0 0 {name=l341 lab=q[7:0]}
C {lab_pin.sym} 1220 1090 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 1220 1120 0 0 {name=l343 lab=vdd}
C {nmos4.sym} 1200 1240 0 0 {name=MWhn[7:0] model=nmos_rvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 1210 0 0 {name=l344 lab=ws[7:0]}
C {lab_pin.sym} 1180 1240 0 0 {name=l345 lab=q[7:0]}
C {lab_pin.sym} 1220 1270 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1220 1240 0 0 {name=l347 lab=vss}
T {1 fin RVT: slave keeper} 1260 1060 0 0 0.2 0.2 {}
C {code_shown.sym} 1600 -700 0 0 {name=wires only_toplevel=false value="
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
Cw_ckeb ckeb vss \{cwire\}
Cw_co_n co_n vss \{cwire\}
Cw_cko cko vss \{cwire\}
Cw_ckob ckob vss \{cwire\}
Cw_cw_n cw_n vss \{cwire\}
Cw_ckw ckw vss \{cwire\}
Cw_ckwb ckwb vss \{cwire\}
Cw_ev0 ev[0] vss \{cwire\}
Cw_ev1 ev[1] vss \{cwire\}
Cw_ev2 ev[2] vss \{cwire\}
Cw_ev3 ev[3] vss \{cwire\}
Cw_ev4 ev[4] vss \{cwire\}
Cw_op op vss \{cwire\}
Cw_od0 od[0] vss \{cwire\}
Cw_od1 od[1] vss \{cwire\}
Cw_od2 od[2] vss \{cwire\}
Cw_am7 am[7] vss \{cwire\}
Cw_am6 am[6] vss \{cwire\}
Cw_am5 am[5] vss \{cwire\}
Cw_am4 am[4] vss \{cwire\}
Cw_am3 am[3] vss \{cwire\}
Cw_am2 am[2] vss \{cwire\}
Cw_am1 am[1] vss \{cwire\}
Cw_am0 am[0] vss \{cwire\}
Cw_amb7 amb[7] vss \{cwire\}
Cw_amb6 amb[6] vss \{cwire\}
Cw_amb5 amb[5] vss \{cwire\}
Cw_amb4 amb[4] vss \{cwire\}
Cw_amb3 amb[3] vss \{cwire\}
Cw_amb2 amb[2] vss \{cwire\}
Cw_amb1 amb[1] vss \{cwire\}
Cw_amb0 amb[0] vss \{cwire\}
Cw_as7 as[7] vss \{cwire\}
Cw_as6 as[6] vss \{cwire\}
Cw_as5 as[5] vss \{cwire\}
Cw_as4 as[4] vss \{cwire\}
Cw_as3 as[3] vss \{cwire\}
Cw_as2 as[2] vss \{cwire\}
Cw_as1 as[1] vss \{cwire\}
Cw_as0 as[0] vss \{cwire\}
Cw_wm7 wm[7] vss \{cwire\}
Cw_wm6 wm[6] vss \{cwire\}
Cw_wm5 wm[5] vss \{cwire\}
Cw_wm4 wm[4] vss \{cwire\}
Cw_wm3 wm[3] vss \{cwire\}
Cw_wm2 wm[2] vss \{cwire\}
Cw_wm1 wm[1] vss \{cwire\}
Cw_wm0 wm[0] vss \{cwire\}
Cw_wmb7 wmb[7] vss \{cwire\}
Cw_wmb6 wmb[6] vss \{cwire\}
Cw_wmb5 wmb[5] vss \{cwire\}
Cw_wmb4 wmb[4] vss \{cwire\}
Cw_wmb3 wmb[3] vss \{cwire\}
Cw_wmb2 wmb[2] vss \{cwire\}
Cw_wmb1 wmb[1] vss \{cwire\}
Cw_wmb0 wmb[0] vss \{cwire\}
Cw_ws7 ws[7] vss \{cwire\}
Cw_ws6 ws[6] vss \{cwire\}
Cw_ws5 ws[5] vss \{cwire\}
Cw_ws4 ws[4] vss \{cwire\}
Cw_ws3 ws[3] vss \{cwire\}
Cw_ws2 ws[2] vss \{cwire\}
Cw_ws1 ws[1] vss \{cwire\}
Cw_ws0 ws[0] vss \{cwire\}
Cw_bm bm vss \{cwire\}
Cw_bmb bmb vss \{cwire\}
Cw_bs bs vss \{cwire\}
"}
