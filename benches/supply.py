"""Supply bench: rail current while converting, with the logic as the kit cells' transistors.

The counter and the control logic run on a stiff 1.2 V vcore; the regulator passes their vcore current from the
rail, so it is added to the rail current of the analog run. With the sign-off tolerances ngspice stops on the kit's
flops with 'timestep too small' (doc/failures.rst). The counter run takes reltol 5e-3, vntol 50 uV, abstol 10 pA,
a 100 Gohm shunt on every node and a 50 ps largest step, which is ample for an average current; the control run
takes KLU and trapezoidal steps. The control run starts four clk cycles before ready, its flops preset by .ic to
the state that the hold-off leaves, because 320 cycles of the transistor logic cost over an hour.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ott_thermometer.figures import need, parse  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COUNT_BITS = " ".join(f"count{bit}" for bit in range(15))

ANALOG = """\
* supply run 1: analog macro and ott_gate_sync, regulator from the rail
.include {header}
.include {netlist}
.include {root}/cells/ott_sensor.spice

vrail rail 0 pwl(0 0 0.5u 0 10.5u {{vdd}})
rrail rail vdda 1
vrefsrc refsrc 0 {{vref}}
rref refsrc vref 1k
{trim}
{drive}
xsensor vdda 0 vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en gate clear
+ vcore sgood gclk ott_sensor

* counter's first clock pin and the wire to it
cload_gclk gclk 0 5f
cload_sgood sgood 0 3f

.control
save v(gclk) i(vrail)
* The free step stalled a few edges after the ring started ('timestep too small' at vdda), so the step is capped.
tran 50n {stop} 0 0.25n
meas tran rail_avg avg i(vrail) from={gate_open} to={gate_close}
let analog_ua = -rail_avg * 1e6
echo "analog_ua = $&analog_ua"
.endc
.end
"""

COUNTER = """\
* supply run 2: core, ott_gate_sync and ott_counter on a stiff 1.2 V vcore
.include {header}
.include {netlist}
.include {root}/cells/ott_core.spice

* see the module's note on these tolerances and the 50 ps step
.option reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11
vcore_src vcore 0 1.2
vcounter_src vcounter 0 1.2
{trim}
{drive}
xcore vcore 0 ring_en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core
xgate_sync osc gate clear gclk vcore 0 ott_gate_sync
xcounter gclk clear {count_bits} vcounter 0 ott_counter
cwire_osc osc 0 10f
cwire_clear clear 0 60f
cwire_gate gate 0 15f

.control
save v(gclk) i(vcounter_src) {count_saves}
tran 50n {stop} 0 0.05n
meas tran counter_avg avg i(vcounter_src) from={gate_open} to={gate_close}
let clock = v(gclk) gt 0.6
let points = length(clock)
let gated_edges = mean(clock[1,points-1] gt clock[0,points-2]) * (points - 1)
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran level find v(count$bit) at={read}
  let count = count + weight * (level gt 0.6)
  let weight = 2 * weight
end
let counter_ua = -counter_avg * 1e6
echo "counter_ua = $&counter_ua"
echo "gated_edges = $&gated_edges"
echo "count = $&count"
.endc
.end
"""

TRIM = """
* trim record of the typical part (rtrim 4, itrim 4)
vrt0 rtrim0 0 0
vrt1 rtrim1 0 0
vrt2 rtrim2 0 1.2
vit0 itrim0 0 0
vit1 itrim1 0 0
vit2 itrim2 0 1.2
vit3 itrim3 0 0
"""

# ring_en, clear and gate as ott_control drives them, with shortened waits
DRIVE = """
vring ringsrc 0 pwl(0 0 {ring_on} 0 {ring_on_edge} 1.2)
rring ringsrc ring_en 2k
vclear clearsrc 0 pwl(0 1.2 {gate_open} 1.2 {gate_open_edge} 0)
rclear clearsrc clear 2k
vgate gatesrc 0 pwl(0 0 {gate_open} 0 {gate_open_edge} 1.2 {gate_close} 1.2 {gate_close_edge} 0)
rgate gatesrc gate 2k
"""

CONTROL = """\
* supply run 3: ott_control alone on a stiff 1.2 V vcore, from the hold-off count {holdoff}
.include {header}
.include {netlist}
* KLU and trapezoidal steps: with Sparse, gear or reltol 1e-3 this run stops with 'timestep too small'
.option klu method=trap

vcore_src vcore 0 1.2

