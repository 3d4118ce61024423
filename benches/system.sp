OttTileThermometer system bench: 10 us rail ramp, power-up sequence, one fast conversion
.include ../cells/ott_sensor.spice

* rail, 0 V to the corner's rail in 10 us
vrail rail 0 pwl(0 0 0.5u 0 10.5u {vdd})
rrail rail vdda 1

* bench reference, valid before the rail passes 2 V
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k

* 10 MHz clock and digital inputs, 1.2 V drivers with 1 ns edges through 100 ohm
vclk clksrc 0 pulse(0 1.2 25n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 1u 0 1.001u 1.2)
rrst rstsrc rst_n 100
vrange rangesrc 0 0
rrange rangesrc range 100

* trim codes of the record that make convert reads with
.include typical_trim.sp

xsensor vdda 0 vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en vcore sgood osc ott_analog

* ott_gate_sync, ott_counter and ott_control under Icarus
* The synchroniser's flops and clock gate as transistors stopped this bench 2 to 8 us after the ring started at
* every corner (doc/failures.rst), so they run as mapped gates here and as transistors in the supply bench.
* Inputs are loaded as the mapped cells load them (one flop clock or gate input, about 3 fF, and osc's three).
* Outputs leave through cell-like edges and a 2 kohm drive into the wire.
cload_clk clk 0 3f
cload_rst rst_n 0 3f
cload_sgood sgood 0 3f
cload_start start 0 3f
cload_range range 0 3f
cload_osc osc 0 8.4f
* ott_gate_sync's own draw from vcore, which its Icarus model leaves out: 2.73 uA with osc at 61.5 MHz and
* 3.57 uA while it gates (its transistor cells on a 1.2 V source at typical, 2026-12-24)
bsync vcore 0 i = 2.73u * (1 + tanh((v(ring_en) - 0.6) / 0.05)) / 2 + 0.84u * (1 + tanh((v(gate) - 0.6) / 0.05)) / 2
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
.model ott_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ott_system.vvp"]
ain [clk rst_n sgood start range osc] [clk_d rst_n_d sgood_d start_d range_d osc_d] to_logic
alogic [clk_d rst_n_d sgood_d start_d range_d osc_d]
+ [gate_d clear_d ring_en_d ready_d done_d
+  count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d] ott_logic
aout [gate_d clear_d ring_en_d ready_d done_d] [gate_drive clear_drive ring_en_drive ready done] from_logic

* firmware: a fast conversion starts 300 ns after ready is seen
.model firmware_delay d_buffer rise_delay=300n fall_delay=1n
afirmware ready_d start_firmware_d firmware_delay
afirmware_out [start_firmware_d] [start_drive] from_logic
rstart start_drive start 100
rgate gate_drive gate 2k
rclear clear_drive clear 2k
cwire_gate gate 0 10f
cwire_clear clear 0 10f
rring_en ring_en_drive ring_en 2k
acount [count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [count14 count13 count12 count11 count10 count9 count8 count7
+  count6 count5 count4 count3 count2 count1 count0] from_logic

* output loads, one standard-cell input each
cdone done 0 5f
cready ready 0 5f

.control
save v(vdda) v(vcore) v(sgood) v(ring_en) v(gate) v(start) v(ready) v(done) v(osc)
+ v(xsensor.xcore.r1top) i(vrail)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
* The free step stalled 0.3 us after the ring started ('timestep too small'), so the step is capped at 1 ns.
* ngspice drops trtol to 1 when a circuit holds XSPICE devices; xtrtol keeps the default of 7, as in the other benches.
set xtrtol=7
tran 20n 51u 0 1n

* power-up sequence
meas tran tsgood when v(sgood)=0.6 rise=1
meas tran tring when v(ring_en)=0.6 rise=1
meas tran tready when v(ready)=0.6 rise=1
meas tran vcore_peak max v(vcore)
let good = v(sgood) gt 0.6
let points = length(good)
let releases = mean(good[1,points-1] gt good[0,points-2]) * (points - 1)

* ring start load step
let ring_before = tring - 1u
let ring_after = tring + 3u
meas tran vcore_before avg v(vcore) from=$&ring_before to=$&tring
meas tran vcore_low min v(vcore) from=$&tring to=$&ring_after

* conversion
meas tran tstart when v(start)=0.6 rise=1
meas tran tgate0 when v(gate)=0.6 rise=1
meas tran tgate1 when v(gate)=0.6 fall=1
meas tran tdone when v(done)=0.6 rise=1
let osc_from = tgate0 + 0.5u
meas tran tosc0 when v(osc)=0.6 rise=1 td=$&osc_from
meas tran tosc1 when v(osc)=0.6 rise=201 td=$&osc_from
meas tran rail_avg avg i(vrail) from=$&tgate0 to=$&tgate1

* reference at ready and at the end of the first conversion, as the voltage across R1
let ready_from = tready - 0.2u
let end_from = tgate1 - 0.2u
meas tran ref_ready avg v(xsensor.xcore.r1top) from=$&ready_from to=$&tready
meas tran ref_end avg v(xsensor.xcore.r1top) from=$&end_from to=$&tgate1

* count after done
let tread = tdone + 100n
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran level find v(count$bit) at=$&tread
  let count = count + weight * (level gt 0.6)
  let weight = 2 * weight
end

* figures
let freq = 200 / (tosc1 - tosc0)
let expected_count = freq * 6.4u
let count_error = abs(count - expected_count)
let done_us = (tdone - tstart) * 1e6
let sgood_us = tsgood * 1e6
let ring_en_cycles = (tring - tsgood) / 100n
let ready_cycles = (tready - tsgood) / 100n
let freq_mhz = freq / 1e6
let rail_ua = -rail_avg * 1e6
let vcore_peak_v = vcore_peak
let vcore_dip_v = vcore_before - vcore_low
let ref_drift_pct = abs(ref_ready / ref_end - 1) * 100
echo "count = $&count"
echo "expected_count = $&expected_count"
echo "count_error = $&count_error"
echo "done_us = $&done_us"
echo "freq_mhz = $&freq_mhz"
echo "sgood_us = $&sgood_us"
echo "ring_en_cycles = $&ring_en_cycles"
echo "ready_cycles = $&ready_cycles"
echo "releases = $&releases"
echo "vcore_peak_v = $&vcore_peak_v"
echo "vcore_dip_v = $&vcore_dip_v"
echo "ref_drift_pct = $&ref_drift_pct"
echo "rail_ua = $&rail_ua"
.endc
.end
