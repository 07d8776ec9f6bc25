Alconvey zac: the Z copy over frequency, I_Z against an AC current out of X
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

* Y at 0.95 V from 50 ohm
Vsig ysrc 0 0.95
Rsig ysrc Y 50

* X: 3 pF and the DC bias current with the AC current, all behind the ammeter
Vix X xl 0
Cxl xl 0 3p
Ix xl 0 dc 0 ac 1

* Z into 250 ohm to 0.9 V
Viz Z zl 0
Rzl zl zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
let err_1m5 = 0
let err_10meg = 0
let lag_10meg = -360
let f_err10 = 1e12
let found = 0
let point = 0
foreach ixset -0.8m 0 0.8m
  alter ix dc = $ixset
  let point = point + 1
  ac dec 40 100k 1g

  * vector error of the copy and its phase lag, both against an ideal -I_X
  let copy = -i(viz)/i(vix)
  let errpct = 100*mag(copy - 1)
  let lag = -180/pi*cph(copy)
  let e1 = 1e31
  let e10 = 1e31
  let lag10 = 1e31
  let f10 = 0
  meas ac e1 find errpct at=1.5meg
  meas ac e10 find errpct at=10meg
  meas ac lag10 find lag at=10meg
  meas ac f10 when errpct=10 cross=1
  if (e1 lt 1e30) & (e10 lt 1e30) & (lag10 lt 1e30) & (f10 gt 0)
    let found = found + 1
    let f10_mhz = f10/1e6
    echo "case ix=$ixset: error $&e1 % at 1.5 MHz, $&e10 % at 10 MHz, lag $&lag10 deg, 10 % at $&f10_mhz MHz"
    set point = "$&point"
    wrdata zac_$point errpct lag
    if e1 gt err_1m5
      let err_1m5 = e1
    end
    if e10 gt err_10meg
      let err_10meg = e10
    end
    if lag10 gt lag_10meg
      let lag_10meg = lag10
    end
    if f10 lt f_err10
      let f_err10 = f10
    end
  end
end

* a figure is printed only when every bias point gave it
if found = 3
  let f_err10_mhz = f_err10/1e6
  echo "err_1m5_pct = $&err_1m5"
  echo "err_10meg_pct = $&err_10meg"
  echo "phase_10meg_deg = $&lag_10meg"
  echo "f_err10_mhz = $&f_err10_mhz"
else
  echo "zac: only $&found of 3 bias points gave every measure"
end
.endc
.end
