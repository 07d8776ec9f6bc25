Alconvey offset: V_X - V_Y at I_X = 0
.include cells/alconvey.spice

* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 20u
Ven EN 0 {vdd}
Vtm0 TM0 0 0
Vtm1 TM1 0 0
Vtref VTREF 0 0.95

* Y at vy from 50 ohm, X open, Z into 250 ohm to 0.9 V
Vsig ysrc 0 {vy}
Rsig ysrc Y 50
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
op
let vos_mv = (v(x) - v(y))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
