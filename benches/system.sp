OttTileThermometer system bench: rail step from 2.0 V, one fast conversion at the corner
.include ../cells/ott_top.spice

* rail, 2.0 V to the corner's rail in 0.5 us
vrail rail 0 pwl(0 2.0 0.2u 2.0 0.7u {vdd})
rrail rail vdda 1
vvss vssa 0 0

* bench reference
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k

* 10 MHz clock and digital inputs, 1.2 V drivers with 1 ns edges through 100 ohm
vclk clksrc 0 pulse(0 1.2 20n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 50n 0 51n 1.2)
rrst rstsrc rst_n 100
vstart startsrc 0 pwl(0 0 3.0u 0 3.001u 1.2)
rstart startsrc start 100
vrange range 0 0

* trim codes of the typical part
vrt0 rtrim0 0 {rtrim_b0*1.2}
vrt1 rtrim1 0 {rtrim_b1*1.2}
vrt2 rtrim2 0 {rtrim_b2*1.2}
vit0 itrim0 0 {itrim_b0*1.2}
vit1 itrim1 0 {itrim_b1*1.2}
vit2 itrim2 0 {itrim_b2*1.2}
vit3 itrim3 0 {itrim_b3*1.2}
.param rtrim_b0=1 rtrim_b1=1 rtrim_b2=0 itrim_b0=0 itrim_b1=0 itrim_b2=0 itrim_b3=1

xtop vdda vssa vref clk rst_n start range rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ done ready ott_top

* output loads, one standard-cell input each
ccnt0 count0 0 5f
ccnt1 count1 0 5f
ccnt2 count2 0 5f
ccnt3 count3 0 5f
ccnt4 count4 0 5f
ccnt5 count5 0 5f
ccnt6 count6 0 5f
ccnt7 count7 0 5f
ccnt8 count8 0 5f
ccnt9 count9 0 5f
ccnt10 count10 0 5f
ccnt11 count11 0 5f
ccnt12 count12 0 5f
ccnt13 count13 0 5f
ccnt14 count14 0 5f
cdone done 0 5f
cready ready 0 5f

.save v(start) v(done) v(ready) v(xtop.gate) v(xtop.osc) v(xtop.vcore) i(vrail)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
+ @n.xtop.xldo.xmpass.nsg13_hv_pmos[ids]
.control
tran 0.1n 11u

* conversion timing
meas tran tstart when v(start)=0.6 rise=1
meas tran tdone when v(done)=0.6 rise=1
meas tran tready when v(ready)=0.6 rise=1
meas tran tgate0 when v(xtop.gate)=0.6 rise=1
meas tran tgate1 when v(xtop.gate)=0.6 fall=1

* oscillator frequency inside the gate, over 400 periods
meas tran tosc0 when v(xtop.osc)=0.6 rise=20 td=$&tgate0
meas tran tosc1 when v(xtop.osc)=0.6 rise=420 td=$&tgate0

* supply currents while the gate is open
meas tran irail avg i(vrail) from=$&tgate0 to=$&tgate1
meas tran ipass avg @n.xtop.xldo.xmpass.nsg13_hv_pmos[ids] from=$&tgate0 to=$&tgate1
meas tran vcore_v avg v(xtop.vcore) from=$&tgate0 to=$&tgate1

* count bits after done
let tread = tdone + 100n
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran level find v(count$bit) at=$&tread
  let count = count + weight * (level gt 0.6)
  let weight = 2 * weight
end

* figures
let freq = 400 / (tosc1 - tosc0)
let expected = freq * 6.4u
let count_error = abs(count - expected)
let done_us = (tdone - tstart) * 1e6
let ready_us = tready * 1e6
let gate_us = (tgate1 - tgate0) * 1e6
let freq_mhz = freq / 1e6
let idd_ua = -irail * 1e6
let vcore_ua = abs(ipass) * 1e6
echo "count = $&count"
echo "expected_count = $&expected"
echo "count_error = $&count_error"
echo "done_us = $&done_us"
echo "ready_us = $&ready_us"
echo "gate_us = $&gate_us"
echo "freq_mhz = $&freq_mhz"
echo "idd_ua = $&idd_ua"
echo "vcore_ua = $&vcore_ua"
echo "vcore_v = $&vcore_v"
.endc
.end
