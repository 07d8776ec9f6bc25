Alconvey tmgain: test-mode gain reading against the normal-mode current gain
.include cells/alconvey.spice

* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref1 VDD IREF1 20u
Iref2 VDD IREF2 20u
Ven ensrc 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 1 2)
Ren ensrc EN 1k
* mode pins from tester drivers through 1 kohm
Vlow tmlowsrc 0 0
Rlow0 tmlowsrc TM0N 1k
Rlow1 tmlowsrc TM1N 1k
Vhigh tmhighsrc 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 1 2)
Rhigh0 tmhighsrc TM0T 1k
Rhigh1 tmhighsrc TM1T 1k
Vtref VTREF 0 0.95

* normal mode, external 500 ohm loads to 0.95 V
Vsig1 ysrc1 0 0.85
Rsig1 ysrc1 Y1 50
Vix1 X1 xl1 0
Rxl1 xl1 VTREF 500
Viz1 Z1 zl1 0
Rzl1 zl1 VTREF 500
Xnormal VDD VSS Y1 X1 Z1 IREF1 EN TM0N TM1N VTREF alconvey

* gain-test mode 11, X and Z loaded only by the on-chip loads
Vsig2 ysrc2 0 0.85
Rsig2 ysrc2 Y2 50
Xtest VDD VSS Y2 X2 Z2 IREF2 EN TM0T TM1T VTREF alconvey

* switch alone, closed, with 0.4 mA through it in each direction
Ion_x VTREF sx_pin 0.4m
Ion_z sz_pin VTREF 0.4m
Xswitch VDD VSS sx_pin sz_pin VTREF VDD VSS VDD VSS ccii_testsw

.control
set num_threads=1
op
let ix_lo = i(vix1)
let iz_lo = i(viz1)
let vx_lo = v(x2)
let vz_lo = v(z2)
let ron_x_ohm = (v(xswitch.load_x) - 0.95)/0.4m
let ron_z_ohm = (0.95 - v(xswitch.load_z))/0.4m
alter vsig1 dc = 1.05
alter vsig2 dc = 1.05
op
let gain_normal = -(i(viz1) - op1.iz_lo)/(i(vix1) - op1.ix_lo)
let gain_test = -(v(z2) - op1.vz_lo)/(v(x2) - op1.vx_lo)
let gain_err_pct = (gain_test/gain_normal - 1)*100
let ron_x = op1.ron_x_ohm
let ron_z = op1.ron_z_ohm
let ron_ohm = ron_x
if ron_z > ron_x
  let ron_ohm = ron_z
end
echo "gain_normal = $&gain_normal"
echo "gain_test = $&gain_test"
echo "ron_ohm = $&ron_ohm"
echo "gain_err_pct = $&gain_err_pct"
.endc
.end
