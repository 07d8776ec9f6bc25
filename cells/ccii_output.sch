v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alconvey output stage: Mo1/Mo2, floating class-AB pair with replica loops, Miller compensation} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=A}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=B}
C {iopin.sym} -300 0 0 0 {name=p5 lab=X}
C {ipin.sym} -300 40 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 80 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p8 lab=en}
C {ipin.sym} -300 160 0 0 {name=p9 lab=enb}
C {opin.sym} -300 200 0 0 {name=p10 lab=vabp}
C {ipin.sym} -300 240 0 0 {name=p11 lab=pr_gate}
C {opin.sym} -300 280 0 0 {name=p12 lab=vabn}
C {ipin.sym} -300 320 0 0 {name=p13 lab=nr_gate}
T {each replica loop leaves the cell through a port pair, so a probe can break it} -300 360 0 0 0.2 0.2 {}

T {output pair} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mo1 L=1 W=288 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ag}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.44 mA quiescent, 1.15 mA at I_X = +0.8 mA; area set by the Mm1 copy match} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mo2 L=0.8 W=108 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {0.44 mA quiescent, sinks 1.2 mA at I_X = -0.8 mA} 40 280 0 0 0.2 0.2 {}

T {floating class-AB pair} 400 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=Mn L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=A}
C {lab_pin.sym} 380 150 0 0 {name=l11 lab=vabn}
C {lab_pin.sym} 420 180 0 0 {name=l12 lab=B}
C {lab_pin.sym} 420 150 0 0 {name=l13 lab=VSS}
T {10 units of link current, sets B, so Iq.
At ss cold with I_X = +0.8 mA it enters triode (V_DS 40 mV,
100 mV short): V_SG(Mo1 at 1 mA) + V_GS(Mo2) leave no more
of 1.62 V. It still holds Mo2 at its minimum there.} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=Mp L=0.5 W=44 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l14 lab=A}
C {lab_pin.sym} 880 150 0 0 {name=l15 lab=vabp}
C {lab_pin.sym} 920 180 0 0 {name=l16 lab=B}
C {lab_pin.sym} 920 150 0 0 {name=l17 lab=A}
T {2.75 units; keeps Mo1 near 0.1 mA while X sinks, which the
Z-mirror regulation needs. Larger Mp raises the main-loop
crossover at that end. At ss cold it carries the whole link
current there and sits 40 mV inside triode.} 940 110 0 0 0.2 0.2 {}
T {At ss cold A - B is only 90 mV at I_X = 0, so both pair devices
sit at the edge of saturation (about 10 mV short).} 400 230 0 0 0.2 0.2 {}

T {p-side replica loop} 1500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=Mo1r L=1 W=7.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l31 lab=ar}
C {lab_pin.sym} 1520 -170 0 0 {name=l32 lab=ar}
C {lab_pin.sym} 1520 -200 0 0 {name=l33 lab=VDD}
T {Mo1 / 40} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mpr L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l34 lab=ar}
C {lab_pin.sym} 1480 0 0 0 {name=l35 lab=pr_gate}
C {lab_pin.sym} 1520 30 0 0 {name=l36 lab=dp}
C {lab_pin.sym} 1520 0 0 0 {name=l37 lab=ar}
T {Mp / 2.75, own well} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=Mdp L=2 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l38 lab=dp}
C {lab_pin.sym} 1480 200 0 0 {name=l39 lab=dp}
C {lab_pin.sym} 1520 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l41 lab=VSS}
T {wide, so dp stays low enough for Mpr; long, for its match to Mxp} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=Mxp L=2 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1780 200 0 0 {name=l43 lab=dp}
C {lab_pin.sym} 1820 230 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=Mrp L=2 W=22 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1820 -170 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 1820 -200 0 0 {name=l49 lab=VDD}
T {replica current, 11 uA} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mlp L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=gp}
C {lab_pin.sym} 1820 30 0 0 {name=l52 lab=gp}
C {lab_pin.sym} 1820 0 0 0 {name=l53 lab=VDD}
T {error current} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=Mvp L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=gp}
C {lab_pin.sym} 2120 30 0 0 {name=l56 lab=vabp}
C {lab_pin.sym} 2120 0 0 0 {name=l57 lab=VDD}
T {x2 into Rp} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 200 0 0 {name=Rp W=0.35 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l58 lab=vabp}
C {lab_pin.sym} 2100 230 0 0 {name=l59 lab=rp}
C {lab_pin.sym} 2080 200 0 0 {name=l60 lab=VSS}
T {A resistor, not a current sink, pulls vabp down,
because vabp falls to about 20 mV at ss cold.} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=Msrp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l61 lab=rp}
C {lab_pin.sym} 2080 400 0 0 {name=l62 lab=en}
C {lab_pin.sym} 2120 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l64 lab=VSS}
T {switch} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mup L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l67 lab=vabp}
C {lab_pin.sym} 2420 0 0 0 {name=l68 lab=VDD}
T {power-down: Mp off, so A and B stay clamped} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=Mcp L=15 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l70 lab=vabp}
C {lab_pin.sym} 2420 230 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2420 200 0 0 {name=l72 lab=VDD}
T {about 1.9 pF: dominant pole of the loop, AC ground for Mp} 2440 180 0 0 0.2 0.2 {}

