Alconvey func: whole circuit at 1 MHz, third cycle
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

* Y: 0.95 V +/- 0.15 V at 1 MHz from 50 ohm
Vsig ysrc 0 sin(0.95 0.15 1meg)
Rsig ysrc Y 50

* X into 187 ohm to 0.95 V and 3 pF, Z into 250 ohm to 0.9 V
Vix X xl 0
Rxl xl xref 187
Vxref xref 0 0.95
Cxl X 0 3p
Viz Z zl 0
Rzl zl zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
tran 2n 3u
let ierr = abs(i(viz) + i(vix))
let verr = abs(v(x) - v(y))
meas tran ierr_max max ierr from=2u to=3u
meas tran verr_max max verr from=2u to=3u
meas tran ix_peak max i(vix) from=2u to=3u
let ierr_ua = ierr_max*1e6
let verr_mv = verr_max*1e3
let ix_peak_ma = ix_peak*1e3
echo "ierr_ua = $&ierr_ua"
echo "verr_mv = $&verr_mv"
echo "ix_peak_ma = $&ix_peak_ma"
.endc
.end
