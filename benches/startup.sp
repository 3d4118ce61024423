OttTileThermometer start-up bench: 10 us rail ramp, 30 us settle, ring loaded by the counter
.include ../cells/ott_core.spice

* rail ramp from zero, vref valid throughout
vrail rail 0 pwl(0 0 1u 0 11u {vdd})
rrail rail vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k

* typical trim codes, counter gate held open
vrt0 rtrim0 0 1.2
vrt1 rtrim1 0 1.2
vrt2 rtrim2 0 0
vit0 itrim0 0 0
vit1 itrim1 0 0
vit2 itrim2 0 0
vit3 itrim3 0 1.2
vgate gatesrc 0 1.2
rgate gatesrc gate 100
vclear clearsrc 0 0
rclear clearsrc clear 100

xbias vdda 0 nbias ott_bias
xldo vdda 0 vref nbias vcore ott_ldo
xsg vdda 0 vref nbias good ott_supply_good
xls vdda vcore 0 good sgood ott_level_shifter
xcore vcore 0 sgood rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core
xcounter osc gate clear
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ vcore 0 ott_counter

.save v(vdda) v(vcore) v(sgood) v(xcore.r1top)
.control
tran 0.2n 41u

* reference current, read as the voltage across R1
meas tran ref_final avg v(xcore.r1top) from=39u to=41u
let ref_error = abs(v(xcore.r1top) / ref_final - 1)
meas tran tlast when ref_error=0.01 cross=last
let settle_us = (tlast - 11u) * 1e6
if settle_us < 0
  let settle_us = 0
end

* release and what follows it
meas tran trelease when v(sgood)=0.6 rise=1
meas tran ref_release find v(xcore.r1top) at=$&trelease
meas tran vcore_dip min v(vcore) from=$&trelease to=41u
meas tran vcore_peak max v(vcore)
let good = v(sgood) gt 0.6
let points = length(good)
let steps = good[1,points-1] - good[0,points-2]
let releases = mean(steps gt 0) * (points - 1)
let ref_error_release_pct = (ref_release / ref_final - 1) * 100
let release_us = trelease * 1e6

echo "settle_us = $&settle_us"
echo "release_us = $&release_us"
echo "releases = $&releases"
echo "ref_error_release_pct = $&ref_error_release_pct"
echo "vcore_peak_v = $&vcore_peak"
echo "vcore_min_release_v = $&vcore_dip"
.endc
.end
