Alconvey step: 20 mV steps at Y into a capacitive load at X, overshoot and closed-loop peaking
.include cells/alconvey.spice
.param cload=3p

* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 20u
Ven ensrc 0 dc {vdd}
Ren ensrc EN 1k
Vtm0 tm0src 0 0
Rtm0 tm0src TM0 1k
Vtm1 tm1src 0 0
Rtm1 tm1src TM1 1k
Vtref VTREF 0 0.95

* Y from 50 ohm: up 20 mV at 20 ns and back at 160 ns, 1 ns edges
Vsig ysrc 0 pwl(0 0.95 20n 0.95 21n 0.97 160n 0.97 161n 0.95) ac 1
Rsig ysrc Y 50

* X into cload and a DC current, Z into 250 ohm to 0.9 V
Cxl X 0 {cload}
Ild X 0 0
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
save v(x)
let worst_os = -1e31
let worst_pk = -1e31
let cases = 0
foreach ixset -0.8m 0 0.8m
  alter ild dc = $ixset

  * overshoot of each edge against the level 120 to 140 ns after it
  tran 50p 300n 0 50p
  let base = 1e31
  let high = 1e31
  let low = 1e31
  let top = 1e31
  let bottom = 1e31
  meas tran base avg v(x) from=10n to=20n
  meas tran high avg v(x) from=140n to=160n
  meas tran low avg v(x) from=280n to=300n
  meas tran top max v(x) from=20n to=160n
  meas tran bottom min v(x) from=160n to=300n
  if (base lt 1e30) & (high lt 1e30) & (low lt 1e30) & (top lt 1e30) & (bottom lt 1e30)
    let os_rise = 100*(top - high)/(high - base)
    let os_fall = 100*(low - bottom)/(high - low)
    echo "case ix=$ixset os_rise_pct = $&os_rise os_fall_pct = $&os_fall"
    let worst_os = max(worst_os, max(os_rise, os_fall))
    let cases = cases + 1
  end

  * Y to X closed loop at the same bias
  ac dec 40 100k 2g
  let gain = mag(v(x))
  let lf = 1e31
  let peak = 1e31
  meas ac lf find gain at=100k
  meas ac peak max gain
  if (lf lt 1e30) & (peak lt 1e30)
    let pk = 20*log10(peak/lf)
    echo "case ix=$ixset peaking_db = $&pk"
    let worst_pk = max(worst_pk, pk)
    let cases = cases + 1
  end
end

* the worst of the three bias points, printed only when every case was measured
if cases eq 6
  echo "overshoot_pct = $&worst_os"
  echo "peaking_db = $&worst_pk"
end
.endc
.end
