v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=X}
C {opin.sym} -400 -400 0 0 {name=p6 lab=Z}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=vbnc}
C {opin.sym} -400 -200 0 0 {name=p11 lab=rn_out}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=rn_gate}
C {opin.sym} -400 -120 0 0 {name=p13 lab=rp_out}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=rp_gate}
C {ipin.sym} -400 -40 0 0 {name=p15 lab=en}
C {ipin.sym} -400 0 0 0 {name=p16 lab=enb}

T {sense copies} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=Mm1 L=1 W=288 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=lm1s lab=VDD}
C {lab_pin.sym} -20 -550 0 0 {name=lm1g lab=A}
C {lab_pin.sym} 20 -520 0 0 {name=lm1d lab=sense_p}
C {lab_pin.sym} 20 -550 0 0 {name=lm1b lab=VDD}
T {exact copy of Mo1} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -350 0 0 {name=Mm4 L=0.8 W=108 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=lm4d lab=sense_n}
C {lab_pin.sym} -20 -350 0 0 {name=lm4g lab=B}
C {lab_pin.sym} 20 -320 0 0 {name=lm4s lab=VSS}
C {lab_pin.sym} 20 -350 0 0 {name=lm4b lab=VSS}
T {exact copy of Mo2} 60 -370 0 0 0.2 0.2 {}

T {nfet fold, sinks the Mm1 copy from Z} 400 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -550 0 0 {name=Mc5 L=0.5 W=600 nf=30 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -580 0 0 {name=lc5d lab=sense_p}
C {lab_pin.sym} 380 -550 0 0 {name=lc5g lab=vbnc}
C {lab_pin.sym} 420 -520 0 0 {name=lc5s lab=fold_n}
C {lab_pin.sym} 420 -550 0 0 {name=lc5b lab=VSS}
T {vbnc density at 1.3 mA, keeps Mm5 saturated at ff_hot} 460 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=Mm5 L=1 W=240 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=lm5d lab=fold_n}
C {lab_pin.sym} 380 -350 0 0 {name=lm5g lab=rn_gate}
C {lab_pin.sym} 420 -320 0 0 {name=lm5s lab=VSS}
C {lab_pin.sym} 420 -350 0 0 {name=lm5b lab=VSS}
T {3 uA sigma pair, V_dsat below fold_n at 1.3 mA} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=Mm6 L=1 W=240 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=lm6d lab=out_n}
C {lab_pin.sym} 780 -350 0 0 {name=lm6g lab=rn_gate}
C {lab_pin.sym} 820 -320 0 0 {name=lm6s lab=VSS}
C {lab_pin.sym} 820 -350 0 0 {name=lm6b lab=VSS}
T {matches Mm5} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -550 0 0 {name=Mc6 L=0.5 W=600 nf=30 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -580 0 0 {name=lc6d lab=Z}
C {lab_pin.sym} 780 -550 0 0 {name=lc6g lab=vbnc}
C {lab_pin.sym} 820 -520 0 0 {name=lc6s lab=out_n}
C {lab_pin.sym} 820 -550 0 0 {name=lc6b lab=VSS}
T {matches Mc5, Z down to 0.7 V} 860 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=Cn W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=lcn0 lab=rn_gate}
C {lab_pin.sym} 400 -120 0 0 {name=lcn1 lab=sense_p}
T {Miller pole splitting, the fold acts as a diode above the loop crossover; 44 um for 53 deg with the 40 uA amplifier} 440 -170 0 0 0.2 0.2 {}

