Alconvey iq: quiescent supply current, normal mode, X open
.include cells/alconvey.spice

* supplies and references
Vdd VDD 0 pwl(0 0 0.5u {vdd})
Vss VSS 0 0
Iref VDD IREF pwl(0 0 0.5u 20u)
Ren EN VDD 1k
Vtm0 tm0src 0 0
Rtm0 tm0src TM0 1k
Vtm1 tm1src 0 0
Rtm1 tm1src TM1 1k
Vtref VTREF 0 0.95

* Y at 0.95 V from 50 ohm, X open, Z into 250 ohm to 0.9 V
Vsig ysrc 0 0.95
Rsig ysrc Y 50
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
save i(vdd)
tran 5n 5u
meas tran idd avg i(vdd) from=4.5u to=5u
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
