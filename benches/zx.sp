Alconvey zx: X impedance, AC current into X
.include cells/alconvey.spice

* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 20u
Ven EN 0 {vdd}
Vtm0 TM0 0 0
Vtm1 TM1 0 0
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
.endc
.end
