v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=X}
C {iopin.sym} -400 120 0 0 {name=p4 lab=Z}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VTREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sw_x}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sw_xb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sw_z}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sw_zb}
T {Test loads, 2 series x 2 parallel each} 0 -120 0 0 0.3 0.3 {}
T {X and Z segments interleave in one array (X Z X Z / Z X Z X) so the two loads track} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RX1 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid_x}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RZ1 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l4 lab=Z}
C {lab_pin.sym} 160 30 0 0 {name=l5 lab=mid_z}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RX2 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=mid_x}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RZ2 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=Z}
C {lab_pin.sym} 480 30 0 0 {name=l11 lab=mid_z}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RZ3 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=mid_z}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=load_z}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RX3 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=mid_x}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=load_x}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RZ4 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l19 lab=mid_z}
C {lab_pin.sym} 960 30 0 0 {name=l20 lab=load_z}
C {lab_pin.sym} 940 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RX4 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=mid_x}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=load_x}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=VSS}
T {500 ohm per load, four wide segments hold the X:Z ratio to 0.3% sigma} 0 60 0 0 0.2 0.2 {}
T {X switch} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPX L=0.35 W=320 nf=64 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VTREF}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=gate_x}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=load_x}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=well_x}
T {43 ohm at ss_cold against 50, V_SG 0.95 V} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MNX L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=load_x}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=sw_x}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=VTREF}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=VSS}
T {helps at tt and ff only} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MWX1 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=well_high}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=sw_x}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=well_x}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=well_high}
T {well to high side, leakage only} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MWX2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=VTREF}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=sw_xb}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=well_x}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=well_x}
T {well to VTREF, leakage only} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MGXP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=well_high}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=sw_x}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=gate_x}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=well_high}
T {opens MPX within 40 ns at ss_cold} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MGXN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=gate_x}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=sw_x}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=VSS}
T {closes MPX within 2 ns} 940 350 0 0 0.2 0.2 {}
T {Z switch} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPZ L=0.35 W=320 nf=64 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VTREF}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=gate_z}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=load_z}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=well_z}
T {matches MPX} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MNZ L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=load_z}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=sw_z}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=VTREF}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VSS}
T {matches MNX} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MWZ1 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=well_high}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=sw_z}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=well_z}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=well_high}
T {well to high side, leakage only} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MWZ2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=VTREF}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=sw_zb}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=well_z}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=well_z}
T {well to VTREF, leakage only} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MGZP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=well_high}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=sw_z}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=gate_z}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=well_high}
T {opens MPZ within 40 ns at ss_cold} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MGZN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=gate_z}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=sw_z}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=VSS}
T {closes MPZ within 2 ns} 940 650 0 0 0.2 0.2 {}
T {High well, max of VDD and VTREF} 0 800 0 0 0.3 0.3 {}
T {The switch gates pull up to well_high rather than VDD. With the supply off and VTREF still driven, the gates then follow VTREF and the pfets sit at V_SG = 0.} 0 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MH1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=VTREF}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=well_high}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=well_high}
T {leakage only} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=MH2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l77 lab=VTREF}
C {lab_pin.sym} 180 900 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 220 930 0 0 {name=l79 lab=well_high}
C {lab_pin.sym} 220 900 0 0 {name=l80 lab=well_high}
T {leakage only} 140 950 0 0 0.2 0.2 {}
T {Wire loads} 400 800 0 0 0.3 0.3 {}
C {capa.sym} 400 900 0 0 {name=CwX value=5f m=1}
C {lab_pin.sym} 400 870 0 0 {name=l81 lab=X}
C {lab_pin.sym} 400 930 0 0 {name=l82 lab=VSS}
C {capa.sym} 520 900 0 0 {name=CwZ value=5f m=1}
C {lab_pin.sym} 520 870 0 0 {name=l83 lab=Z}
C {lab_pin.sym} 520 930 0 0 {name=l84 lab=VSS}
C {capa.sym} 640 900 0 0 {name=CwT value=10f m=1}
C {lab_pin.sym} 640 870 0 0 {name=l85 lab=VTREF}
C {lab_pin.sym} 640 930 0 0 {name=l86 lab=VSS}
C {capa.sym} 760 900 0 0 {name=CwLX value=3f m=1}
C {lab_pin.sym} 760 870 0 0 {name=l87 lab=load_x}
C {lab_pin.sym} 760 930 0 0 {name=l88 lab=VSS}
C {capa.sym} 880 900 0 0 {name=CwLZ value=3f m=1}
C {lab_pin.sym} 880 870 0 0 {name=l89 lab=load_z}
C {lab_pin.sym} 880 930 0 0 {name=l90 lab=VSS}