T {pfet fold, sources the Mm4 copy into Z} 1200 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -350 0 0 {name=Mc2 L=0.5 W=1000 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=lc2s lab=fold_p}
C {lab_pin.sym} 1180 -350 0 0 {name=lc2g lab=pc_bias}
C {lab_pin.sym} 1220 -320 0 0 {name=lc2d lab=sense_n}
C {lab_pin.sym} 1220 -350 0 0 {name=lc2b lab=VDD}
T {MB2 density at 0.85 mA} 1260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=Mm2 L=0.7 W=720 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=lm2s lab=VDD}
C {lab_pin.sym} 1180 -550 0 0 {name=lm2g lab=rp_gate}
C {lab_pin.sym} 1220 -520 0 0 {name=lm2d lab=fold_p}
C {lab_pin.sym} 1220 -550 0 0 {name=lm2b lab=VDD}
T {regular Vt, 3.4 uA sigma pair at 0.85 mA. V_dsat stays below 0.18 V at 0.93 mA, so Mc2 and Mc3 keep 50 mV at 1.62 V and 85 C} 1260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -550 0 0 {name=Mm3 L=0.7 W=720 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -580 0 0 {name=lm3s lab=VDD}
C {lab_pin.sym} 1580 -550 0 0 {name=lm3g lab=rp_gate}
C {lab_pin.sym} 1620 -520 0 0 {name=lm3d lab=out_p}
C {lab_pin.sym} 1620 -550 0 0 {name=lm3b lab=VDD}
T {matches Mm2} 1660 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -350 0 0 {name=Mc3 L=0.5 W=1000 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=lc3s lab=out_p}
C {lab_pin.sym} 1580 -350 0 0 {name=lc3g lab=pc_bias}
C {lab_pin.sym} 1620 -320 0 0 {name=lc3d lab=Z}
C {lab_pin.sym} 1620 -350 0 0 {name=lc3b lab=VDD}
T {matches Mc2, Z up to 1.1 V} 1660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=Cpa W=29.7 L=29.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=lcp0 lab=rp_gate}
C {lab_pin.sym} 1200 -120 0 0 {name=lcp1 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -150 0 0 {name=Cpb W=29.7 L=29.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=lcp0b lab=rp_gate}
C {lab_pin.sym} 1320 -120 0 0 {name=lcp1b lab=sense_n}
T {Miller pole splitting in two drawable units for the pfet fold gates} 1240 -220 0 0 0.2 0.2 {}

T {regulation amplifier, holds sense_p at X} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MRN1 L=2 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lrn1d lab=rn_tail}
C {lab_pin.sym} 180 400 0 0 {name=lrn1g lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=lrn1s lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=lrn1b lab=VSS}
T {40 uA tail: the loop crosses at 17 to 21 MHz, so the fold gates follow to about 10 MHz} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MRN2 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lrn2d lab=rn_ref}
C {lab_pin.sym} -20 300 0 0 {name=lrn2g lab=X}
C {lab_pin.sym} 20 330 0 0 {name=lrn2s lab=rn_tail}
C {lab_pin.sym} 20 300 0 0 {name=lrn2b lab=VSS}
T {weak inversion, room for X at 1.1 V} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MRN3 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lrn3d lab=rn_sense}
C {lab_pin.sym} 380 300 0 0 {name=lrn3g lab=sense_p}
C {lab_pin.sym} 420 330 0 0 {name=lrn3s lab=rn_tail}
C {lab_pin.sym} 420 300 0 0 {name=lrn3b lab=VSS}
T {matches MRN2} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MRN4 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lrn4s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=lrn4g lab=rn_ref}
C {lab_pin.sym} 20 230 0 0 {name=lrn4d lab=rn_ref}
C {lab_pin.sym} 20 200 0 0 {name=lrn4b lab=VDD}
T {low V_SG for input headroom} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MRN5 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=lrn5s lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=lrn5g lab=rn_sense}
C {lab_pin.sym} 420 230 0 0 {name=lrn5d lab=rn_sense}
C {lab_pin.sym} 420 200 0 0 {name=lrn5b lab=VDD}
T {matches MRN4} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MRN6 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=lrn6s lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=lrn6g lab=rn_ref}
C {lab_pin.sym} 820 230 0 0 {name=lrn6d lab=rn_fold}
C {lab_pin.sym} 820 200 0 0 {name=lrn6b lab=VDD}
T {1:1 mirror} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MRN7 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=lrn7d lab=rn_fold}
C {lab_pin.sym} 780 400 0 0 {name=lrn7g lab=rn_fold}
C {lab_pin.sym} 820 430 0 0 {name=lrn7s lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=lrn7b lab=VSS}
T {1:1 mirror} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MRN8 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lrn8s lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=lrn8g lab=rn_sense}
C {lab_pin.sym} 1220 230 0 0 {name=lrn8d lab=rn_out}
C {lab_pin.sym} 1220 200 0 0 {name=lrn8b lab=VDD}
T {1:1 mirror} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MRN9 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=lrn9d lab=rn_out}
C {lab_pin.sym} 1180 400 0 0 {name=lrn9g lab=rn_fold}
C {lab_pin.sym} 1220 430 0 0 {name=lrn9s lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=lrn9b lab=VSS}
T {1:1 mirror} 1260 380 0 0 0.2 0.2 {}

