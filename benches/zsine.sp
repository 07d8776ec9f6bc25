Alconvey zsine: the Z copy under a full-scale 10 MHz sine at Y, and its settling after enable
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

* Y: 0.95 V +/- 0.15 V at 10 MHz from 50 ohm, from 5 us
* The sine waits 1.7 times the slowest settling of the copy after enable (2.99 us at ss_cold),
* so that the settling is measured alone and the balance servo is at rest when the sine starts.
Vsig ysrc 0 sin(0.95 0.15 10meg 5u)
Rsig ysrc Y 50

* X through the ammeter into 187 ohm to 0.95 V and 3 pF
Vix X xl 0
Rxl xl xref 187
Vxref xref 0 0.95
Cxl xl 0 3p

* Z held at 0.9 V
Viz Z zref 0
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1

* Gear integration, because trapezoidal steps leave a ringing from one step to the next in the
* ammeter currents after the enable edge (up to 25 uA at tt, -40 C) that never dies away.
option method=gear
save i(viz) i(vix)

* 0.5 ns steps, 200 a period; the last two periods are measured
tran 0.5n 6u 0 0.5n
let ierr = i(viz) + i(vix)
let ix = i(vix)

* settling after enable, against the value 10 ns before the sine
let final = 1e31
let tsettle = 1e31
meas tran final find ierr at=4.99u
let deviation = abs(ierr - final)
meas tran tsettle when deviation=5u cross=last from=0 to=4.99u

* peaks over the last two periods
let err_max = 1e31
let err_min = 1e31
let ix_max = 1e31
meas tran err_max max ierr from=5.8u to=6u
meas tran err_min min ierr from=5.8u to=6u
meas tran ix_max max ix from=5.8u to=6u

if (final lt 1e30) & (tsettle lt 1e30)
  let settle_us = tsettle*1e6
  echo "settle_us = $&settle_us"
end
if (err_max lt 1e30) & (err_min lt 1e30)
  let err_pos_ua = err_max*1e6
  let err_neg_ua = err_min*1e6
  let err_peak_ua = max(abs(err_pos_ua), abs(err_neg_ua))
  echo "err_pos_ua = $&err_pos_ua"
  echo "err_neg_ua = $&err_neg_ua"
  echo "err_peak_ua = $&err_peak_ua"
end
if ix_max lt 1e30
  let ix_peak_ma = ix_max*1e3
  echo "ix_peak_ma = $&ix_peak_ma"
end
.endc
.end
