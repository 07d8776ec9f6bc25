Alconvey zswing: the Z copy over frequency with X swinging into a filter resistor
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

* Y at 0.95 V from 50 ohm, with the AC drive
Vsig ysrc 0 dc 0.95 ac 1
Rsig ysrc Y 50

* X through the ammeter into 3.3 kohm to 0.95 V
Vix X xl 0
Rxl xl xref 3.3k
Vxref xref 0 0.95

* Z held at 0.95 V
Viz Z zref 0
Vzref zref 0 0.95

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
ac dec 40 10k 100meg

* error vector of the copy against an ideal -I_X
let error = i(viz)/i(vix) + 1
let errpct = 100*mag(error)
let errdeg = 180/pi*ph(error)
wrdata zswing errpct errdeg

let e100k = 1e31
let e450k = 1e31
let e800k = 1e31
let e1m5 = 1e31
meas ac e100k find errpct at=100k
meas ac e450k find errpct at=450k
meas ac e800k find errpct at=800k
meas ac e1m5 find errpct at=1.5meg
if e100k lt 1e30
  echo "err_100k_pct = $&e100k"
end
if e450k lt 1e30
  echo "err_450k_pct = $&e450k"
end
if e800k lt 1e30
  echo "err_800k_pct = $&e800k"
end
if e1m5 lt 1e30
  echo "err_1m5_pct = $&e1m5"
end
.endc
.end