T {regulation amplifier, holds sense_n at X} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=MRP1 L=2 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=lrp1d lab=rp_tail}
C {lab_pin.sym} 180 900 0 0 {name=lrp1g lab=vbn}
C {lab_pin.sym} 220 930 0 0 {name=lrp1s lab=VSS}
C {lab_pin.sym} 220 900 0 0 {name=lrp1b lab=VSS}
T {40 uA tail: the loop crosses at 17 to 21 MHz, so the fold gates follow to about 10 MHz} 260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MRP2 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=lrp2d lab=rp_ref}
C {lab_pin.sym} -20 800 0 0 {name=lrp2g lab=X}
C {lab_pin.sym} 20 830 0 0 {name=lrp2s lab=rp_tail}
C {lab_pin.sym} 20 800 0 0 {name=lrp2b lab=VSS}
T {weak inversion, room for X at 1.1 V} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MRP3 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=lrp3d lab=rp_sense}
C {lab_pin.sym} 380 800 0 0 {name=lrp3g lab=sense_n}
C {lab_pin.sym} 420 830 0 0 {name=lrp3s lab=rp_tail}
C {lab_pin.sym} 420 800 0 0 {name=lrp3b lab=VSS}
T {matches MRP2} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MRP4 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lrp4s lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=lrp4g lab=rp_ref}
C {lab_pin.sym} 20 730 0 0 {name=lrp4d lab=rp_ref}
C {lab_pin.sym} 20 700 0 0 {name=lrp4b lab=VDD}
T {low V_SG for input headroom} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MRP5 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=lrp5s lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=lrp5g lab=rp_sense}
C {lab_pin.sym} 420 730 0 0 {name=lrp5d lab=rp_sense}
C {lab_pin.sym} 420 700 0 0 {name=lrp5b lab=VDD}
T {matches MRP4} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MRP6 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=lrp6s lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=lrp6g lab=rp_ref}
C {lab_pin.sym} 820 730 0 0 {name=lrp6d lab=rp_fold}
C {lab_pin.sym} 820 700 0 0 {name=lrp6b lab=VDD}
T {1:1 mirror} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MRP7 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=lrp7d lab=rp_fold}
C {lab_pin.sym} 780 900 0 0 {name=lrp7g lab=rp_fold}
C {lab_pin.sym} 820 930 0 0 {name=lrp7s lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=lrp7b lab=VSS}
T {1:1 mirror} 860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MRP8 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lrp8s lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=lrp8g lab=rp_sense}
C {lab_pin.sym} 1220 730 0 0 {name=lrp8d lab=rp_out}
C {lab_pin.sym} 1220 700 0 0 {name=lrp8b lab=VDD}
T {1:1 mirror} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MRP9 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=lrp9d lab=rp_out}
C {lab_pin.sym} 1180 900 0 0 {name=lrp9g lab=rp_fold}
C {lab_pin.sym} 1220 930 0 0 {name=lrp9s lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=lrp9b lab=VSS}
T {1:1 mirror} 1260 880 0 0 0.2 0.2 {}

T {pfet cascode bias} 1200 100 0 0 0.3 0.3 {}
T {vbpc would leave Mm2 and Mm3 at the triode edge at 0.85 mA, which cost 14 uA of Z error.
This self-cascode gives them 0.25 V instead. vbp and vbpc are not used in this cell.} 1200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=MB1 L=2 W=7.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=lb1s lab=VDD}
C {lab_pin.sym} 1580 150 0 0 {name=lb1g lab=pc_bias}
C {lab_pin.sym} 1620 180 0 0 {name=lb1d lab=pc_source}
C {lab_pin.sym} 1620 150 0 0 {name=lb1b lab=VDD}
T {triode, sets 0.25 V on Mm2 and Mm3 at tt, centred for 1.62 V with X and Z at 1.1 V} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MB2 L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=lb2s lab=pc_source}
C {lab_pin.sym} 1580 250 0 0 {name=lb2g lab=pc_bias}
C {lab_pin.sym} 1620 280 0 0 {name=lb2d lab=pc_bias}
C {lab_pin.sym} 1620 250 0 0 {name=lb2b lab=VDD}
T {replica of Mc2 and Mc3 density} 1660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 350 0 0 {name=MB3 L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=lb3d lab=pc_bias}
C {lab_pin.sym} 1580 350 0 0 {name=lb3g lab=vbn}
C {lab_pin.sym} 1620 380 0 0 {name=lb3s lab=VSS}
C {lab_pin.sym} 1620 350 0 0 {name=lb3b lab=VSS}
T {10 uA} 1660 330 0 0 0.2 0.2 {}

