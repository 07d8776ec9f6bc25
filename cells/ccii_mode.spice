* ccii_mode: test-mode decoder and TM pull-downs

* SPICE folds case, so the buffered enable cannot be called en next to the EN pin.
* It is named enable here and keeps its place in the port order.
.subckt ccii_mode VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb

* tie-high for the pull-down gates
Xtie VSS VSS VDD VDD tie_high tie_low sky130_fd_sc_hd__conb_1

* TM0 pull-down
* three long narrow nfets in series keep the current near 1 uA with TM0 driven high (W=0.42 fails the ss model check)
XMPD0A TM0 tie_high pull_tm0a VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPD0B pull_tm0a tie_high pull_tm0b VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPD0C pull_tm0b tie_high VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* TM1 pull-down, same as TM0
XMPD1A TM1 tie_high pull_tm1a VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPD1B pull_tm1a tie_high pull_tm1b VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPD1C pull_tm1b tie_high VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* enable drivers
* x4 cells for about 1 pF of power-down gates on each of enable and enb
Xenable EN VSS VSS VDD VDD enable sky130_fd_sc_hd__buf_4
Xdisable EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_4

* X load decode
Xdecode_xb EN TM0 VSS VSS VDD VDD sw_xb sky130_fd_sc_hd__nand2_1
* x2 for about 0.1 pF of switch gates in ccii_testsw
Xdecode_x sw_xb VSS VSS VDD VDD sw_x sky130_fd_sc_hd__inv_2

* Z load decode
Xdecode_zb EN TM1 VSS VSS VDD VDD sw_zb sky130_fd_sc_hd__nand2_1
Xdecode_z sw_zb VSS VSS VDD VDD sw_z sky130_fd_sc_hd__inv_2

* wire loads
Cwenable enable VSS 10f
Cwenb enb VSS 10f
Cwswx sw_x VSS 5f
Cwswxb sw_xb VSS 5f
Cwswz sw_z VSS 5f
Cwswzb sw_zb VSS 5f

.ends ccii_mode
