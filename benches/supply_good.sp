OttTileThermometer supply-good thresholds on a slow rail ramp

* rail up, hold, a dip to 1.8 V with 2 us edges, down
vrail rail_source 0 pwl(0 0 150u {vdd} 250u {vdd} 252u 1.8 262u 1.8 264u {vdd} 300u {vdd} 450u 0)
rrail rail_source vdda 100
crail vdda 0 1n
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* vcore follows the rail to 1.2 V, then dips to 0.5 V and recovers with good asserted
vcore_source core_source 0 pwl(0 0 50u 1.2 150u 1.2 200u 0.5 250u 1.2 416.7u 1.2 450u 0)
rcore core_source vcore 100

* cells, the comparator and shifter on their own meter
vmeter vdda vdda_sense 0
xbias vdda 0 nbias ott_bias
xgood vdda_sense 0 vref nbias good ott_supply_good
xshift vdda_sense vcore 0 vref nbias good sgood ott_level_shifter

* regulator on its own meter and output, there only for its gate stress
vmeter_ldo vdda vdda_ldo 0
xldo vdda_ldo 0 vref nbias vcore_ldo ott_ldo
xldo_load vcore_ldo 0 cparasitic C=1p

* synchroniser input and wire
xload sgood_n sgood vcore 0 sg13g2_inv_1
xwire sgood 0 cparasitic C=10f

.control
save all
* A 0.1 us largest step reads the trip to 2 mV of rail. With 0.5 us steps some mismatch runs stopped on a NaN
* while the level shifter switched.
tran 100n 450u 0 0.1u

* every node for the hv gate stress, from a run that reached its end
let tend = time[length(time) - 1]
if tend ge 449.9u
  set filetype=binary
  write hv_nodes.raw
end

let rise_v = -1
let fall_v = -1
let vcore_on_v = -1
let vcore_off_v = -1
let rail_ua = 1
let sense_ua = 1
let ldo_ua = -1
let sgood_dip = -1
* good swings from ground to its clamp, not to the rail, so its high is taken above 0.6 V
let good_level = v(good) - 0.6
let sgood_level = v(sgood) - 0.5*v(vcore)
meas tran rise_v find v(vdda) when good_level=0 rise=1
meas tran fall_v find v(vdda) when good_level=0 fall=last
meas tran vcore_off_v find v(vcore) when sgood_level=0 fall=1 td=160u
meas tran vcore_on_v find v(vcore) when sgood_level=0 rise=1 td=200u
meas tran rail_ua avg i(vrail) from=240u to=250u
meas tran sense_ua avg i(vmeter) from=240u to=250u
meas tran ldo_ua avg i(vmeter_ldo) from=240u to=250u
* sgood over the deepest part of the vcore dip, where vcore is under 0.85 V with good high
meas tran sgood_dip max v(sgood) from=175u to=225u
if rise_v gt 0
  echo "rise_v = $&rise_v"
end
if fall_v gt 0
  echo "fall_v = $&fall_v"
end
if rise_v gt 0 & fall_v gt 0
  let hysteresis_v = rise_v - fall_v
  echo "hysteresis_v = $&hysteresis_v"
end
if vcore_on_v gt 0
  echo "release_vcore_v = $&vcore_on_v"
end
if vcore_off_v gt 0
  echo "reset_vcore_v = $&vcore_off_v"
end
if vcore_on_v gt 0 & vcore_off_v gt 0
  let shifter_hysteresis_v = vcore_on_v - vcore_off_v
  echo "shifter_hysteresis_v = $&shifter_hysteresis_v"
end
if rail_ua lt 0 & ldo_ua gt 0
  let idd_rail_ua = -1e6*(rail_ua + ldo_ua)
  echo "idd_rail_ua = $&idd_rail_ua"
end
if sgood_dip ge 0
  echo "sgood_dip_v = $&sgood_dip"
end
if sense_ua gt 0
  let idd_good_ua = 1e6*sense_ua
  echo "idd_good_ua = $&idd_good_ua"
end
.endc

.end
