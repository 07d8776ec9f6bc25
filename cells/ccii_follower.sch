v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alconvey follower: Mi/Mf pair, matched cascodes, half-bias source Mb7} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=XS}
C {iopin.sym} -300 0 0 0 {name=p5 lab=A}
C {iopin.sym} -300 40 0 0 {name=p6 lab=B}
C {ipin.sym} -300 80 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 120 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -300 160 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -300 200 0 0 {name=p10 lab=en}
C {ipin.sym} -300 240 0 0 {name=p11 lab=enb}
C {opin.sym} -300 280 0 0 {name=p12 lab=servo_out}
C {ipin.sym} -300 320 0 0 {name=p13 lab=servo_gate}
T {the balance servo leaves the cell through a port pair, so a probe can break it} -300 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mb1a L=2 W=800 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbpr}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Mb1a+b: 160 units, Ib + I_ab = 0.8 mA into A} 40 -20 0 0 0.2 0.2 {}
T {regular Vt: lower V_dsat, r_o and V_T spread than LVT} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mb1b L=2 W=800 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbpr}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=P1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mb7a L=2 W=600 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbpr}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=P7}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {Mb7a+b: 120 units, with Mservo = I(Mf), same array as Mb1} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mb7b L=2 W=600 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbpr}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=P7}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mbc L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbpr}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vcg}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {2 units, feeds the cascode bias} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mpd L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l101 lab=vbpr}
C {lab_pin.sym} 1520 30 0 0 {name=l102 lab=vbpr}
C {lab_pin.sym} 1520 0 0 0 {name=l103 lab=VDD}
T {rail diode, 2 units} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=Mrail L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l104 lab=vbpr}
C {lab_pin.sym} 1480 300 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1520 330 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l107 lab=VSS}
T {10 uA from IREF, sets Ib} 1540 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mbr L=2 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l109 lab=vbpr}
C {lab_pin.sym} 1820 30 0 0 {name=l110 lab=Pr}
C {lab_pin.sym} 1820 0 0 0 {name=l111 lab=VDD}
T {24 units, same structure as Mb1 and Mb7} 1840 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mb1c L=0.5 W=1200 nf=120 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=P1}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
T {cascode, keeps r1 high at A; short and wide to keep A's room at ff, 1.62 V} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=Mb7c L=0.5 W=900 nf=90 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=P7}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=D}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
T {cascode at the density of Mb1c, Mb7 V_SD equal to Mb1} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 300 0 0 {name=Mbrc L=0.5 W=180 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l82 lab=Pr}
C {lab_pin.sym} 3580 300 0 0 {name=l83 lab=vbpc}
C {lab_pin.sym} 3620 330 0 0 {name=l84 lab=vbt}
C {lab_pin.sym} 3620 300 0 0 {name=l85 lab=VDD}
T {cascode density of Mb1c} 3640 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mic L=0.5 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=A}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=vcg}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=Di}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VSS}
T {Mic = Mfc, holds V_DS(Mi) = V_DS(Mf); wide for room at ss cold} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=Mfc L=0.5 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l33 lab=D}
C {lab_pin.sym} 580 600 0 0 {name=l34 lab=vcg}
C {lab_pin.sym} 620 630 0 0 {name=l35 lab=Df}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mcr L=0.5 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=vcg}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=vcg}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=VSS}
T {cascode replica, same density as Mic} 1240 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mi L=0.35 W=320 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=Di}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=yg}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=S}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VSS}
T {gm 10 mS at 0.63 mA buys Z_X; 112 um2 for offset} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=Mf L=0.35 W=320 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l45 lab=Df}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=XS}
C {lab_pin.sym} 620 930 0 0 {name=l47 lab=S}
C {lab_pin.sym} 620 900 0 0 {name=l48 lab=VSS}
T {equal to Mi, common centroid} 640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 900 0 0 {name=Rq W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 870 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1220 930 0 0 {name=l50 lab=S}
C {lab_pin.sym} 1200 900 0 0 {name=l51 lab=VSS}
T {about 0.12 V at 10 uA, so Mi and Mic share S to A evenly at ss cold} 1240 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mb2a L=1 W=330 nf=66 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l52 lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l53 lab=vbt}
C {lab_pin.sym} 20 1230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l55 lab=VSS}
T {Mb2a+b: 131 units, 2 Ib plus the cascode bias, on the replica rail vbt} 40 1180 0 0 0.2 0.2 {}
T {uncascoded for V_DS near 0.18 V; regular Vt lifts vbt for Mir;} 40 1250 0 0 0.2 0.2 {}
T {L = 1 um keeps vbt light, so the replica follows Y at 1 MHz} 40 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mb2b L=1 W=325 nf=65 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l56 lab=S}
C {lab_pin.sym} 280 1200 0 0 {name=l57 lab=vbt}
C {lab_pin.sym} 320 1230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mb3 L=1 W=75 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l60 lab=Bc}
C {lab_pin.sym} 580 1200 0 0 {name=l61 lab=vbt}
C {lab_pin.sym} 620 1230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l63 lab=VSS}
T {B sink, I_ab = 15 units, same rail as Mb2} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=Mb3c L=0.5 W=75 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l74 lab=B}
C {lab_pin.sym} 580 1000 0 0 {name=l75 lab=vbnc}
C {lab_pin.sym} 620 1030 0 0 {name=l76 lab=Bc}
C {lab_pin.sym} 620 1000 0 0 {name=l77 lab=VSS}
T {cascode, brings Mb3's V_DS near the tail's} 640 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 900 0 0 {name=Mir L=0.35 W=60 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l86 lab=vbt}
C {lab_pin.sym} 3580 900 0 0 {name=l87 lab=Y}
C {lab_pin.sym} 3620 930 0 0 {name=l88 lab=Sr}
C {lab_pin.sym} 3620 900 0 0 {name=l89 lab=VSS}
T {Mi's density, so Sr sits at the tail voltage} 3640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=Mb2r L=1 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l90 lab=Sr}
C {lab_pin.sym} 3580 1200 0 0 {name=l91 lab=vbt}
C {lab_pin.sym} 3620 1230 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 3620 1200 0 0 {name=l93 lab=VSS}
T {tail replica at the tail's V_DS: the tail follows Mb1 and Mb7 at every Y} 3640 1180 0 0 0.2 0.2 {}

T {vbpr start-up: pulls the rail down until Msense carries more than Msink} 1500 -720 0 0 0.2 0.2 {}
T {because the array gates hold about 60 pF and Mrail alone would take microseconds} 1500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=Msense L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l173 lab=vbpr}
C {lab_pin.sym} 1520 -570 0 0 {name=l174 lab=vsense}
C {lab_pin.sym} 1520 -600 0 0 {name=l175 lab=VDD}
T {in triode once running: Msink takes half its current and vsense sits at VDD} 1540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=Msink L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l176 lab=vsense}
C {lab_pin.sym} 1480 -300 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 1520 -270 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=Mkp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l181 lab=vsense}
C {lab_pin.sym} 1820 -570 0 0 {name=l182 lab=vkick}
C {lab_pin.sym} 1820 -600 0 0 {name=l183 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=Mkn L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l184 lab=vkick}
C {lab_pin.sym} 1780 -300 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 1820 -270 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l187 lab=VSS}
T {weak pull-down, holds vkick at VSS once running} 1840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=Mkick L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l188 lab=vbpr}
C {lab_pin.sym} 2080 -300 0 0 {name=l189 lab=vkick}
C {lab_pin.sym} 2120 -270 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 2120 -300 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=Mre L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l193 lab=en}
C {lab_pin.sym} 2420 -570 0 0 {name=l194 lab=vbpr}
C {lab_pin.sym} 2420 -600 0 0 {name=l195 lab=VDD}
T {power-down switches} 2440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Mse L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l197 lab=en}
C {lab_pin.sym} 2720 -570 0 0 {name=l198 lab=vsense}
C {lab_pin.sym} 2720 -600 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Mke L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l200 lab=vkick}
C {lab_pin.sym} 2380 -300 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 2420 -270 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2420 -300 0 0 {name=l203 lab=VSS}

