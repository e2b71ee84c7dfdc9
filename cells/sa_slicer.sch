v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer} -400 -760 0 0 0.2 0.2 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} -260 -680 0 0 {name=p2 lab=inm}
C {ipin.sym} -120 -680 0 0 {name=p3 lab=clk}
C {ipin.sym} 20 -680 0 0 {name=p4 lab=trim_sign}
C {ipin.sym} 160 -680 0 0 {name=p5 lab=trim_mag[3:0]}
C {opin.sym} 300 -680 0 0 {name=p6 lab=q}
C {opin.sym} 440 -680 0 0 {name=p7 lab=qb}
C {iopin.sym} 580 -680 0 0 {name=p8 lab=vdd}
C {iopin.sym} 720 -680 0 0 {name=p9 lab=vss}
C {pmos4.sym} -400 -520 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -380 -490 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -420 -520 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 -550 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -520 0 0 {name=l4 lab=vdd}
T {8 fins: reset within 100 ps} -340 -570 0 0 0.2 0.2 {}
C {pmos4.sym} -250 -520 0 0 {name=M2 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 -490 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -270 -520 0 0 {name=l6 lab=xm}
C {lab_pin.sym} -230 -550 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -230 -520 0 0 {name=l8 lab=vdd}
C {pmos4.sym} 50 -520 0 0 {name=M3 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 -490 0 0 {name=l9 lab=xm}
C {lab_pin.sym} 30 -520 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 70 -550 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 70 -520 0 0 {name=l12 lab=vdd}
C {pmos4.sym} 200 -520 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 -490 0 0 {name=l13 lab=xm}
C {lab_pin.sym} 180 -520 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 220 -550 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -520 0 0 {name=l16 lab=vdd}
C {nmos4.sym} -250 -380 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -230 -410 0 0 {name=l17 lab=xp}
C {lab_pin.sym} -270 -380 0 0 {name=l18 lab=xm}
C {lab_pin.sym} -230 -350 0 0 {name=l19 lab=dp}
C {lab_pin.sym} -230 -380 0 0 {name=l20 lab=vss}
C {nmos4.sym} 50 -380 0 0 {name=M6 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
T {8 fins: the latch pair's mismatch grew with the trim code and set the top codes' thresholds} 110 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 70 -410 0 0 {name=l21 lab=xm}
C {lab_pin.sym} 30 -380 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 70 -350 0 0 {name=l23 lab=dm}
C {lab_pin.sym} 70 -380 0 0 {name=l24 lab=vss}
C {pmos4.sym} -400 -300 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -380 -270 0 0 {name=l25 lab=dp}
C {lab_pin.sym} -420 -300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -380 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -380 -300 0 0 {name=l28 lab=vdd}
C {pmos4.sym} 200 -300 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 -270 0 0 {name=l29 lab=dm}
C {lab_pin.sym} 180 -300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l32 lab=vdd}
C {nmos4.sym} -250 -220 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=14" m=1}
C {lab_pin.sym} -230 -250 0 0 {name=l33 lab=dp}
C {lab_pin.sym} -270 -220 0 0 {name=l34 lab=inp}
C {lab_pin.sym} -230 -190 0 0 {name=l35 lab=tl}
C {lab_pin.sym} -230 -220 0 0 {name=l36 lab=vss}
T {14 fins: offset and speed} -190 -270 0 0 0.2 0.2 {}
C {nmos4.sym} 50 -220 0 0 {name=M10 model=nmos_lvt w=0 l=20n extra="nfin=14" m=1}
C {lab_pin.sym} 70 -250 0 0 {name=l37 lab=dm}
C {lab_pin.sym} 30 -220 0 0 {name=l38 lab=inm}
C {lab_pin.sym} 70 -190 0 0 {name=l39 lab=tl}
C {lab_pin.sym} 70 -220 0 0 {name=l40 lab=vss}
C {nmos4.sym} -100 -80 0 0 {name=M11 model=nmos_lvt w=0 l=20n extra="nfin=48" m=1}
C {lab_pin.sym} -80 -110 0 0 {name=l41 lab=tl}
C {lab_pin.sym} -120 -80 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -80 -50 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -80 -80 0 0 {name=l44 lab=vss}
T {wide tail: the trim DAC returns through it too} -40 -130 0 0 0.2 0.2 {}
C {pmos4.sym} -400 400 0 0 {name=M70 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 430 0 0 {name=l221 lab=set}
C {lab_pin.sym} -420 400 0 0 {name=l222 lab=xp}
C {lab_pin.sym} -380 370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} -380 400 0 0 {name=l224 lab=vdd}
T {buffers keep the latch state off xp and xm, and at 4 fins with 8-fin NOR pull-ups q follows them within 30 ps at ss} -340 350 0 0 0.2 0.2 {}
C {nmos4.sym} -400 520 0 0 {name=M71 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 490 0 0 {name=l225 lab=set}
C {lab_pin.sym} -420 520 0 0 {name=l226 lab=xp}
C {lab_pin.sym} -380 550 0 0 {name=l227 lab=vss}
C {lab_pin.sym} -380 520 0 0 {name=l228 lab=vss}
C {pmos4.sym} -250 400 0 0 {name=M72 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 430 0 0 {name=l229 lab=rst}
C {lab_pin.sym} -270 400 0 0 {name=l230 lab=xm}
C {lab_pin.sym} -230 370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} -230 400 0 0 {name=l232 lab=vdd}
C {nmos4.sym} -250 520 0 0 {name=M73 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 490 0 0 {name=l233 lab=rst}
C {lab_pin.sym} -270 520 0 0 {name=l234 lab=xm}
C {lab_pin.sym} -230 550 0 0 {name=l235 lab=vss}
C {lab_pin.sym} -230 520 0 0 {name=l236 lab=vss}
C {pmos4.sym} -100 340 0 0 {name=M74 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -80 370 0 0 {name=l237 lab=na}
C {lab_pin.sym} -120 340 0 0 {name=l238 lab=rst}
C {lab_pin.sym} -80 310 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} -80 340 0 0 {name=l240 lab=vdd}
C {pmos4.sym} -100 460 0 0 {name=M75 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} -80 490 0 0 {name=l241 lab=q}
C {lab_pin.sym} -120 460 0 0 {name=l242 lab=qb}
C {lab_pin.sym} -80 430 0 0 {name=l243 lab=na}
C {lab_pin.sym} -80 460 0 0 {name=l244 lab=vdd}
C {nmos4.sym} -100 580 0 0 {name=M76 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -80 550 0 0 {name=l245 lab=q}
C {lab_pin.sym} -120 580 0 0 {name=l246 lab=rst}
C {lab_pin.sym} -80 610 0 0 {name=l247 lab=vss}
C {lab_pin.sym} -80 580 0 0 {name=l248 lab=vss}
C {nmos4.sym} 50 580 0 0 {name=M77 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 70 550 0 0 {name=l249 lab=q}
C {lab_pin.sym} 30 580 0 0 {name=l250 lab=qb}
C {lab_pin.sym} 70 610 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 70 580 0 0 {name=l252 lab=vss}
C {pmos4.sym} 200 340 0 0 {name=M78 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 370 0 0 {name=l253 lab=nb}
C {lab_pin.sym} 180 340 0 0 {name=l254 lab=set}
C {lab_pin.sym} 220 310 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l256 lab=vdd}
C {pmos4.sym} 200 460 0 0 {name=M79 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 220 490 0 0 {name=l257 lab=qb}
C {lab_pin.sym} 180 460 0 0 {name=l258 lab=q}
C {lab_pin.sym} 220 430 0 0 {name=l259 lab=nb}
C {lab_pin.sym} 220 460 0 0 {name=l260 lab=vdd}
C {nmos4.sym} 200 580 0 0 {name=M80 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 550 0 0 {name=l261 lab=qb}
C {lab_pin.sym} 180 580 0 0 {name=l262 lab=set}
C {lab_pin.sym} 220 610 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 220 580 0 0 {name=l264 lab=vss}
C {nmos4.sym} 350 580 0 0 {name=M81 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 370 550 0 0 {name=l265 lab=qb}
C {lab_pin.sym} 330 580 0 0 {name=l266 lab=q}
C {lab_pin.sym} 370 610 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 370 580 0 0 {name=l268 lab=vss}
C {res.sym} 500 -520 0 0 {name=R1 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 500 -550 0 0 {name=l1001 lab=inp}
C {lab_pin.sym} 500 -490 0 0 {name=l1002 lab=bias}
C {res.sym} 640 -520 0 0 {name=R2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 640 -550 0 0 {name=l1003 lab=inm}
C {lab_pin.sym} 640 -490 0 0 {name=l1004 lab=bias}
T {100k: taps the preamp output common mode with little load on the preamp} 470 -600 0 0 0.2 0.2 {}
C {res.sym} 780 -520 0 0 {name=R3 value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 780 -550 0 0 {name=l1005 lab=vdd}
C {lab_pin.sym} 780 -490 0 0 {name=l1006 lab=bias}
T {15k: bias sits 77 % of the way from that common mode to vdd} 780 -570 0 0 0.2 0.2 {}
C {capa.sym} 920 -520 0 0 {name=C1 value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 920 -550 0 0 {name=l1007 lab=bias}
C {lab_pin.sym} 920 -490 0 0 {name=l1008 lab=vss}
T {100f: holds bias against kickback from dp and dm} 920 -570 0 0 0.2 0.2 {}
C {nmos4.sym} 500 -400 0 0 {name=M20 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 -430 0 0 {name=l1009 lab=dp}
C {lab_pin.sym} 480 -400 0 0 {name=l1010 lab=bias}
C {lab_pin.sym} 520 -370 0 0 {name=l1011 lab=ap3}
C {lab_pin.sym} 520 -400 0 0 {name=l1012 lab=vss}
C {nmos4.sym} 500 -280 0 0 {name=M24 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 -310 0 0 {name=l1013 lab=ap3}
C {lab_pin.sym} 480 -280 0 0 {name=l1014 lab=trim_mag[3]}
C {lab_pin.sym} 520 -250 0 0 {name=l1015 lab=cp}
C {lab_pin.sym} 520 -280 0 0 {name=l1016 lab=vss}
C {nmos4.sym} 660 -400 0 0 {name=M21 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 680 -430 0 0 {name=l1017 lab=dp}
C {lab_pin.sym} 640 -400 0 0 {name=l1018 lab=bias}
C {lab_pin.sym} 680 -370 0 0 {name=l1019 lab=ap2}
C {lab_pin.sym} 680 -400 0 0 {name=l1020 lab=vss}
C {nmos4.sym} 660 -280 0 0 {name=M25 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 680 -310 0 0 {name=l1021 lab=ap2}
C {lab_pin.sym} 640 -280 0 0 {name=l1022 lab=trim_mag[2]}
C {lab_pin.sym} 680 -250 0 0 {name=l1023 lab=cp}
C {lab_pin.sym} 680 -280 0 0 {name=l1024 lab=vss}
C {nmos4.sym} 820 -400 0 0 {name=M22 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 840 -430 0 0 {name=l1025 lab=dp}
C {lab_pin.sym} 800 -400 0 0 {name=l1026 lab=bias}
C {lab_pin.sym} 840 -370 0 0 {name=l1027 lab=ap1}
C {lab_pin.sym} 840 -400 0 0 {name=l1028 lab=vss}
C {nmos4.sym} 820 -280 0 0 {name=M26 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 840 -310 0 0 {name=l1029 lab=ap1}
C {lab_pin.sym} 800 -280 0 0 {name=l1030 lab=trim_mag[1]}
C {lab_pin.sym} 840 -250 0 0 {name=l1031 lab=cp}
C {lab_pin.sym} 840 -280 0 0 {name=l1032 lab=vss}
C {nmos4.sym} 980 -400 0 0 {name=M23 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l1033 lab=dp}
C {lab_pin.sym} 960 -400 0 0 {name=l1034 lab=bias}
C {lab_pin.sym} 1000 -370 0 0 {name=l1035 lab=ap0}
C {lab_pin.sym} 1000 -400 0 0 {name=l1036 lab=vss}
C {nmos4.sym} 980 -280 0 0 {name=M27 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1000 -310 0 0 {name=l1037 lab=ap0}
C {lab_pin.sym} 960 -280 0 0 {name=l1038 lab=trim_mag[0]}
C {lab_pin.sym} 1000 -250 0 0 {name=l1039 lab=cp}
C {lab_pin.sym} 1000 -280 0 0 {name=l1040 lab=vss}
C {nmos4.sym} 1140 -160 0 0 {name=M28 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 1160 -190 0 0 {name=l1041 lab=cp}
C {lab_pin.sym} 1120 -160 0 0 {name=l1042 lab=signp}
C {lab_pin.sym} 1160 -130 0 0 {name=l1043 lab=tl}
C {lab_pin.sym} 1160 -160 0 0 {name=l1044 lab=vss}
T {2-fin units: 15 units and the sign switch set the full scale} 500 -460 0 0 0.2 0.2 {}
T {switches match their sources} 500 -220 0 0 0.2 0.2 {}
T {16 fins: the sign switch sets the full scale, trim reach above 50 mV at every corner with the 8-fin latch pair, and the top codes inside 0.7 of the preamp swing (18 fins reached 0.72 at ss)} 1200 -210 0 0 0.2 0.2 {}
C {nmos4.sym} 500 0 0 0 {name=M30 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 -30 0 0 {name=l1045 lab=dm}
C {lab_pin.sym} 480 0 0 0 {name=l1046 lab=bias}
C {lab_pin.sym} 520 30 0 0 {name=l1047 lab=am3}
C {lab_pin.sym} 520 0 0 0 {name=l1048 lab=vss}
C {nmos4.sym} 500 120 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=2" m=8}
C {lab_pin.sym} 520 90 0 0 {name=l1049 lab=am3}
C {lab_pin.sym} 480 120 0 0 {name=l1050 lab=trim_mag[3]}
C {lab_pin.sym} 520 150 0 0 {name=l1051 lab=cm}
C {lab_pin.sym} 520 120 0 0 {name=l1052 lab=vss}
C {nmos4.sym} 660 0 0 0 {name=M31 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 680 -30 0 0 {name=l1053 lab=dm}
C {lab_pin.sym} 640 0 0 0 {name=l1054 lab=bias}
C {lab_pin.sym} 680 30 0 0 {name=l1055 lab=am2}
C {lab_pin.sym} 680 0 0 0 {name=l1056 lab=vss}
C {nmos4.sym} 660 120 0 0 {name=M35 model=nmos_lvt w=0 l=20n extra="nfin=2" m=4}
C {lab_pin.sym} 680 90 0 0 {name=l1057 lab=am2}
C {lab_pin.sym} 640 120 0 0 {name=l1058 lab=trim_mag[2]}
C {lab_pin.sym} 680 150 0 0 {name=l1059 lab=cm}
C {lab_pin.sym} 680 120 0 0 {name=l1060 lab=vss}
C {nmos4.sym} 820 0 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 840 -30 0 0 {name=l1061 lab=dm}
C {lab_pin.sym} 800 0 0 0 {name=l1062 lab=bias}
C {lab_pin.sym} 840 30 0 0 {name=l1063 lab=am1}
C {lab_pin.sym} 840 0 0 0 {name=l1064 lab=vss}
C {nmos4.sym} 820 120 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=2" m=2}
C {lab_pin.sym} 840 90 0 0 {name=l1065 lab=am1}
C {lab_pin.sym} 800 120 0 0 {name=l1066 lab=trim_mag[1]}
C {lab_pin.sym} 840 150 0 0 {name=l1067 lab=cm}
C {lab_pin.sym} 840 120 0 0 {name=l1068 lab=vss}
C {nmos4.sym} 980 0 0 0 {name=M33 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l1069 lab=dm}
C {lab_pin.sym} 960 0 0 0 {name=l1070 lab=bias}
C {lab_pin.sym} 1000 30 0 0 {name=l1071 lab=am0}
C {lab_pin.sym} 1000 0 0 0 {name=l1072 lab=vss}
C {nmos4.sym} 980 120 0 0 {name=M37 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1000 90 0 0 {name=l1073 lab=am0}
C {lab_pin.sym} 960 120 0 0 {name=l1074 lab=trim_mag[0]}
C {lab_pin.sym} 1000 150 0 0 {name=l1075 lab=cm}
C {lab_pin.sym} 1000 120 0 0 {name=l1076 lab=vss}
C {nmos4.sym} 1140 240 0 0 {name=M38 model=nmos_lvt w=0 l=20n extra="nfin=16" m=1}
C {lab_pin.sym} 1160 210 0 0 {name=l1077 lab=cm}
C {lab_pin.sym} 1120 240 0 0 {name=l1078 lab=signb}
C {lab_pin.sym} 1160 270 0 0 {name=l1079 lab=tl}
C {lab_pin.sym} 1160 240 0 0 {name=l1080 lab=vss}
T {sign 0 selects the dm bank and raises the threshold} 500 -60 0 0 0.2 0.2 {}
C {pmos4.sym} -400 100 0 0 {name=M40 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 130 0 0 {name=l1081 lab=signb}
C {lab_pin.sym} -420 100 0 0 {name=l1082 lab=trim_sign}
C {lab_pin.sym} -380 70 0 0 {name=l1083 lab=vdd}
C {lab_pin.sym} -380 100 0 0 {name=l1084 lab=vdd}
C {nmos4.sym} -400 220 0 0 {name=M41 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -380 190 0 0 {name=l1085 lab=signb}
C {lab_pin.sym} -420 220 0 0 {name=l1086 lab=trim_sign}
C {lab_pin.sym} -380 250 0 0 {name=l1087 lab=vss}
C {lab_pin.sym} -380 220 0 0 {name=l1088 lab=vss}
C {pmos4.sym} -250 100 0 0 {name=M42 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 130 0 0 {name=l1089 lab=signp}
C {lab_pin.sym} -270 100 0 0 {name=l1090 lab=signb}
C {lab_pin.sym} -230 70 0 0 {name=l1091 lab=vdd}
C {lab_pin.sym} -230 100 0 0 {name=l1092 lab=vdd}
C {nmos4.sym} -250 220 0 0 {name=M43 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} -230 190 0 0 {name=l1093 lab=signp}
C {lab_pin.sym} -270 220 0 0 {name=l1094 lab=signb}
C {lab_pin.sym} -230 250 0 0 {name=l1095 lab=vss}
C {lab_pin.sym} -230 220 0 0 {name=l1096 lab=vss}
T {matched 4-fin drivers hold both sign gates against kickback} -400 20 0 0 0.2 0.2 {}
C {code_shown.sym} 1800 -760 0 0 {name=wires only_toplevel=false value="
Cw_inp inp vss \{cwire\}
Cw_inm inm vss \{cwire\}
Cw_clk clk vss \{cwire\}
Cw_trim_sign trim_sign vss \{cwire\}
Cw_trim_mag3 trim_mag[3] vss \{cwire\}
Cw_trim_mag2 trim_mag[2] vss \{cwire\}
Cw_trim_mag1 trim_mag[1] vss \{cwire\}
Cw_trim_mag0 trim_mag[0] vss \{cwire\}
Cw_q q vss \{cwire\}
Cw_qb qb vss \{cwire\}
Cw_vdd vdd vss \{cwire\}
Cw_xp xp vss \{cwire\}
Cw_xm xm vss \{cwire\}
Cw_dp dp vss \{cwire\}
Cw_dm dm vss \{cwire\}
Cw_tl tl vss \{cwire\}
Cw_bias bias vss \{cwire\}
Cw_ap3 ap3 vss \{cwire\}
Cw_ap2 ap2 vss \{cwire\}
Cw_ap1 ap1 vss \{cwire\}
Cw_ap0 ap0 vss \{cwire\}
Cw_cp cp vss \{cwire\}
Cw_am3 am3 vss \{cwire\}
Cw_am2 am2 vss \{cwire\}
Cw_am1 am1 vss \{cwire\}
Cw_am0 am0 vss \{cwire\}
Cw_cm cm vss \{cwire\}
Cw_signb signb vss \{cwire\}
Cw_signp signp vss \{cwire\}
Cw_set set vss \{cwire\}
Cw_rst rst vss \{cwire\}
Cw_na na vss \{cwire\}
Cw_nb nb vss \{cwire\}
"}
