Alconvey startup: supply ramp with EN high, then EN low and high again
.include cells/alconvey.spice

* supply ramps in 1 us; EN follows the supply, drops at 6 us and returns at 8 us
Vdd VDD 0 pwl(0 0 1u {vdd})
Vss VSS 0 0
Iref VDD IREF pwl(0 0 1u 20u)
Ven ensrc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.005u 0 8u 0 8.005u {vdd})
Ren ensrc EN 1k
Vtm0 tm0src 0 0
Rtm0 tm0src TM0 1k
Vtm1 tm1src 0 0
Rtm1 tm1src TM1 1k
Vtref VTREF 0 0.95

* Y at 0.95 V from 50 ohm, X into 187 ohm to 0.95 V and 3 pF, Z into 250 ohm to 0.9 V
Vsig ysrc 0 0.95
Rsig ysrc Y 50
Rxl X xref 187
Vxref xref 0 0.95
Cxl X 0 3p
Rzl Z zref 250
Vzref zref 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
save i(vdd)
tran 5n 14u
let idd = -i(vdd)

* final values at the end of each segment
meas tran idd_ramp avg idd from=5.5u to=6u
meas tran idd_off avg idd from=7.5u to=8u
meas tran idd_en avg idd from=13.5u to=14u

* last time outside +/-10% of final, after the supply is up and after EN returns
let out_ramp = abs(idd - idd_ramp) gt 0.1*idd_ramp
let out_en = abs(idd - idd_en) gt 0.1*idd_en
let t_ramp = time*out_ramp
let t_en = time*out_en
meas tran last_ramp max t_ramp from=1u to=6u
meas tran last_en max t_en from=8u to=14u
let settle_ramp = last_ramp - 1u
let settle_en = last_en - 8.005u
if settle_ramp < 0
  let settle_ramp = 0
end
if settle_en < 0
  let settle_en = 0
end
let settle_ramp_us = settle_ramp*1e6
let settle_en_us = settle_en*1e6
let settle_us = settle_ramp_us
if settle_en_us > settle_ramp_us
  let settle_us = settle_en_us
end
let idd_off_ua = idd_off*1e6
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_en_us = $&settle_en_us"
echo "idd_off_ua = $&idd_off_ua"
echo "settle_us = $&settle_us"
.endc
.end
