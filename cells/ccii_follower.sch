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
C {ipin.sym} -300 80 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -300 160 0 0 {name=p9 lab=vbnc}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mb1a L=2 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Mb1a+b: 80 units, Ib + I_ab = 0.8 mA into A} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mb1b L=2 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=P1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mb7a L=2 W=650 nf=65 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=P7}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {Mb7a+b: 65 units = I(Mf), same array as Mb1} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mb7b L=2 W=650 nf=65 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=P7}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mbc L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vcg}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {2 units, feeds the cascode bias} 1240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mb1c L=0.5 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=P1}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
T {cascode, keeps r1 high at A} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=Mb7c L=0.5 W=650 nf=65 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=P7}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=XS}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
T {cascode, Mb7 V_SD equal to Mb1} 640 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mic L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=A}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=vcg}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=Di}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VSS}
T {Mic = Mfc, holds V_DS(Mi) = V_DS(Mf)} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=Mfc L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l33 lab=XS}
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
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=S}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VSS}
T {gm 10 mS at 0.63 mA buys Z_X; 112 um2 for offset} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=Mf L=0.35 W=320 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l45 lab=Df}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=XS}
C {lab_pin.sym} 620 930 0 0 {name=l47 lab=S}
C {lab_pin.sym} 620 900 0 0 {name=l48 lab=VSS}
T {equal to Mi, common centroid} 640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 900 0 0 {name=Rq W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 870 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1220 930 0 0 {name=l50 lab=S}
C {lab_pin.sym} 1200 900 0 0 {name=l51 lab=VSS}
T {about 0.2 V at 20 uA: V_DS of Mi and Mf above the tail} 1240 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=Mb2a L=2 W=660 nf=66 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l52 lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l53 lab=vbt}
C {lab_pin.sym} 20 1230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l55 lab=VSS}
T {Mb2a+b: 132 units, 2 Ib plus the cascode bias, on the replica rail vbt} 40 1180 0 0 0.2 0.2 {}
T {long and uncascoded for V_DS near 0.18 V} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=Mb2b L=2 W=660 nf=66 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l56 lab=S}
C {lab_pin.sym} 280 1200 0 0 {name=l57 lab=vbt}
C {lab_pin.sym} 320 1230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=Mb3 L=2 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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


C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mbr L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 1620 30 0 0 {name=l80 lab=Pr}
C {lab_pin.sym} 1620 0 0 0 {name=l81 lab=VDD}
T {4 units, same structure as Mb1 and Mb7} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=Mbrc L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l82 lab=Pr}
C {lab_pin.sym} 1580 300 0 0 {name=l83 lab=vbpc}
C {lab_pin.sym} 1620 330 0 0 {name=l84 lab=vbt}
C {lab_pin.sym} 1620 300 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=Mir L=0.35 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l86 lab=vbt}
C {lab_pin.sym} 1580 900 0 0 {name=l87 lab=Y}
C {lab_pin.sym} 1620 930 0 0 {name=l88 lab=Sr}
C {lab_pin.sym} 1620 900 0 0 {name=l89 lab=VSS}
T {Mi / 16 at its density, so Sr sits at the tail voltage} 1640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=Mb2r L=2 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l90 lab=Sr}
C {lab_pin.sym} 1580 1200 0 0 {name=l91 lab=vbt}
C {lab_pin.sym} 1620 1230 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l93 lab=VSS}
T {tail replica at the tail's V_DS: the tail tracks Mb1 and Mb7 at every Y} 1640 1180 0 0 0.2 0.2 {}
C {capa.sym} 1500 1500 0 0 {name=Cw6 value=20f}
C {lab_pin.sym} 1500 1470 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 1500 1530 0 0 {name=l95 lab=VSS}
C {capa.sym} 0 1500 0 0 {name=Cw1 value=25f}
C {lab_pin.sym} 0 1470 0 0 {name=l64 lab=A}
C {lab_pin.sym} 0 1530 0 0 {name=l65 lab=VSS}
C {capa.sym} 300 1500 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 300 1470 0 0 {name=l66 lab=S}
C {lab_pin.sym} 300 1530 0 0 {name=l67 lab=VSS}
C {capa.sym} 600 1500 0 0 {name=Cw3 value=25f}
C {lab_pin.sym} 600 1470 0 0 {name=l68 lab=XS}
C {lab_pin.sym} 600 1530 0 0 {name=l69 lab=VSS}
C {capa.sym} 900 1500 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 900 1470 0 0 {name=l70 lab=vcg}
C {lab_pin.sym} 900 1530 0 0 {name=l71 lab=VSS}
C {capa.sym} 1200 1500 0 0 {name=Cw5 value=15f}
C {lab_pin.sym} 1200 1470 0 0 {name=l72 lab=B}
C {lab_pin.sym} 1200 1530 0 0 {name=l73 lab=VSS}
T {estimated wire loads} 0 1560 0 0 0.2 0.2 {}
