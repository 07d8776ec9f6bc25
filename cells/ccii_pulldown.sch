v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TM0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TM1}
T {TM0 pull-down} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD0A L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TM0}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pull_tm0a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MPD0B L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pull_tm0a}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pull_tm0b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPD0C L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=pull_tm0b}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {TM1 pull-down} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MPD1A L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=TM1}
C {lab_pin.sym} -20 300 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=pull_tm1a}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MPD1B L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=pull_tm1a}
C {lab_pin.sym} 180 300 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=pull_tm1b}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MPD1C L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=pull_tm1b}
C {lab_pin.sym} 380 300 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
T {Three long nfets in series, about 1 uA with the pin driven high. W = 0.42 fails the ss model check.} 0 -90 0 0 0.2 0.2 {}
T {Wire loads} 0 480 0 0 0.3 0.3 {}
C {capa.sym} 0 580 0 0 {name=Cwtm0 value=5f m=1}
C {lab_pin.sym} 0 550 0 0 {name=l25 lab=TM0}
C {lab_pin.sym} 0 610 0 0 {name=l26 lab=VSS}
C {capa.sym} 120 580 0 0 {name=Cwtm1 value=5f m=1}
C {lab_pin.sym} 120 550 0 0 {name=l27 lab=TM1}
C {lab_pin.sym} 120 610 0 0 {name=l28 lab=VSS}