vclk clksrc 0 pulse(0 1.2 25n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 1.2
rrst rstsrc rst_n 100
vsgood sgoodsrc 0 1.2
rsgood sgoodsrc sgood 2k
vstart startsrc 0 pwl(0 0 0.8u 0 0.801u 1.2)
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

* flop states just after reset, hold-off counter advanced: slave node net5 is Q, master net4 and net6 agree
{states}

.control
save v(gate) v(ready) v(done) v(ring_en) i(vcore_src)
tran 50n 8.3u 0 3n
meas tran tready when v(ready)=0.6 rise=1
meas tran tgate0 when v(gate)=0.6 rise=1
meas tran tgate1 when v(gate)=0.6 fall=1
meas tran tdone when v(done)=0.6 rise=1
meas tran ring_level find v(ring_en) at=0.1u
meas tran core_avg avg i(vcore_src) from=$&tgate0 to=$&tgate1
let idle_from = tready + 0.1u
meas tran idle_avg avg i(vcore_src) from=$&idle_from to=0.8u
let control_ua = -core_avg * 1e6
let control_idle_ua = -idle_avg * 1e6
let control_done_us = (tdone - 0.8u) * 1e6
let control_gate_cycles = (tgate1 - tgate0) / 100n
echo "control_ua = $&control_ua"
echo "control_idle_ua = $&control_idle_ua"
echo "control_done_us = $&control_done_us"
echo "control_gate_cycles = $&control_gate_cycles"
echo "control_ring_level = $&ring_level"
.endc
.end
"""

# hold-off count at the start of run 3, four clk cycles before ready
HOLDOFF = 314


def flop_states(netlist):
    """.ic lines for every flop of ott_control: the reset state, with the hold-off counter and ring_en advanced."""
    high = {"reset_sync_0_", "reset_n", "ring_en"}
    high |= {f"holdoff_{bit}_" for bit in range(9) if HOLDOFF >> bit & 1}
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", "ott_control"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[-1] == "sg13g2_dfrbpq_1":
            level = 1.2 if words[1] in high else 0.0
            node = f"xcontrol.{words[0].lower()}"
            lines.append(f".ic v({node}.net5)={level:g} v({node}.net4)={level:g} v({node}.net6)={1.2 - level:g}")
    if len(lines) < 30:
        sys.exit(f"found {len(lines)} flops of ott_control in {netlist}")
    return "\n".join(lines)


def timeline(ring_on, gate_open, gate_close):
    edge = 0.2e-9
    times = dict(ring_on=ring_on, ring_on_edge=ring_on + edge, gate_open=gate_open, gate_open_edge=gate_open + edge,
                 gate_close=gate_close, gate_close_edge=gate_close + edge, read=gate_close + 0.3e-6,
                 stop=gate_close + 0.4e-6)
    return {name: f"{value * 1e6:.4f}u" for name, value in times.items()}


def failure(text):
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or "aborted" in line.lower()]


def run_all(folder, decks):
    """Run the decks side by side; the first run that fails stops the others."""
    jobs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    texts = {}
    while len(texts) < len(jobs):
        time.sleep(2)
        for name, (process, log) in jobs.items():
            if name in texts or process.poll() is None:
                continue
            log.close()
            texts[name] = (folder / f"{name}.log").read_text()
            bad = failure(texts[name])
            if process.returncode != 0 or bad:
                for other, _ in jobs.values():
                    if other.poll() is None:
                        other.kill()
                sys.exit(f"supply run {name} failed: {bad[:3] or process.returncode}")
    return {name: parse(text) for name, text in texts.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                  count_bits=COUNT_BITS, count_saves=" ".join(f"v({bit})" for bit in COUNT_BITS.split()))

    # the rail run waits for the ramp and the reference, the stiff-vcore runs need not
    decks = {}
    for name, template, times in (("analog", ANALOG, timeline(20e-6, 21.5e-6, 22.5e-6)),
                                  ("counter", COUNTER, timeline(0.3e-6, 0.6e-6, 1.2e-6))):
        fields = dict(common, **times)
        fields.update(trim=TRIM, drive=DRIVE.format(**times))
        decks[name] = template.format(**fields)
    decks["control"] = CONTROL.format(holdoff=HOLDOFF, states=flop_states(common["netlist"]), **common)
    figures = run_all(folder, decks)

    analog_ua, = need(figures["analog"], "analog_ua")
    counter_ua, gated_edges, count = need(figures["counter"], "counter_ua", "gated_edges", "count")
    control_ua, ring_level, gate_cycles = need(figures["control"], "control_ua", "control_ring_level",
                                               "control_gate_cycles")
    if ring_level < 0.6:
        sys.exit("ott_control did not keep its preset state: ring_en is low")
    if abs(gate_cycles - 64) > 0.5:
        sys.exit(f"ott_control held the gate {gate_cycles:.2f} clk cycles, not 64")
    if gated_edges < 20:
        sys.exit(f"the clock gate passed only {gated_edges:.0f} edges, so the counter did not run")

    print(f"analog_ua = {analog_ua:.3f}")
    print(f"counter_ua = {counter_ua:.3f}")
    for name in ("control_ua", "control_idle_ua", "control_done_us", "control_gate_cycles"):
        print(f"{name} = {need(figures['control'], name)[0]:.4g}")
    print(f"gated_edges = {gated_edges:.0f}")
    print(f"count = {count:.0f}")
    print(f"counter_error = {abs(count - gated_edges):.0f}")
    print(f"idd_ua = {analog_ua + counter_ua + control_ua:.3f}")


if __name__ == "__main__":
    main()
