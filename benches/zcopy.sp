Alconvey zcopy: I_Z + I_X in DC
.include cells/alconvey.spice
.param vtref=0.95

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
Vtref VTREF 0 {vtref}

* Y at vy from 50 ohm, ix forced out of X, Z held at vz
Vsig ysrc 0 {vy}
Rsig ysrc Y 50
Vix X xi 0
Ix xi 0 {ix}
Vz Z 0 {vz}

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
op
* i(vz) is the current out of the Z pin into the holding source
let ierr_ua = (i(vz) + i(vix))*1e6
let vx = v(x)
echo "ierr_ua = $&ierr_ua"
echo "vx_v = $&vx"
.endc
.end
