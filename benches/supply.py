"""Supply bench: rail current while converting, with the logic as the kit cells' transistors.

Two transistor runs side by side. The first has the analog macro, ott_gate_sync and ott_counter, with the
bench holding ring_en, clear and gate as ott_control does. The second has ott_control alone on a vcore source,
from reset through one fast conversion. The regulator passes the control's vcore current from the rail, so
the two currents add.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ott_thermometer.figures import need, parse  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COUNT_BITS = " ".join(f"count{bit}" for bit in range(15))

ANALOG = """\
* supply run 1: analog macro, ott_gate_sync and ott_counter
.include {header}
.include {netlist}
.include {root}/cells/ott_sensor.spice

vrail rail 0 pwl(0 0 0.5u 0 10.5u {{vdd}})
rrail rail vdda 1
vrefsrc refsrc 0 {{vref}}
rref refsrc vref 1k

* typical trim codes
vrt0 rtrim0 0 1.2
vrt1 rtrim1 0 1.2
vrt2 rtrim2 0 0
vit0 itrim0 0 0
vit1 itrim1 0 0
vit2 itrim2 0 0
vit3 itrim3 0 1.2

* ring_en, clear and gate as ott_control drives them, shortened waits
* The ring starts once the reference has settled, the clear falls with the gate as the accepting edge
* leaves it, and the gate stays open 1 us, so the counter's current is read without a whole conversion.
vring ringsrc 0 pwl(0 0 20u 0 20.0002u 1.2)
rring ringsrc ring_en 2k
vclear clearsrc 0 pwl(0 1.2 21.5u 1.2 21.5002u 0)
rclear clearsrc clear 2k
vgate gatesrc 0 pwl(0 0 21.5u 0 21.5002u 1.2 22.5u 1.2 22.5002u 0)
rgate gatesrc gate 2k

xsensor vdda 0 vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en gate clear
+ vcore sgood gclk ott_sensor
xcounter gclk clear {count_bits} vcore 0 ott_counter
cload_sgood sgood 0 3f

.control
save v(gclk) v(sgood) i(vrail) {count_saves}
tran 50n 22.9u
meas tran rail_avg avg i(vrail) from=21.5u to=22.5u
let clock = v(gclk) gt 0.6
let points = length(clock)
let gated_edges = mean(clock[1,points-1] gt clock[0,points-2]) * (points - 1)
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran level find v(count$bit) at=22.85u
  let count = count + weight * (level gt 0.6)
  let weight = 2 * weight
end
let analog_ua = -rail_avg * 1e6
echo "analog_ua = $&analog_ua"
echo "gated_edges = $&gated_edges"
echo "count = $&count"
.endc
.end
"""

CONTROL = """\
* supply run 2: ott_control alone on vcore
.include {header}
.include {netlist}

vcore_src coresrc 0 1.2
rcore coresrc vcore 1

vclk clksrc 0 pulse(0 1.2 25n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 0.5u 0 0.501u 1.2)
rrst rstsrc rst_n 100
vsgood sgoodsrc 0 pwl(0 0 1u 0 1.001u 1.2)
rsgood sgoodsrc sgood 2k
vstart startsrc 0 pwl(0 0 34u 0 34.001u 1.2)
rstart startsrc start 100
vrange rangesrc 0 0
rrange rangesrc range 100

xcontrol clk rst_n sgood start range gate clear ring_en ready done vcore 0 ott_control

* loads: gate synchroniser input, every counter reset pin, ring enable, wires
cgate gate 0 15f
cclear clear 0 60f
cring ring_en 0 15f
cready ready 0 5f
cdone done 0 5f

.control
save v(gate) v(ready) v(done) v(ring_en) i(vcore_src)
tran 50n 42u
meas tran tring when v(ring_en)=0.6 rise=1
meas tran tready when v(ready)=0.6 rise=1
meas tran tgate0 when v(gate)=0.6 rise=1
meas tran tgate1 when v(gate)=0.6 fall=1
meas tran tdone when v(done)=0.6 rise=1
meas tran core_avg avg i(vcore_src) from=$&tgate0 to=$&tgate1
let idle_from = tready + 1u
meas tran idle_avg avg i(vcore_src) from=$&idle_from to=33.9u
let control_ua = -core_avg * 1e6
let control_idle_ua = -idle_avg * 1e6
let control_done_us = (tdone - 34u) * 1e6
let control_ring_en_us = tring * 1e6
let control_ready_us = tready * 1e6
echo "control_ua = $&control_ua"
echo "control_idle_ua = $&control_idle_ua"
echo "control_done_us = $&control_done_us"
echo "control_ring_en_us = $&control_ring_en_us"
echo "control_ready_us = $&control_ready_us"
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                  count_bits=COUNT_BITS, count_saves=" ".join(f"v({bit})" for bit in COUNT_BITS.split()))
    runs = {"analog": ANALOG, "control": CONTROL}

    jobs = {}
    for name, template in runs.items():
        deck = folder / f"{name}.sp"
        deck.write_text(template.format(**fields))
        log = open(folder / f"{name}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)

    texts = {}
    for name, (process, log) in jobs.items():
        process.wait()
        log.close()
        texts[name] = (folder / f"{name}.log").read_text()
        bad = [line for line in texts[name].splitlines() if line.lower().startswith(("error", "fatal"))]
        if process.returncode != 0 or bad:
            sys.exit(f"supply run {name} failed: {bad[:3] or process.returncode}")

    analog_ua, gated_edges, count = need(parse(texts["analog"]), "analog_ua", "gated_edges", "count")
    control = parse(texts["control"])
    control_ua, = need(control, "control_ua")
    if gated_edges < 20:
        sys.exit(f"the clock gate passed only {gated_edges:.0f} edges, so the counter did not run")

    print(f"analog_ua = {analog_ua:.3f}")
    for name in ("control_ua", "control_idle_ua", "control_done_us", "control_ring_en_us", "control_ready_us"):
        print(f"{name} = {need(control, name)[0]:.4g}")
    print(f"gated_edges = {gated_edges:.0f}")
    print(f"count = {count:.0f}")
    print(f"counter_error = {abs(count - gated_edges):.0f}")
    print(f"idd_ua = {analog_ua + control_ua:.3f}")


if __name__ == "__main__":
    main()
