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
T {Reset synchroniser and dividers on ckd} 300 -560 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} 340 -440 0 0 {name=xr0}
C {lab_pin.sym} 340 -500 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 340 -380 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 280 -470 0 0 {name=l51 lab=rst}
C {lab_pin.sym} 400 -470 0 0 {name=l52 lab=rst_n}
C {INVx2_ASAP7_75t_L.sym} 540 -440 0 0 {name=xt7}
C {lab_pin.sym} 540 -500 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 540 -380 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 480 -470 0 0 {name=l55 lab=ckd}
C {lab_pin.sym} 600 -470 0 0 {name=l56 lab=ckd_n}
T {x2: complement phase of the four flops} 600 -490 0 0 0.2 0.2 {}
T {Flops are static master-slave pairs of transmission gates, 18 devices each, rising edge of ckd} 300 -340 0 0 0.2 0.2 {}
T {Elements in order: sync (reset, D tied high), divide by 2 (reset), divide by 4 (reset)} 300 -310 0 0 0.2 0.2 {}
T {Reset flops: NAND master and NOR slave force Q low and QN high} 300 -280 0 0 0.2 0.2 {}
T {Keepers are 1 fin at 40 nm, so that a 2-fin gate writes them at every corner} 300 -250 0 0 0.2 0.2 {}
C {nmos4.sym} 300 -160 0 0 {name=MA1n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 -190 0 0 {name=l150 lab=r1m,d2m,d4m}
C {lab_pin.sym} 280 -160 0 0 {name=l151 lab=ckd_n}
C {lab_pin.sym} 320 -130 0 0 {name=l152 lab=vdd,q2_n,q1_next}
C {lab_pin.sym} 320 -160 0 0 {name=l153 lab=vss}
C {pmos4.sym} 400 -160 0 0 {name=MA1p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 -130 0 0 {name=l154 lab=r1m,d2m,d4m}
C {lab_pin.sym} 380 -160 0 0 {name=l155 lab=ckd}
C {lab_pin.sym} 420 -190 0 0 {name=l156 lab=vdd,q2_n,q1_next}
C {lab_pin.sym} 420 -160 0 0 {name=l157 lab=vdd}
T {master gate, open while ckd is low} 300 -220 0 0 0.2 0.2 {}
C {pmos4.sym} 500 -160 0 0 {name=MA2p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 -130 0 0 {name=l158 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 480 -160 0 0 {name=l159 lab=r1m,d2m,d4m}
C {lab_pin.sym} 520 -190 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 520 -160 0 0 {name=l161 lab=vdd}
C {pmos4.sym} 600 -160 0 0 {name=MA3p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 -130 0 0 {name=l162 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 580 -160 0 0 {name=l163 lab=rst_n,run,run}
C {lab_pin.sym} 620 -190 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 620 -160 0 0 {name=l165 lab=vdd}
C {nmos4.sym} 500 -40 0 0 {name=MA2n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 -70 0 0 {name=l166 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 480 -40 0 0 {name=l167 lab=r1m,d2m,d4m}
C {lab_pin.sym} 520 -10 0 0 {name=l168 lab=r1mx,d2mx,d4mx}
C {lab_pin.sym} 520 -40 0 0 {name=l169 lab=vss}
C {nmos4.sym} 600 -40 0 0 {name=MA3n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 -70 0 0 {name=l170 lab=r1mx,d2mx,d4mx}
C {lab_pin.sym} 580 -40 0 0 {name=l171 lab=rst_n,run,run}
C {lab_pin.sym} 620 -10 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 620 -40 0 0 {name=l173 lab=vss}
T {NAND with the active-low reset} 500 -220 0 0 0.2 0.2 {}
C {nmos4.sym} 700 -40 0 0 {name=MA4n[2:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 -70 0 0 {name=l174 lab=r1m,d2m,d4m}
C {lab_pin.sym} 680 -40 0 0 {name=l175 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 720 -10 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 720 -40 0 0 {name=l177 lab=vss}
C {pmos4.sym} 700 -160 0 0 {name=MA4p[2:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 -130 0 0 {name=l178 lab=r1m,d2m,d4m}
C {lab_pin.sym} 680 -160 0 0 {name=l179 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 720 -190 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 720 -160 0 0 {name=l181 lab=vdd}
T {keeper} 700 -220 0 0 0.2 0.2 {}
C {nmos4.sym} 300 200 0 0 {name=MA5n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 170 0 0 {name=l182 lab=r1s,d2s,d4s}
C {lab_pin.sym} 280 200 0 0 {name=l183 lab=ckd}
C {lab_pin.sym} 320 230 0 0 {name=l184 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 320 200 0 0 {name=l185 lab=vss}
C {pmos4.sym} 400 200 0 0 {name=MA5p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 230 0 0 {name=l186 lab=r1s,d2s,d4s}
C {lab_pin.sym} 380 200 0 0 {name=l187 lab=ckd_n}
C {lab_pin.sym} 420 170 0 0 {name=l188 lab=r1mb,d2mb,d4mb}
C {lab_pin.sym} 420 200 0 0 {name=l189 lab=vdd}
T {slave gate, open while ckd is high} 300 140 0 0 0.2 0.2 {}
C {pmos4.sym} 500 200 0 0 {name=MA6p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 520 230 0 0 {name=l190 lab=r1sx,d2sx,d4sx}
C {lab_pin.sym} 480 200 0 0 {name=l191 lab=r1s,d2s,d4s}
C {lab_pin.sym} 520 170 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l193 lab=vdd}
C {pmos4.sym} 600 200 0 0 {name=MA7p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 620 230 0 0 {name=l194 lab=r1q,d2q,d4q}
C {lab_pin.sym} 580 200 0 0 {name=l195 lab=rst,stop,stop}
C {lab_pin.sym} 620 170 0 0 {name=l196 lab=r1sx,d2sx,d4sx}
C {lab_pin.sym} 620 200 0 0 {name=l197 lab=vdd}
C {nmos4.sym} 500 320 0 0 {name=MA6n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 290 0 0 {name=l198 lab=r1q,d2q,d4q}
C {lab_pin.sym} 480 320 0 0 {name=l199 lab=r1s,d2s,d4s}
C {lab_pin.sym} 520 350 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 520 320 0 0 {name=l201 lab=vss}
C {nmos4.sym} 600 320 0 0 {name=MA7n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 290 0 0 {name=l202 lab=r1q,d2q,d4q}
C {lab_pin.sym} 580 320 0 0 {name=l203 lab=rst,stop,stop}
C {lab_pin.sym} 620 350 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l205 lab=vss}
T {NOR with the active-high reset gives Q, 4-fin series PMOS for a fast rise at ss} 500 140 0 0 0.2 0.2 {}
C {nmos4.sym} 700 320 0 0 {name=MA8n[2:0] model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 290 0 0 {name=l206 lab=r1s,d2s,d4s}
C {lab_pin.sym} 680 320 0 0 {name=l207 lab=r1q,d2q,d4q}
C {lab_pin.sym} 720 350 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 720 320 0 0 {name=l209 lab=vss}
C {pmos4.sym} 700 200 0 0 {name=MA8p[2:0] model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 230 0 0 {name=l210 lab=r1s,d2s,d4s}
C {lab_pin.sym} 680 200 0 0 {name=l211 lab=r1q,d2q,d4q}
C {lab_pin.sym} 720 170 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l213 lab=vdd}
T {keeper} 700 140 0 0 0.2 0.2 {}
C {nmos4.sym} 800 320 0 0 {name=MA9n[2:0] model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 820 290 0 0 {name=l214 lab=sync_n,q2_n,q1_n}
C {lab_pin.sym} 780 320 0 0 {name=l215 lab=r1q,d2q,d4q}
C {lab_pin.sym} 820 350 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l217 lab=vss}
C {pmos4.sym} 800 200 0 0 {name=MA9p[2:0] model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 820 230 0 0 {name=l218 lab=sync_n,q2_n,q1_n}
C {lab_pin.sym} 780 200 0 0 {name=l219 lab=r1q,d2q,d4q}
C {lab_pin.sym} 820 170 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l221 lab=vdd}
T {QN, 3 fins: output driver, XOR and own D} 800 140 0 0 0.2 0.2 {}
T {Set flop after the synchroniser: NOR master and NAND slave force Q (stop) high, so run is low} 300 420 0 0 0.2 0.2 {}
T {The NOR's series PMOS have 4 fins: with 2 the slave keeper held the slave at ss and the dividers never started} 300 450 0 0 0.2 0.2 {}
C {nmos4.sym} 300 560 0 0 {name=MB1n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 530 0 0 {name=l222 lab=r2m}
C {lab_pin.sym} 280 560 0 0 {name=l223 lab=ckd_n}
C {lab_pin.sym} 320 590 0 0 {name=l224 lab=sync_n}
C {lab_pin.sym} 320 560 0 0 {name=l225 lab=vss}
C {pmos4.sym} 400 560 0 0 {name=MB1p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 590 0 0 {name=l226 lab=r2m}
C {lab_pin.sym} 380 560 0 0 {name=l227 lab=ckd}
C {lab_pin.sym} 420 530 0 0 {name=l228 lab=sync_n}
C {lab_pin.sym} 420 560 0 0 {name=l229 lab=vdd}
C {pmos4.sym} 500 560 0 0 {name=MB2p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 520 590 0 0 {name=l230 lab=r2mx}
C {lab_pin.sym} 480 560 0 0 {name=l231 lab=r2m}
C {lab_pin.sym} 520 530 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 520 560 0 0 {name=l233 lab=vdd}
C {pmos4.sym} 600 560 0 0 {name=MB3p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 620 590 0 0 {name=l234 lab=r2mb}
C {lab_pin.sym} 580 560 0 0 {name=l235 lab=rst}
C {lab_pin.sym} 620 530 0 0 {name=l236 lab=r2mx}
C {lab_pin.sym} 620 560 0 0 {name=l237 lab=vdd}
C {nmos4.sym} 500 680 0 0 {name=MB2n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 650 0 0 {name=l238 lab=r2mb}
C {lab_pin.sym} 480 680 0 0 {name=l239 lab=r2m}
C {lab_pin.sym} 520 710 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 520 680 0 0 {name=l241 lab=vss}
C {nmos4.sym} 600 680 0 0 {name=MB3n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 650 0 0 {name=l242 lab=r2mb}
C {lab_pin.sym} 580 680 0 0 {name=l243 lab=rst}
C {lab_pin.sym} 620 710 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 620 680 0 0 {name=l245 lab=vss}
C {nmos4.sym} 700 680 0 0 {name=MB4n model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 650 0 0 {name=l246 lab=r2m}
C {lab_pin.sym} 680 680 0 0 {name=l247 lab=r2mb}
C {lab_pin.sym} 720 710 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 720 680 0 0 {name=l249 lab=vss}
C {pmos4.sym} 700 560 0 0 {name=MB4p model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 590 0 0 {name=l250 lab=r2m}
C {lab_pin.sym} 680 560 0 0 {name=l251 lab=r2mb}
C {lab_pin.sym} 720 530 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 720 560 0 0 {name=l253 lab=vdd}
C {nmos4.sym} 300 860 0 0 {name=MB5n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 320 830 0 0 {name=l254 lab=r2s}
C {lab_pin.sym} 280 860 0 0 {name=l255 lab=ckd}
C {lab_pin.sym} 320 890 0 0 {name=l256 lab=r2mb}
C {lab_pin.sym} 320 860 0 0 {name=l257 lab=vss}
C {pmos4.sym} 400 860 0 0 {name=MB5p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 890 0 0 {name=l258 lab=r2s}
C {lab_pin.sym} 380 860 0 0 {name=l259 lab=ckd_n}
C {lab_pin.sym} 420 830 0 0 {name=l260 lab=r2mb}
C {lab_pin.sym} 420 860 0 0 {name=l261 lab=vdd}
C {pmos4.sym} 500 860 0 0 {name=MB6p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 890 0 0 {name=l262 lab=stop}
C {lab_pin.sym} 480 860 0 0 {name=l263 lab=r2s}
C {lab_pin.sym} 520 830 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 520 860 0 0 {name=l265 lab=vdd}
C {pmos4.sym} 600 860 0 0 {name=MB7p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 890 0 0 {name=l266 lab=stop}
C {lab_pin.sym} 580 860 0 0 {name=l267 lab=rst_n}
C {lab_pin.sym} 620 830 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 620 860 0 0 {name=l269 lab=vdd}
C {nmos4.sym} 500 980 0 0 {name=MB6n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 520 950 0 0 {name=l270 lab=stop}
C {lab_pin.sym} 480 980 0 0 {name=l271 lab=r2s}
C {lab_pin.sym} 520 1010 0 0 {name=l272 lab=r2sx}
C {lab_pin.sym} 520 980 0 0 {name=l273 lab=vss}
C {nmos4.sym} 600 980 0 0 {name=MB7n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 950 0 0 {name=l274 lab=r2sx}
C {lab_pin.sym} 580 980 0 0 {name=l275 lab=rst_n}
C {lab_pin.sym} 620 1010 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=l277 lab=vss}
T {Q, named stop: active-high reset of both dividers} 500 800 0 0 0.2 0.2 {}
C {nmos4.sym} 700 980 0 0 {name=MB8n model=nmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 950 0 0 {name=l278 lab=r2s}
C {lab_pin.sym} 680 980 0 0 {name=l279 lab=stop}
C {lab_pin.sym} 720 1010 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 720 980 0 0 {name=l281 lab=vss}
C {pmos4.sym} 700 860 0 0 {name=MB8p model=pmos_lvt w=0 l=40n extra="nfin=1" m=1}
C {lab_pin.sym} 720 890 0 0 {name=l282 lab=r2s}
C {lab_pin.sym} 680 860 0 0 {name=l283 lab=stop}
C {lab_pin.sym} 720 830 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 720 860 0 0 {name=l285 lab=vdd}
C {nmos4.sym} 800 980 0 0 {name=MB9n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 950 0 0 {name=l286 lab=run}
C {lab_pin.sym} 780 980 0 0 {name=l287 lab=stop}
C {lab_pin.sym} 820 1010 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 820 980 0 0 {name=l289 lab=vss}
C {pmos4.sym} 800 860 0 0 {name=MB9p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 890 0 0 {name=l290 lab=run}
C {lab_pin.sym} 780 860 0 0 {name=l291 lab=stop}
C {lab_pin.sym} 820 830 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 820 860 0 0 {name=l293 lab=vdd}
T {QN, named run: active-low reset of both dividers} 800 800 0 0 0.2 0.2 {}
T {Divide by 2 and 4} 1000 -560 0 0 0.2 0.2 {}
C {XOR2xp5_ASAP7_75t_L.sym} 1040 -440 0 0 {name=xd4x}
C {lab_pin.sym} 1040 -500 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1040 -380 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 980 -470 0 0 {name=l76 lab=q1_n}
C {lab_pin.sym} 980 -450 0 0 {name=l77 lab=q2_n}
C {lab_pin.sym} 1100 -470 0 0 {name=l78 lab=q1_next}
T {ck1 toggles as ck2 rises} 1100 -490 0 0 0.2 0.2 {}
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
Cw_ckd_n ckd_n vss \{cwire\}
Cw_r1m r1m vss \{cwire\}
Cw_d2m d2m vss \{cwire\}
Cw_d4m d4m vss \{cwire\}
Cw_r1mb r1mb vss \{cwire\}
Cw_d2mb d2mb vss \{cwire\}
Cw_d4mb d4mb vss \{cwire\}
Cw_r1mx r1mx vss \{cwire\}
Cw_d2mx d2mx vss \{cwire\}
Cw_d4mx d4mx vss \{cwire\}
Cw_r1s r1s vss \{cwire\}
Cw_d2s d2s vss \{cwire\}
Cw_d4s d4s vss \{cwire\}
Cw_r1sx r1sx vss \{cwire\}
Cw_d2sx d2sx vss \{cwire\}
Cw_d4sx d4sx vss \{cwire\}
Cw_r1q r1q vss \{cwire\}
Cw_d2q d2q vss \{cwire\}
Cw_d4q d4q vss \{cwire\}
Cw_r2m r2m vss \{cwire\}
Cw_r2mx r2mx vss \{cwire\}
Cw_r2mb r2mb vss \{cwire\}
Cw_r2s r2s vss \{cwire\}
Cw_r2sx r2sx vss \{cwire\}
Cw_stop stop vss \{cwire\}
"}
