Alconvey bw: Y to X bandwidth into 3 pF and 1 kohm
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

* AC at Y from 50 ohm, X into 3 pF and 1 kohm to 0.95 V
Vsig ysrc 0 0.95 ac 1
Rsig ysrc Y 50
Cxl X 0 3p
Rxl X xref 1k
Vxref xref 0 0.95
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
ac dec 40 1k 2g
let gain = mag(v(x))
meas ac gain_lf find gain at=1k
let g3 = gain_lf/sqrt(2)
meas ac f3db when gain=g3 fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
meas ac peak max gain
let peaking_db = 20*log10(peak/gain_lf)
echo "peaking_db = $&peaking_db"
wrdata bw_curve.dat gain
.endc
.end
