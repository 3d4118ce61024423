OttTileThermometer logic pins: mapped ott_gate_sync against the kit's cell SPICE

* 1.2 V logic supply
vsupply supply 0 1.2
rsupply supply vcore 1
csupply vcore 0 10p

* 100 MHz oscillator stand-in, rising edges at 2 + 10k ns
vosc oscsrc 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
rosc oscsrc osc 200

* gate open from 33 to 133 ns and again from 183 ns
* clear high until 10 ns and again from 234 ns, while the second gate is open
vgate gatesrc 0 pwl(0 0 33n 0 33.1n 1.2 133n 1.2 133.1n 0 183n 0 183.1n 1.2)
rgate gatesrc gate 200
vclear clearsrc 0 pwl(0 1.2 10n 1.2 10.1n 0 234n 0 234.1n 1.2)
rclear clearsrc clear 200

xdut osc gate clear gclk vcore 0 ott_gate_sync
xload gclk_b gclk vcore 0 sg13g2_inv_1
cload gclk_b 0 2f

.control
save v(gclk) v(gclk_b) v(osc)
tran 10p 260n 0 20p

* Expected from the function: ten gclk pulses for the first gate, two osc
* periods late (first at 62 ns), and three for the second before clear.
meas tran first_rise when v(gclk)=0.6 rise=1
meas tran closed_max max v(gclk) from=0 to=55n
meas tran load_min min v(gclk_b) from=64n to=65n

let high = v(gclk) gt 0.6
let points = length(high)
let stamp = time[1,points-1]
let rising = high[1,points-1] gt high[0,points-2]
let first_window = stamp lt 175n
let first_pulses = mean(rising * first_window) * (points - 1)
let second_pulses = mean(rising * (1 - first_window)) * (points - 1)

let first_rise_ns = first_rise * 1e9
let closed_max_v = closed_max
let timing_ok = abs(first_rise_ns - 62) lt 1
let counts_ok = (first_pulses eq 10) * (second_pulses eq 3)
let levels_ok = (closed_max lt 0.1) * (load_min lt 0.1)
let pins_ok = timing_ok * counts_ok * levels_ok
echo "first_rise_ns = $&first_rise_ns"
echo "first_pulses = $&first_pulses"
echo "second_pulses = $&second_pulses"
echo "closed_max_v = $&closed_max_v"
echo "pins_ok = $&pins_ok"
.endc
.end
