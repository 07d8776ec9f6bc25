v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alconvey output stage: Mo1/Mo2, floating class-AB pair, Miller compensation} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=A}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=B}
C {iopin.sym} -300 0 0 0 {name=p5 lab=X}
C {ipin.sym} -300 40 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 80 0 0 {name=p7 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p8 lab=en}
C {ipin.sym} -300 160 0 0 {name=p9 lab=enb}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mo1 L=1 W=288 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.4 mA quiescent, 1.2 mA at I_X = +0.8 mA; area set by the Mm1 copy match} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mo2 L=0.8 W=108 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {0.4 mA quiescent, sinks 0.9 mA at I_X = -0.8 mA} 40 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=Mn L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=A}
C {lab_pin.sym} 380 150 0 0 {name=l11 lab=vabn}
C {lab_pin.sym} 420 180 0 0 {name=l12 lab=B}
C {lab_pin.sym} 420 150 0 0 {name=l13 lab=VSS}
T {10 units of link current; sets B, so Iq} 440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=Mp L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l14 lab=A}
C {lab_pin.sym} 680 150 0 0 {name=l15 lab=vabp}
C {lab_pin.sym} 720 180 0 0 {name=l16 lab=B}
C {lab_pin.sym} 720 150 0 0 {name=l17 lab=A}
T {5 units; lifts B when X sinks, may drop out at ss cold} 740 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -150 0 0 {name=Msn L=2 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1080 -150 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1120 -120 0 0 {name=l20 lab=vabn}
C {lab_pin.sym} 1120 -150 0 0 {name=l21 lab=VDD}
T {1 unit into the vabn stack} 1140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=Mnr L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l22 lab=vabn}
C {lab_pin.sym} 1080 100 0 0 {name=l23 lab=vabn}
C {lab_pin.sym} 1120 130 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 1120 100 0 0 {name=l25 lab=VSS}
T {Mn / 10, same source level as Mn} 1140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 350 0 0 {name=Mo2r L=0.8 W=2.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 1080 350 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 1120 380 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1120 350 0 0 {name=l29 lab=VSS}
T {Mo2 / 40 at Iq / 40} 1140 330 0 0 0.2 0.2 {}
T {two nfet diodes and one source fit 1.62 V at ss cold} 1100 420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=Mo1r L=1 W=7.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1580 -150 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 1620 -120 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 1620 -150 0 0 {name=l33 lab=VDD}
T {Mo1 / 40 at Iq / 40} 1640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=Mpr L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 1580 100 0 0 {name=l35 lab=vabp}
C {lab_pin.sym} 1620 130 0 0 {name=l36 lab=vabp}
C {lab_pin.sym} 1620 100 0 0 {name=l37 lab=P1}
T {Mp / 5, own well} 1640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 350 0 0 {name=Msp L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l38 lab=vabp}
C {lab_pin.sym} 1580 350 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1620 380 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1620 350 0 0 {name=l41 lab=VSS}
T {1 unit; at ss cold it saturates and vabp sits near VSS} 1640 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=Rz1 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 0 {name=l42 lab=A}
C {lab_pin.sym} 0 680 0 0 {name=l43 lab=A1}
C {lab_pin.sym} -20 650 0 0 {name=l44 lab=VSS}
T {nulling resistor, about 1/gmo} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cc1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l45 lab=A1}
C {lab_pin.sym} 0 830 0 0 {name=l46 lab=X}
T {about 1.2 pF Miller at A} 20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 650 0 0 {name=Rz2 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 620 0 0 {name=l47 lab=B}
C {lab_pin.sym} 400 680 0 0 {name=l48 lab=B1}
C {lab_pin.sym} 380 650 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=Cc2a W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l50 lab=B1}
C {lab_pin.sym} 400 830 0 0 {name=l51 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=Cc2b W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l50b lab=B1}
C {lab_pin.sym} 520 830 0 0 {name=l51b lab=X}
T {about 2.4 pF at B in two drawable units, sized for the sinking margin} 420 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=Mca L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 780 650 0 0 {name=l53 lab=en}
C {lab_pin.sym} 820 680 0 0 {name=l54 lab=A}
C {lab_pin.sym} 820 650 0 0 {name=l55 lab=VDD}
T {power-down clamp, Mo1 off} 840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 850 0 0 {name=Mcb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l56 lab=B}
C {lab_pin.sym} 780 850 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 820 880 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l59 lab=VSS}
T {power-down clamp, Mo2 off} 840 830 0 0 0.2 0.2 {}

C {capa.sym} 1200 650 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 1200 620 0 0 {name=l60 lab=X}
C {lab_pin.sym} 1200 680 0 0 {name=l61 lab=VSS}
C {capa.sym} 1400 650 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 1400 620 0 0 {name=l62 lab=A}
C {lab_pin.sym} 1400 680 0 0 {name=l63 lab=VSS}
C {capa.sym} 1600 650 0 0 {name=Cw3 value=15f}
C {lab_pin.sym} 1600 620 0 0 {name=l64 lab=B}
C {lab_pin.sym} 1600 680 0 0 {name=l65 lab=VSS}
T {estimated wire loads} 1200 710 0 0 0.2 0.2 {}
