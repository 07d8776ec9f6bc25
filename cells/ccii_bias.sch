v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alconvey bias generator: plain mirrors from IREF} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {ipin.sym} -200 160 0 0 {name=p5 lab=enb}
C {opin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 240 0 0 {name=p7 lab=vbp}
C {opin.sym} -200 280 0 0 {name=p8 lab=vbpc}
C {opin.sym} -200 320 0 0 {name=p9 lab=vbnc}
T {reference} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref_cascode}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IREF diode, regular V_T under an LVT cascode, so the cascode fits} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=0.5 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -20 160 0 1 {name=l6 lab=IREF}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=iref_cascode}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {wide and short, in weak inversion, leaves V_DS for the diode below} 150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} -20 320 0 1 {name=l10 lab=enb}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {minimum switch, sinks IREF while off} 150 310 0 0 0.2 0.2 {}
T {vbp rail} 460 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 L=4 W=15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=vbp_sink}
C {lab_pin.sym} 480 0 0 1 {name=l14 lab=IREF}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=VSS}
T {30 uA for vbp, slews and settles 30 pF} 650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=M5 L=0.5 W=120 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 480 160 0 1 {name=l18 lab=IREF}
C {lab_pin.sym} 520 190 0 0 {name=l19 lab=vbp_sink}
C {lab_pin.sym} 520 160 0 0 {name=l20 lab=VSS}
T {same cascode as the IREF diode} 650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=M6 L=2 W=60 nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 520 290 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 320 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 520 350 0 0 {name=l23 lab=vbp_source}
C {lab_pin.sym} 520 320 0 0 {name=l24 lab=VDD}
T {vbp diode, three W=20 L=2 units} 650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 0 0 {name=M7 L=0.5 W=240 nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 0 {name=l25 lab=vbp_source}
C {lab_pin.sym} 480 480 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 520 510 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 520 480 0 0 {name=l28 lab=VDD}
T {wide cascode keeps the diode near the cores' 0.25 V} 650 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=M8 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 640 0 1 {name=l30 lab=en}
C {lab_pin.sym} 520 670 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 520 640 0 0 {name=l32 lab=VDD}
T {minimum switch, vbp to VDD while off} 650 630 0 0 0.2 0.2 {}
T {vbp slew boost} 960 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M9 L=2 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l34 lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=vbp_sense}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
T {one 10 uA vbp unit against the trip current} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=M10 L=4 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=vbp_sense}
C {lab_pin.sym} 980 160 0 1 {name=l38 lab=IREF}
C {lab_pin.sym} 1020 190 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=VSS}
T {5 uA trip, half a unit, so the boost stops early} 1150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=M11 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l42 lab=vbp_sense}
C {lab_pin.sym} 1020 350 0 0 {name=l43 lab=vbp_boost}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=VDD}
T {regular pfet flips the sense node early} 1150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 480 0 0 {name=M12 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1020 450 0 0 {name=l45 lab=vbp_boost}
C {lab_pin.sym} 980 480 0 1 {name=l46 lab=IREF}
C {lab_pin.sym} 1020 510 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l48 lab=VSS}
T {2 uA holds the boost gate low} 1150 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=M13 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 610 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 980 640 0 1 {name=l50 lab=vbp_boost}
C {lab_pin.sym} 1020 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 640 0 0 {name=l52 lab=VSS}
T {pulls 30 pF down in about 50 ns} 1150 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M14 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 770 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 800 0 1 {name=l54 lab=en}
C {lab_pin.sym} 1020 830 0 0 {name=l55 lab=vbp_sense}
C {lab_pin.sym} 1020 800 0 0 {name=l56 lab=VDD}
T {minimum switch, sense node to VDD while off} 1150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=M15 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 930 0 0 {name=l57 lab=vbp_boost}
C {lab_pin.sym} 980 960 0 1 {name=l58 lab=enb}
C {lab_pin.sym} 1020 990 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 960 0 0 {name=l60 lab=VSS}
T {minimum switch, boost gate to VSS while off} 1150 950 0 0 0.2 0.2 {}
T {vbn rail} 1460 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M16 L=2 W=40 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} 1520 30 0 0 {name=l63 lab=vbn_source}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=VDD}
T {20 uA, its gm settles vbn after the boost} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 160 0 0 {name=M17 L=0.5 W=160 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1520 130 0 0 {name=l65 lab=vbn_source}
C {lab_pin.sym} 1480 160 0 1 {name=l66 lab=vbp}
C {lab_pin.sym} 1520 190 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 1520 160 0 0 {name=l68 lab=VDD}
T {copy of the vbp diode cascode} 1650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=M18 L=2 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1520 290 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1480 320 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 1520 350 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 320 0 0 {name=l72 lab=VSS}
T {vbn diode, two W=10 L=2 units} 1650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M19 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 450 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 1480 480 0 1 {name=l74 lab=enb}
C {lab_pin.sym} 1520 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 480 0 0 {name=l76 lab=VSS}
T {minimum switch, vbn to VSS while off} 1650 470 0 0 0.2 0.2 {}
T {vbn slew boost} 1960 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M20 L=2 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=vbn_boost}
C {lab_pin.sym} 1980 0 0 1 {name=l78 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=VSS}
T {one 10 uA vbn unit against the trip current} 2150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 160 0 0 {name=M21 L=2 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 130 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1980 160 0 1 {name=l82 lab=vbp}
C {lab_pin.sym} 2020 190 0 0 {name=l83 lab=vbn_boost}
C {lab_pin.sym} 2020 160 0 0 {name=l84 lab=VDD}
T {8 uA trip} 2150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=M22 L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2020 290 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 320 0 1 {name=l86 lab=vbn_boost}
C {lab_pin.sym} 2020 350 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 2020 320 0 0 {name=l88 lab=VSS}
T {follower lifts 20 pF in about 50 ns} 2150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M23 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 450 0 0 {name=l89 lab=vbn_boost}
C {lab_pin.sym} 1980 480 0 1 {name=l90 lab=enb}
C {lab_pin.sym} 2020 510 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l92 lab=VSS}
T {minimum switch, boost gate to VSS while off} 2150 470 0 0 0.2 0.2 {}
T {vbpc rail} 2460 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M24 L=4 W=15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l93 lab=vbpc_sink}
C {lab_pin.sym} 2480 0 0 1 {name=l94 lab=IREF}
C {lab_pin.sym} 2520 30 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 0 0 0 {name=l96 lab=VSS}
T {30 uA charges the 5 pF of vbpc} 2650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 160 0 0 {name=M25 L=0.5 W=120 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2520 130 0 0 {name=l97 lab=vbpc}
C {lab_pin.sym} 2480 160 0 1 {name=l98 lab=IREF}
C {lab_pin.sym} 2520 190 0 0 {name=l99 lab=vbpc_sink}
C {lab_pin.sym} 2520 160 0 0 {name=l100 lab=VSS}
T {same cascode as the IREF diode} 2650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 320 0 0 {name=M26 L=0.5 W=30 nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2520 290 0 0 {name=l101 lab=vbpc_source}
C {lab_pin.sym} 2480 320 0 1 {name=l102 lab=vbpc}
C {lab_pin.sym} 2520 350 0 0 {name=l103 lab=vbpc}
C {lab_pin.sym} 2520 320 0 0 {name=l104 lab=VDD}
T {density of a W=10k L=0.5 cascode at k=3} 2650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 480 0 0 {name=R1 W=1 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 450 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2500 510 0 0 {name=l106 lab=vbpc_source}
C {lab_pin.sym} 2480 480 0 1 {name=l107 lab=VSS}
T {6.2k at 30 uA puts 0.19 V on the source, so Mb1c keeps its V_SD with A high at ff, 1.62 V} 2650 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=M27 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 610 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2480 640 0 1 {name=l109 lab=en}
C {lab_pin.sym} 2520 670 0 0 {name=l110 lab=vbpc}
C {lab_pin.sym} 2520 640 0 0 {name=l111 lab=VDD}
T {minimum switch, vbpc to VDD while off} 2650 630 0 0 0.2 0.2 {}
T {vbnc rail} 2960 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M28 L=2 W=40 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 2980 0 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 3020 30 0 0 {name=l114 lab=vbnc_feed}
C {lab_pin.sym} 3020 0 0 0 {name=l115 lab=VDD}
T {20 uA charges the 3 pF of vbnc} 3150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 160 0 0 {name=M29 L=0.5 W=160 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3020 130 0 0 {name=l116 lab=vbnc_feed}
C {lab_pin.sym} 2980 160 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 3020 190 0 0 {name=l118 lab=vbnc}
C {lab_pin.sym} 3020 160 0 0 {name=l119 lab=VDD}
T {copy of the vbp diode cascode} 3150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 320 0 0 {name=M30 L=0.5 W=10 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 3020 290 0 0 {name=l120 lab=vbnc}
C {lab_pin.sym} 2980 320 0 1 {name=l121 lab=vbnc}
C {lab_pin.sym} 3020 350 0 0 {name=l122 lab=vbnc_source}
C {lab_pin.sym} 3020 320 0 0 {name=l123 lab=VSS}
T {density of a W=5k L=0.5 cascode at k=2} 3150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 480 0 0 {name=R2 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 450 0 0 {name=l124 lab=vbnc_source}
C {lab_pin.sym} 3000 510 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2980 480 0 1 {name=l126 lab=VSS}
T {12.5k at 20 uA puts 0.26 V on the sink} 3150 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=M31 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 3020 610 0 0 {name=l127 lab=vbnc}
C {lab_pin.sym} 2980 640 0 1 {name=l128 lab=enb}
C {lab_pin.sym} 3020 670 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 3020 640 0 0 {name=l130 lab=VSS}
T {minimum switch, vbnc to VSS while off} 3150 630 0 0 0.2 0.2 {}
C {capa.sym} 3500 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 3500 -30 0 0 {name=l131 lab=IREF}
C {lab_pin.sym} 3500 30 0 0 {name=l132 lab=VSS}
C {capa.sym} 3500 160 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 3500 130 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 3500 190 0 0 {name=l134 lab=VSS}
C {capa.sym} 3500 320 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 3500 290 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} 3500 350 0 0 {name=l136 lab=VDD}
C {capa.sym} 3500 480 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 3500 450 0 0 {name=l137 lab=vbpc}
C {lab_pin.sym} 3500 510 0 0 {name=l138 lab=VDD}
C {capa.sym} 3500 640 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 3500 610 0 0 {name=l139 lab=vbnc}
C {lab_pin.sym} 3500 670 0 0 {name=l140 lab=VSS}
T {wire load estimates} 3460 -100 0 0 0.3 0.3 {}