T {n-side replica loop} 1500 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1100 0 0 {name=Mo2r L=0.8 W=10.8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l80 lab=br}
C {lab_pin.sym} 1480 1100 0 0 {name=l81 lab=br}
C {lab_pin.sym} 1520 1130 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l83 lab=VSS}
T {Mo2 / 10. At 1/40 this copy and Mnr set most of the spread of the supply current with mismatch.} 1540 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=Mnr L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l84 lab=dn}
C {lab_pin.sym} 1480 900 0 0 {name=l85 lab=nr_gate}
C {lab_pin.sym} 1520 930 0 0 {name=l86 lab=br}
C {lab_pin.sym} 1520 900 0 0 {name=l87 lab=VSS}
T {Mn / 2.5, same source level as Mn} 1540 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 700 0 0 {name=Mdn L=2 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1480 700 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 1520 730 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1520 700 0 0 {name=l91 lab=VDD}
T {wide, so dn stays high enough for Mnr; long, for its match to Mxn} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=Mxn L=2 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1780 700 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 1820 730 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 1820 700 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1100 0 0 {name=Mrn L=2 W=38 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l96 lab=gn}
C {lab_pin.sym} 1780 1100 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1820 1130 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1820 1100 0 0 {name=l99 lab=VSS}
T {replica current, 39 uA; its width sets the quiescent current} 1840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=Mln L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l100 lab=gn}
C {lab_pin.sym} 1780 900 0 0 {name=l101 lab=gn}
C {lab_pin.sym} 1820 930 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1820 900 0 0 {name=l103 lab=VSS}
T {error current} 1840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=Mvn L=2 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l104 lab=vabn}
C {lab_pin.sym} 2080 900 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 2120 930 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l107 lab=VSS}
T {x0.5 out of Rn, so the loop crosses below the pole of the large Mdn and Mxn} 2140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 700 0 0 {name=Rn W=0.35 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 670 0 0 {name=l108 lab=rn}
C {lab_pin.sym} 2100 730 0 0 {name=l109 lab=vabn}
C {lab_pin.sym} 2080 700 0 0 {name=l110 lab=VSS}
T {vabn sits 0.17 V below VDD at ss cold} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=Msrn L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2080 500 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 2120 530 0 0 {name=l113 lab=rn}
C {lab_pin.sym} 2120 500 0 0 {name=l114 lab=VDD}
T {switch} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Mun L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l115 lab=vabn}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 2420 930 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l118 lab=VSS}
T {power-down: Mn off} 2440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1100 0 0 {name=Mcn L=15 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2380 1100 0 0 {name=l120 lab=vabn}
C {lab_pin.sym} 2420 1130 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2420 1100 0 0 {name=l122 lab=VSS}
T {about 1.9 pF: dominant pole of the loop, AC ground for Mn} 2440 1080 0 0 0.2 0.2 {}

T {compensation} -40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 650 0 0 {name=Rz1 W=1.41 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 0 {name=l123 lab=A}
C {lab_pin.sym} 0 680 0 0 {name=l124 lab=A1}
C {lab_pin.sym} -20 650 0 0 {name=l125 lab=VSS}
T {nulling resistor, about 1/gmo} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cc1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l126 lab=A1}
C {lab_pin.sym} 0 830 0 0 {name=l127 lab=X}
T {about 1.2 pF Miller at A} 20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 650 0 0 {name=Rz2 W=1.41 L=3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 620 0 0 {name=l128 lab=B}
C {lab_pin.sym} 400 680 0 0 {name=l129 lab=B1}
C {lab_pin.sym} 380 650 0 0 {name=l130 lab=VSS}
T {about 0.7 kOhm, for the margin into 10 pF at ff hot while X sinks 0.8 mA.
With 1.8 kOhm the loop kept only 36 deg at ss cold.} 420 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=Cc2a W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l131 lab=B1}
C {lab_pin.sym} 400 830 0 0 {name=l132 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=Cc2b W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l133 lab=B1}
C {lab_pin.sym} 520 830 0 0 {name=l134 lab=X}
T {about 2.4 pF at B in two drawable units, sized for the sinking margin} 420 880 0 0 0.2 0.2 {}

T {power-down clamps} 800 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=Mca L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 780 650 0 0 {name=l136 lab=en}
C {lab_pin.sym} 820 680 0 0 {name=l137 lab=A}
C {lab_pin.sym} 820 650 0 0 {name=l138 lab=VDD}
T {Mo1 off} 840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 850 0 0 {name=Mcb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l139 lab=B}
C {lab_pin.sym} 780 850 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 820 880 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l142 lab=VSS}
T {Mo2 off} 840 830 0 0 0.2 0.2 {}

