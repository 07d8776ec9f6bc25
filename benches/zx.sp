Alconvey zx: X impedance, AC current into X
.include cells/alconvey.spice

* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 20u
Ven ensrc 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 1 2)
Ren ensrc EN 1k
Vtm0 tm0src 0 0
Rtm0 tm0src TM0 1k
Vtm1 tm1src 0 0
Rtm1 tm1src TM1 1k
Vtref VTREF 0 0.95

* Y at 0.95 V from 50 ohm, 3 pF at X, Z into 250 ohm to 0.9 V
Vsig ysrc 0 0.95
Rsig ysrc Y 50
Cxl X 0 3p
Iac 0 X 0 ac 1
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
ac dec 20 100k 100meg
let zmag = mag(v(x))
meas ac zx_10meg_ohm find zmag at=10meg
meas ac zx_1meg_ohm find zmag at=1meg
wrdata zx_curve.dat zmag
.endc
.end
