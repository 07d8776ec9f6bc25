Alconvey loop: Middlebrook loop gain (Tian's double injection) of the conveyor, broken in the X-XS joint
.param cload=3p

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

* the blocks of alconvey, with the Kelvin joint at X opened for the probe
Xbias VDD VSS IREF enable enb vbn vbp vbpc vbnc ccii_bias
Xmode VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb ccii_mode
Xpulldown VDD VSS TM0 TM1 ccii_pulldown
Xcore VDD VSS Y X XS Z vbn vbp vbpc vbnc enable enb ccii_core
Xtestsw VDD VSS X Z VTREF sw_x sw_xb sw_z sw_zb ccii_testsw

* probes: series voltage injection from the driving side, current injection into the driven side
Vpr XS X dc 0 ac 0
Ipr 0 XS dc 0 ac 0

* Y from 50 ohm, X into a DC current source and cload, Z into 250 ohm to 0.9 V
Vsig ysrc 0 0.95
Rsig ysrc Y 50
Cxl X 0 {cload}
Ild X 0 0
Rzl Z zref 250
Vzref zref 0 0.9

.control
set num_threads=1
set loops = ( main )
set vprobes = ( vpr )
set iprobes = ( ipr )
set drivers = ( x )
set driven = ( xs )
set figures = ( pm_deg )
let loop_index = 0
foreach name $loops
  let loop_index = loop_index + 1
  set n = "$&loop_index"
  set vprobe = $vprobes[$n]
  set iprobe = $iprobes[$n]
  set vl = $drivers[$n]
  set vr = $driven[$n]
  set pmin = 360
  set found = 0
  foreach vyset 0.8 1.1
    foreach ixset -0.8m 0 0.8m
      alter vsig dc = $vyset
      alter ild dc = $ixset
      alter $vprobe acmag = 1
      alter $iprobe acmag = 0
      ac dec 40 10k 3g
      set vplot = $curplot
      alter $vprobe acmag = 0
      alter $iprobe acmag = 1
      ac dec 40 10k 3g
      alter $iprobe acmag = 0

      * Tian: T = (Tv*Ti - 1)/(Tv + Ti + 2), from the voltage and the current injection
      let tv = -{$vplot}.v($vl)/{$vplot}.v($vr)
      let i2 = -i($vprobe)
      let ti = -i2/(i2 + 1)
      let tl = (tv*ti - 1)/(tv + ti + 2)
      let tdb = db(tl)
      let tph = 180/pi*cph(tl)

      * a case counts only if both measures found their crossing
      let good = 0
      meas ac fc when tdb=0 fall=1
      meas ac phc find tph when tdb=0 fall=1
      let good = (fc gt 0) * (phc lt 1e30)
      if good
        let pm = 180 + phc - 360*floor((tph[0] + 180)/360)
        let fc_mhz = fc/1e6
        echo "case $name vy=$vyset ix=$ixset: fc $&fc_mhz MHz, margin $&pm deg"
        let found_next = $found + 1
        set found = "$&found_next"
        if pm < $pmin
          set pmin = "$&pm"
        end
      end
    end
  end
  if $found = 6
    echo "$figures[$n] = $pmin"
  else
    echo "loop $name: only $found of 6 cases found a crossover"
  end
end
.endc
.end
