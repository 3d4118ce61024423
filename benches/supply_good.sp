OttTileThermometer supply-good thresholds on a slow rail ramp

* rail up, hold, down
vrail rail_source 0 pwl(0 0 150u 3.6 250u 3.6 400u 0)
rrail rail_source vdda 100
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* core supply
* vcore follows the rail to 1.2 V, then dips to 0.5 V and recovers while the rail is high,
* which crosses both level shifter thresholds with good asserted.
vcore_source core_source 0 pwl(0 0 50u 1.2 150u 1.2 200u 0.5 250u 1.2 366.7u 1.2 400u 0)
rcore core_source vcore 100

* cells
xbias vdda 0 nbias ott_bias
xgood vdda 0 vref nbias good ott_supply_good
xshift vdda vcore 0 good sgood ott_level_shifter

* standard-cell load
xload sgood_n sgood vcore 0 sg13g2_inv_1
xwire sgood 0 cparasitic C=2f

.control
set noaskquit
save v(vdda) v(vcore) v(good) v(sgood) i(vrail) i(vcore_source)
tran 100n 400u
let good_level = v(good) - 0.5*v(vdda)
let sgood_level = v(sgood) - 0.5*v(vcore)
meas tran rise_v find v(vdda) when good_level=0 rise=last
meas tran fall_v find v(vdda) when good_level=0 fall=last
meas tran release_v find v(vdda) when sgood_level=0 rise=1 td=100u
meas tran vcore_off_v find v(vcore) when sgood_level=0 fall=1 td=160u
meas tran vcore_on_v find v(vcore) when sgood_level=0 rise=1 td=160u
meas tran rail_ua avg i(vrail) from=140u to=150u
meas tran core_ua avg i(vcore_source) from=140u to=150u
if length(rise_v) > 0 & length(fall_v) > 0
  let hysteresis_v = rise_v - fall_v
  print rise_v fall_v hysteresis_v
end
if length(vcore_off_v) > 0 & length(vcore_on_v) > 0
  let vcore_hysteresis_v = vcore_on_v - vcore_off_v
  print vcore_on_v vcore_off_v vcore_hysteresis_v
end
if length(rail_ua) > 0 & length(core_ua) > 0
  let idd_rail_ua = -1e6*rail_ua
  let idd_core_ua = -1e6*core_ua
  print idd_rail_ua idd_core_ua
end
.endc

.end
