OttTileThermometer convert bench: rail up, logic brought to just before ready, one fast conversion
.include ../cells/ott_sensor.spice

* rail and reference already up
vrail rail 0 {vdd}
rrail rail vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k

* 10 MHz clock and digital inputs, 1.2 V drivers with 1 ns edges through 100 ohm
vclk clksrc 0 pulse(0 1.2 25n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 0.2u 0 0.201u 1.2)
rrst rstsrc rst_n 100
vrange rangesrc 0 0
rrange rangesrc range 100

* trim codes of the record that the reading uses
.include typical_trim.sp

* the analog part of ott_sensor, with ott_gate_sync in Icarus as in the system bench
xsensor vdda 0 vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en vcore sgood osc ott_analog

* synchroniser, control and counter under Icarus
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
.model ott_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ott_convert.vvp"]
ain [clk rst_n sgood start range osc] [clk_d rst_n_d sgood_d start_d range_d osc_d] to_logic
alogic [clk_d rst_n_d sgood_d start_d range_d osc_d]
+ [gate_d ring_en_d ready_d done_d
+  count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d] ott_logic
aout [gate_d ring_en_d ready_d done_d] [gate ring_en_drive ready done] from_logic

* firmware: a fast conversion starts 300 ns after ready is seen
.model firmware_delay d_buffer rise_delay=300n fall_delay=1n
afirmware ready_d start_firmware_d firmware_delay
afirmware_out [start_firmware_d] [start_drive] from_logic
rstart start_drive start 100
rring_en ring_en_drive ring_en 2k
acount [count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+  count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [count14 count13 count12 count11 count10 count9 count8 count7
+  count6 count5 count4 count3 count2 count1 count0] from_logic

cgate gate 0 5f
cdone done 0 5f
cready ready 0 5f

.control
save v(vcore) v(sgood) v(ring_en) v(gate) v(start) v(ready) v(done) v(osc)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
* Step cap and xtrtol as in the system bench, so the two read alike.
set xtrtol=7
tran 20n 9.2u 0 1n

meas tran tready when v(ready)=0.6 rise=1
meas tran tstart when v(start)=0.6 rise=1
meas tran tgate0 when v(gate)=0.6 rise=1
meas tran tgate1 when v(gate)=0.6 fall=1
meas tran tdone when v(done)=0.6 rise=1
let osc_from = tgate0 + 0.5u
meas tran tosc0 when v(osc)=0.6 rise=1 td=$&osc_from
meas tran tosc1 when v(osc)=0.6 rise=201 td=$&osc_from

* count after done
* count and weight start from tread, so a missing done leaves no count at all rather than a zero.
let tread = tdone + 100n
let count = 0 * tread
let weight = 1 + 0 * tread
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran level find v(count$bit) at=$&tread
  let count = count + weight * (level gt 0.6)
  let weight = 2 * weight
end

let freq = 200 / (tosc1 - tosc0)
let expected_count = freq * 6.4u
let count_error = abs(count - expected_count)
let freq_mhz = freq / 1e6
let ready_us = tready * 1e6
let done_us = (tdone - tstart) * 1e6
echo "count = $&count"
echo "expected_count = $&expected_count"
echo "count_error = $&count_error"
echo "freq_mhz = $&freq_mhz"
echo "ready_us = $&ready_us"
echo "done_us = $&done_us"
.endc
.end
