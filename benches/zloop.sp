Alconvey zloop: Middlebrook loop gains (Tian's double injection) of the Z-mirror drain regulation loops the class-AB replica loops and the balance servo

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

* the blocks of alconvey and ccii_core, with the regulation and replica joints opened for probes
Xbias VDD VSS IREF enable enb vbn vbp vbpc vbnc ccii_bias
Xmode VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb ccii_mode
Xpulldown VDD VSS TM0 TM1 ccii_pulldown
Xfollower VDD VSS Y X A B vbn vbpc vbnc enable enb st_out st_gate ccii_follower
Xoutput VDD VSS A B X vbn vbp enable enb ap_out ap_gate an_out an_gate ccii_output
Xzmirror VDD VSS A B X Z vbn vbp vbpc vbnc rn_out rn_gate rp_out rp_gate enable enb ccii_zmirror
Xtestsw VDD VSS X Z VTREF sw_x sw_xb sw_z sw_zb ccii_testsw

* probes: series voltage injection from the driving side, current injection into the driven side
Vprn rn_gate rn_out dc 0 ac 0
Iprn 0 rn_gate dc 0 ac 0
Vprp rp_gate rp_out dc 0 ac 0
Iprp 0 rp_gate dc 0 ac 0
Vpst st_gate st_out dc 0 ac 0
Ipst 0 st_gate dc 0 ac 0
Vpap ap_gate ap_out dc 0 ac 0
Ipap 0 ap_gate dc 0 ac 0
Vpan an_gate an_out dc 0 ac 0
Ipan 0 an_gate dc 0 ac 0

* Y from 50 ohm, X into a DC current source and 3 pF, Z into 250 ohm to 0.9 V
Vsig ysrc 0 0.95
Rsig ysrc Y 50
Cxl X 0 3p
Ild X 0 0
Rzl Z zref 250
Vzref zref 0 0.9

.control
set num_threads=1
set loops = ( zn zp abp abn servo )
set vprobes = ( vprn vprp vpap vpan vpst )
set iprobes = ( iprn iprp ipap ipan ipst )
set drivers = ( rn_out rp_out ap_out an_out st_out )
set driven = ( rn_gate rp_gate ap_gate an_gate st_gate )
set figures = ( pm_zn_deg pm_zp_deg pm_abp_deg pm_abn_deg pm_servo_deg )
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
      ac dec 40 100 3g
      set vplot = $curplot
      alter $vprobe acmag = 0
      alter $iprobe acmag = 1
      ac dec 40 100 3g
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
