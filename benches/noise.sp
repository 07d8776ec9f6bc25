Alconvey noise: voltage noise at X referred to Y, Y from 50 ohm, X into 1 kohm, Z held
.include cells/alconvey.spice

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

* Y at 0.95 V from 50 ohm (its own 0.9 nV/rtHz is in the figure), X into 1 kohm to 0.95 V,
* Z held at 0.9 V by a source
Vsig ysrc 0 0.95 ac 1
Rsig ysrc Y 50
Rxl X xref 1k
Vxref xref 0 0.95
Vzref Z 0 0.9

Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
* the sparse solver KLU gives wrong noise, so this deck never selects it
noise v(x) vsig dec 20 1k 10meg
setplot noise1
let vn = inoise_spectrum*1e9
wrdata noise_curve.dat vn
* input-referred density at three frequencies, interpolated in log frequency on the 20-a-decade grid
let f = frequency
let lf = log10(f)
foreach spot 3 5 6
  let i = 0
  let found = 0
  while i lt length(f) - 1
    if (lf[i] le $spot) & (lf[i+1] ge $spot)
      let w = ($spot - lf[i])/(lf[i+1] - lf[i])
      let val = 10^((1 - w)*log10(vn[i]) + w*log10(vn[i+1]))
      let found = 1
      break
    end
    let i = i + 1
  end
  if found
    if $spot eq 3
      echo "vn_1k_nv = $&val"
    end
    if $spot eq 5
      echo "vn_100k_nv = $&val"
    end
    if $spot eq 6
      echo "vn_1meg_nv = $&val"
    end
  end
end
setplot noise2
let vn_int_uv = inoise_total*1e6
echo "vn_int_uv = $&vn_int_uv"
.endc
.end