C {capa.sym} 1500 2700 0 0 {name=Cw6 value=20f}
C {lab_pin.sym} 1500 2670 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 1500 2730 0 0 {name=l95 lab=VSS}
C {capa.sym} 0 2700 0 0 {name=Cw1 value=25f}
C {lab_pin.sym} 0 2670 0 0 {name=l64 lab=A}
C {lab_pin.sym} 0 2730 0 0 {name=l65 lab=VSS}
C {capa.sym} 300 2700 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 300 2670 0 0 {name=l66 lab=S}
C {lab_pin.sym} 300 2730 0 0 {name=l67 lab=VSS}
C {capa.sym} 600 2700 0 0 {name=Cw3 value=25f}
C {lab_pin.sym} 600 2670 0 0 {name=l68 lab=XS}
C {lab_pin.sym} 600 2730 0 0 {name=l69 lab=VSS}
C {capa.sym} 900 2700 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 900 2670 0 0 {name=l70 lab=vcg}
C {lab_pin.sym} 900 2730 0 0 {name=l71 lab=VSS}
C {capa.sym} 1200 2700 0 0 {name=Cw5 value=15f}
C {lab_pin.sym} 1200 2670 0 0 {name=l72 lab=B}
C {lab_pin.sym} 1200 2730 0 0 {name=l73 lab=VSS}
C {capa.sym} 1800 2700 0 0 {name=Cw7 value=40f}
C {lab_pin.sym} 1800 2670 0 0 {name=l204 lab=vbpr}
C {lab_pin.sym} 1800 2730 0 0 {name=l205 lab=VDD}
C {capa.sym} 2100 2700 0 0 {name=Cw8 value=5f}
C {lab_pin.sym} 2100 2670 0 0 {name=l206 lab=Sr}
C {lab_pin.sym} 2100 2730 0 0 {name=l207 lab=VSS}
C {capa.sym} 2400 2700 0 0 {name=Cw9 value=3f}
C {lab_pin.sym} 2400 2670 0 0 {name=l208 lab=vkick}
C {lab_pin.sym} 2400 2730 0 0 {name=l209 lab=VSS}
T {balance servo: Mservo tops Mb7 up until no DC current crosses Rd,} 0 3000 0 0 0.2 0.2 {}
T {so I(Mf) equals I(Mb7) + I(Mservo) whatever the replica's error} 0 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 3300 0 0 {name=Rd W=2 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 3270 0 0 {name=l210 lab=D}
C {lab_pin.sym} 20 3330 0 0 {name=l211 lab=XS}
C {lab_pin.sym} 0 3300 0 0 {name=l212 lab=VSS}
T {about 350 Ohm: more costs the main loop phase at ss cold} 40 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3300 0 0 {name=Cd W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 3270 0 0 {name=l213 lab=D}
C {lab_pin.sym} 300 3330 0 0 {name=l214 lab=XS}
T {about 1 pF: Mf is a diode at X above the servo's band} 320 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=Msa L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l215 lab=ns}
C {lab_pin.sym} 580 3600 0 0 {name=l216 lab=D}
C {lab_pin.sym} 620 3630 0 0 {name=l217 lab=nt}
C {lab_pin.sym} 620 3600 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=Msb L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l219 lab=servo_out}
C {lab_pin.sym} 880 3600 0 0 {name=l220 lab=XS}
C {lab_pin.sym} 920 3630 0 0 {name=l221 lab=nt}
C {lab_pin.sym} 920 3600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 3900 0 0 {name=Mst L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 3870 0 0 {name=l223 lab=nt}
C {lab_pin.sym} 730 3900 0 0 {name=l224 lab=vbn}
C {lab_pin.sym} 770 3930 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 770 3900 0 0 {name=l226 lab=VSS}
T {4 uA} 790 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3300 0 0 {name=Msla L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l227 lab=sa}
C {lab_pin.sym} 580 3300 0 0 {name=l228 lab=ns}
C {lab_pin.sym} 620 3330 0 0 {name=l229 lab=ns}
C {lab_pin.sym} 620 3300 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3300 0 0 {name=Mslb L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 3270 0 0 {name=l231 lab=sb}
C {lab_pin.sym} 880 3300 0 0 {name=l232 lab=ns}
C {lab_pin.sym} 920 3330 0 0 {name=l233 lab=servo_out}
C {lab_pin.sym} 920 3300 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3300 0 0 {name=Mservo L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1180 3300 0 0 {name=l236 lab=servo_filt}
C {lab_pin.sym} 1220 3330 0 0 {name=l237 lab=D}
C {lab_pin.sym} 1220 3300 0 0 {name=l238 lab=VDD}
T {about 50 uA, covers the replica's spread} 1240 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 3000 0 0 {name=Rsa W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 2970 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 620 3030 0 0 {name=l244 lab=sa}
C {lab_pin.sym} 600 3000 0 0 {name=l245 lab=VSS}
T {degenerated load: its V_T spread reaches the input at a quarter} 640 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 3000 0 0 {name=Rsb W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2970 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 920 3030 0 0 {name=l247 lab=sb}
C {lab_pin.sym} 900 3000 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=Mservo_off L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=l250 lab=en}
C {lab_pin.sym} 1220 3030 0 0 {name=l251 lab=servo_out}
C {lab_pin.sym} 1220 3000 0 0 {name=l252 lab=VDD}
T {keeps Mservo off in power-down, when X must float} 1240 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3300 0 0 {name=Cs W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 3270 0 0 {name=l239 lab=servo_out}
C {lab_pin.sym} 1500 3330 0 0 {name=l240 lab=VDD}
T {servo's dominant pole, well below the main loop} 1520 3280 0 0 0.2 0.2 {}
C {capa.sym} 2700 2700 0 0 {name=Cw10 value=10f}
C {lab_pin.sym} 2700 2670 0 0 {name=l241 lab=D}
C {lab_pin.sym} 2700 2730 0 0 {name=l242 lab=VSS}
T {estimated wire loads} 0 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 3300 0 0 {name=Rsf W=0.35 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 3270 0 0 {name=lrsf0 lab=servo_gate}
C {lab_pin.sym} 4800 3330 0 0 {name=lrsf1 lab=servo_filt}
C {lab_pin.sym} 4780 3300 0 0 {name=lrsf2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 3300 0 0 {name=Csf W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 3270 0 0 {name=lcsf0 lab=servo_filt}
C {lab_pin.sym} 5000 3330 0 0 {name=lcsf1 lab=VDD}
T {second servo pole near 0.4 MHz, so the servo no longer answers the 1.5 MHz swing in phase} 4800 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 5400 3300 0 0 {name=Ryg W=5.73 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 3270 0 0 {name=lryg0 lab=Y}
C {lab_pin.sym} 5400 3330 0 0 {name=lryg1 lab=yg}
C {lab_pin.sym} 5380 3300 0 0 {name=lryg2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 3300 0 0 {name=Cyg L=4 W=264 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 3270 0 0 {name=lcyg0 lab=VSS}
C {lab_pin.sym} 5680 3300 0 0 {name=lcyg1 lab=yg}
C {lab_pin.sym} 5720 3330 0 0 {name=lcyg2 lab=VSS}
C {lab_pin.sym} 5720 3300 0 0 {name=lcyg3 lab=VSS}
T {Y-side pole near 100 MHz: Y also reaches X through Mf and Rd, a zero that the loop gain does not show} 5400 3180 0 0 0.2 0.2 {}
T {MOS capacitor, about 8 pF over the Y range at every corner} 5740 3290 0 0 0.2 0.2 {}