T {wire loads} 1600 -150 0 0 0.3 0.3 {}
C {capa.sym} 1600 -50 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1600 -80 0 0 {name=lw1p lab=sense_p}
C {lab_pin.sym} 1600 -20 0 0 {name=lw1m lab=VSS}
C {capa.sym} 1700 -50 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 1700 -80 0 0 {name=lw2p lab=sense_n}
C {lab_pin.sym} 1700 -20 0 0 {name=lw2m lab=VSS}
C {capa.sym} 1800 -50 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 1800 -80 0 0 {name=lw3p lab=Z}
C {lab_pin.sym} 1800 -20 0 0 {name=lw3m lab=VSS}
C {capa.sym} 1900 -50 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1900 -80 0 0 {name=lw4p lab=rn_gate}
C {lab_pin.sym} 1900 -20 0 0 {name=lw4m lab=VSS}
C {capa.sym} 2000 -50 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 2000 -80 0 0 {name=lw5p lab=rp_gate}
C {lab_pin.sym} 2000 -20 0 0 {name=lw5m lab=VSS}
T {power-down clamps} 1700 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 650 0 0 {name=Mzp L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=lzp0 lab=VDD}
C {lab_pin.sym} 1780 650 0 0 {name=lzp1 lab=en}
C {lab_pin.sym} 1820 680 0 0 {name=lzp2 lab=rp_gate}
C {lab_pin.sym} 1820 650 0 0 {name=lzp3 lab=VDD}
T {pfet fold off while disabled, so it starts from VDD} 1860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 850 0 0 {name=Mzn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=lzn0 lab=rn_gate}
C {lab_pin.sym} 1780 850 0 0 {name=lzn1 lab=enb}
C {lab_pin.sym} 1820 880 0 0 {name=lzn2 lab=VSS}
C {lab_pin.sym} 1820 850 0 0 {name=lzn3 lab=VSS}
T {nfet fold off while disabled} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1100 0 0 {name=Mxb L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1070 0 0 {name=lxbd lab=VDD}
C {lab_pin.sym} 4380 1100 0 0 {name=lxbg lab=X}
C {lab_pin.sym} 4420 1130 0 0 {name=lxbs lab=xbuf}
C {lab_pin.sym} 4420 1100 0 0 {name=lxbb lab=VSS}
T {X-charge replica: a follower of X drives Cxn and Cxp into the fold outputs, so the charge that the copies take from the X node comes back to Z from the supply, not from X} 4440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1300 0 0 {name=Mxs L=2 W=30 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1270 0 0 {name=lxsd lab=xbuf}
C {lab_pin.sym} 4380 1300 0 0 {name=lxsg lab=vbn}
C {lab_pin.sym} 4420 1330 0 0 {name=lxss lab=VSS}
C {lab_pin.sym} 4420 1300 0 0 {name=lxsb lab=VSS}
T {30 uA, above the peak current of Cxn and Cxp for 0.15 V at 10 MHz} 4440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1100 0 0 {name=Cxn1 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 1070 0 0 {name=lcxn10 lab=fold_n}
C {lab_pin.sym} 4800 1130 0 0 {name=lcxn11 lab=xbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1100 0 0 {name=Cxn2 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 1070 0 0 {name=lcxn20 lab=fold_n}
C {lab_pin.sym} 5000 1130 0 0 {name=lcxn21 lab=xbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1300 0 0 {name=Cxp1 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 1270 0 0 {name=lcxp10 lab=fold_p}
C {lab_pin.sym} 4800 1330 0 0 {name=lcxp11 lab=xbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1300 0 0 {name=Cxp2 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 1270 0 0 {name=lcxp20 lab=fold_p}
C {lab_pin.sym} 5000 1330 0 0 {name=lcxp21 lab=xbuf}
T {bottom plates on the follower's output; 3.5 pF a fold, sized on the extracted core} 4800 1200 0 0 0.2 0.2 {}
