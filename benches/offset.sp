Alconvey offset: V_X - V_Y at I_X = 0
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
