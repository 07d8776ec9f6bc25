Alconvey zsweep: I_Z + I_X against I_X, for the datasheet
.include cells/alconvey.spice
.param vy=0.8 vz=0.7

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

* Y at vy from 50 ohm, I_X swept out of X, Z held at vz
Vsig ysrc 0 {vy}
Rsig ysrc Y 50
Vix X xi 0
Ix xi 0 0
Vz Z 0 {vz}

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1

* Z held at each end of its range, Y at each end of its range
alterparam vy=0.8
alterparam vz=0.7
reset
dc Ix -0.8m 0.8m 0.05m
let ierr_ua = (i(vz) + i(vix))*1e6
wrdata zsweep_y0p8_z0p7.dat ierr_ua
alterparam vz=1.1
reset
dc Ix -0.8m 0.8m 0.05m
let ierr_ua = (i(vz) + i(vix))*1e6
wrdata zsweep_y0p8_z1p1.dat ierr_ua
alterparam vy=1.1
alterparam vz=0.7
reset
dc Ix -0.8m 0.8m 0.05m
let ierr_ua = (i(vz) + i(vix))*1e6
wrdata zsweep_y1p1_z0p7.dat ierr_ua
alterparam vz=1.1
reset
dc Ix -0.8m 0.8m 0.05m
let ierr_ua = (i(vz) + i(vix))*1e6
wrdata zsweep_y1p1_z1p1.dat ierr_ua
meas dc ierr_low_ua find ierr_ua at=-0.8m
meas dc ierr_high_ua find ierr_ua at=0.8m
.endc
.end