T {estimated wire loads} 1200 1260 0 0 0.3 0.3 {}
C {capa.sym} 1200 1350 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 1200 1320 0 0 {name=l150 lab=X}
C {lab_pin.sym} 1200 1380 0 0 {name=l151 lab=VSS}
C {capa.sym} 1300 1350 0 0 {name=Cw2 value=25f}
C {lab_pin.sym} 1300 1320 0 0 {name=l152 lab=A}
C {lab_pin.sym} 1300 1380 0 0 {name=l153 lab=VSS}
C {capa.sym} 1400 1350 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 1400 1320 0 0 {name=l154 lab=B}
C {lab_pin.sym} 1400 1380 0 0 {name=l155 lab=VSS}
C {capa.sym} 1500 1350 0 0 {name=Cw4 value=15f}
C {lab_pin.sym} 1500 1320 0 0 {name=l156 lab=vabp}
C {lab_pin.sym} 1500 1380 0 0 {name=l157 lab=VSS}
C {capa.sym} 1600 1350 0 0 {name=Cw5 value=15f}
C {lab_pin.sym} 1600 1320 0 0 {name=l158 lab=vabn}
C {lab_pin.sym} 1600 1380 0 0 {name=l159 lab=VSS}
C {capa.sym} 1700 1350 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 1700 1320 0 0 {name=l160 lab=dp}
C {lab_pin.sym} 1700 1380 0 0 {name=l161 lab=VSS}
C {capa.sym} 1800 1350 0 0 {name=Cw7 value=5f}
C {lab_pin.sym} 1800 1320 0 0 {name=l162 lab=dn}
C {lab_pin.sym} 1800 1380 0 0 {name=l163 lab=VSS}
C {capa.sym} 1900 1350 0 0 {name=Cw8 value=5f}
C {lab_pin.sym} 1900 1320 0 0 {name=l164 lab=gp}
C {lab_pin.sym} 1900 1380 0 0 {name=l165 lab=VSS}
C {capa.sym} 2000 1350 0 0 {name=Cw9 value=5f}
C {lab_pin.sym} 2000 1320 0 0 {name=l166 lab=gn}
C {lab_pin.sym} 2000 1380 0 0 {name=l167 lab=VSS}
C {capa.sym} 2100 1350 0 0 {name=Cw10 value=5f}
C {lab_pin.sym} 2100 1320 0 0 {name=l168 lab=ar}
C {lab_pin.sym} 2100 1380 0 0 {name=l169 lab=VSS}
C {capa.sym} 2200 1350 0 0 {name=Cw11 value=5f}
C {lab_pin.sym} 2200 1320 0 0 {name=l170 lab=br}
C {lab_pin.sym} 2200 1380 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 5400 0 0 0 {name=Ro1 W=5.73 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -30 0 0 {name=lro10 lab=A}
C {lab_pin.sym} 5400 30 0 0 {name=lro11 lab=ag}
C {lab_pin.sym} 5380 0 0 0 {name=lro12 lab=VSS}
T {a short lead for the copy Mm1 over Mo1; longer costs phase margin into 10 pF} 5440 -20 0 0 0.2 0.2 {}
