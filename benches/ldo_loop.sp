OttTileThermometer regulator loop gain with the ring stopped and running, and line regulation
.include ../cells/ott_core.spice

* rail and reference
vrail rail_source 0 {vdd}
rrail rail_source vdda 10
vvref vref_source 0 {vref}
rvref vref_source vref 10k
cvref vref 0 1p

* regulator and bias
xbias vdda 0 nbias ott_bias
xldo vdda 0 vref nbias vcore ott_ldo

* Hint the operating point because the self-biased source makes gmin stepping fail.
.nodeset v(nbias)=0.8 v(vcore)=1.2

* loop break
* The source sits across the regulator's internal feedback tap resistor, so it is
* in series with the amplifier's feedback input. Loop gain is -v(vcore)/v(xldo.feedback).
.param tone_amp=0 tone_freq=1e6
vloop xldo.feedback vcore dc 0 ac 1 sin(0 {tone_amp} {tone_freq})

* trim codes of the typical record
.include typical_trim.sp

* conversion controls
* Clear is high at the operating point, so every flop starts reset. The gate stays
* closed, which is the macro's state between conversions.
.param ring_start=4u clear_end=0.5u
ven ensrc 0 pulse(0 1.2 {ring_start} 1n 1n 1 2)
ren ensrc ring_en 1k
vgate gatesrc 0 0
rgate gatesrc gate 1k
vclear clearsrc 0 pulse(1.2 0 {clear_end} 1n 1n 1 2)
rclear clearsrc clear 1k

* core and logic on vcore through a current probe
vsense vcore vload 0
xcore vload 0 ring_en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core
xgate_sync osc gate clear gclk vload 0 ott_gate_sync
xgclk_wire gclk 0 cparasitic C=5f

* The counter is left out of the tone runs. With the gate closed its flops only
* leak, but ngspice evaluates all 638 devices at every time point of the ring,
* which costs six times the rest of the deck.
.param with_counter=1
.if (with_counter == 1)
xcounter gclk clear count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 vload 0 ott_counter
.endif

* extra sink for the heavy case
.param iload=0
iload_ref 0 load_bias {iload}
xload_ref load_bias load_bias 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* Holds the diode at ground in the light case, where it carries no current and its node
* would rest on leakage alone. It takes 0.1 uA of the 60 uA in the heavy case.
rload_ref load_bias 0 10meg
xload vcore load_bias 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* The 60 uA reference into the unbiased diode throws the first Newton step to NaN, and at slow the
* gmin and source steps then fail, so the operating point is hinted.
.nodeset v(load_bias)=0.8
xwire vcore 0 cparasitic C=50f

.save v(vcore) v(xldo.feedback) i(vsense) v(osc)

.control
set noaskquit

* ring stopped, light load
op
let core_stopped_ua = 1e6*i(vsense)
let osc_stopped_v = v(osc)
print core_stopped_ua osc_stopped_v

ac dec 40 1 1g
set ac_light = $curplot
let gain = -v(vcore)/v(xldo.feedback)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac ugf_light when gain_db=0 cross=1
meas ac phase_light find gain_phase at=ugf_light

dc vrail 2.7 3.65 0.05
set dc_light = $curplot
meas dc vcore_low_light find v(vcore) at=2.7
meas dc vcore_high_light find v(vcore) at=3.6
let shift_light = 1e3*abs(vcore_high_light - vcore_low_light)

* ring stopped, heavy load
alterparam iload=60u
reset
ac dec 40 1 1g
set ac_heavy = $curplot
let gain = -v(vcore)/v(xldo.feedback)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac ugf_heavy when gain_db=0 cross=1
meas ac phase_heavy find gain_phase at=ugf_heavy
let margin_heavy = 180 + phase_heavy

dc vrail 2.7 3.65 0.05
set dc_heavy = $curplot
meas dc vcore_low_heavy find v(vcore) at=2.7
meas dc vcore_high_heavy find v(vcore) at=3.6
let shift_heavy = 1e3*abs(vcore_high_heavy - vcore_low_heavy)

* stopped figures
setplot $ac_light
let margin_light = 180 + phase_light
let margin_heavy = {$ac_heavy}.margin_heavy
let margin_stopped_deg = min(margin_light, margin_heavy)
let crossover_stopped_mhz = ugf_light/1e6
let crossover_heavy_mhz = {$ac_heavy}.ugf_heavy/1e6
print margin_light margin_heavy margin_stopped_deg crossover_stopped_mhz crossover_heavy_mhz
let shift_light = {$dc_light}.shift_light
let shift_heavy = {$dc_heavy}.shift_heavy
let line_shift_mv = max(shift_light, shift_heavy)
print shift_light shift_heavy line_shift_mv

* tone timing
* The tone is one whole period at the light-load crossover, rounded to whole
* nanoseconds so that the 1 ns grid holds exactly one period. It starts at t=0
* and settles with the ring stopped. The last period before the ring starts is
* read as a check against the AC curve, and the period read with the ring running
* starts 1.3 us after ring_en, when the start response has decayed below 1 %.
let period = 1e-9*nint(1e9/ugf_light)
let tone_freq = 1/period
let settle = 1.5e-6
let recovery = 1.3e-6
let ring_start = settle + period
let check_start = settle
let read_start = ring_start + recovery
let tstop = read_start + period
let tone_mhz = tone_freq/1e6
set stop_time = $&tstop
meas ac check_db find gain_db at=$&tone_freq
meas ac check_phase find gain_phase at=$&tone_freq

* tone runs, with and without the tone, the ring running
alterparam iload=0
alterparam with_counter=0
alterparam tone_freq=$&tone_freq
alterparam ring_start=$&ring_start
alterparam tone_amp=2m
reset
* A 10 ns step cap stalled 0.2 us after the ring started ('timestep too small' at vdda); 0.25 ns runs clean.
tran 1n $stop_time 0 0.25n
set run_tone = $curplot
linearize v(vcore) v(xldo.feedback) i(vsense)
set grid_tone = $curplot

alterparam tone_amp=0
reset
tran 1n $stop_time 0 0.25n
set run_quiet = $curplot
linearize v(vcore) v(xldo.feedback) i(vsense)
set grid_quiet = $curplot

* Fourier over whole periods
setplot $grid_tone
let period = {$ac_light}.period
let tone_freq = {$ac_light}.tone_freq
let tone_mhz = {$ac_light}.tone_mhz
let check_start = {$ac_light}.check_start
let read_start = {$ac_light}.read_start
let tstop = {$ac_light}.tstop
let ok_tone = vecmax({$run_tone}.time) gt tstop - 1e-12
let ok_quiet = vecmax({$run_quiet}.time) gt tstop - 1e-12
let complete = ok_tone and ok_quiet
let angle = 2*pi*tone_freq*time
let core_diff = v(vcore) - {$grid_quiet}.v(vcore)
let feedback_diff = v(xldo.feedback) - {$grid_quiet}.v(xldo.feedback)

let window = (time gt check_start - 0.5e-9) and (time lt check_start + period - 0.5e-9)
let core_phasor = 2*mean(window*core_diff*sin(angle))/mean(window) + j(2*mean(window*core_diff*cos(angle))/mean(window))
let feedback_phasor = 2*mean(window*feedback_diff*sin(angle))/mean(window) + j(2*mean(window*feedback_diff*cos(angle))/mean(window))
let loop_stopped = -core_phasor/feedback_phasor

let window = (time gt read_start - 0.5e-9) and (time lt read_start + period - 0.5e-9)
let core_phasor = 2*mean(window*core_diff*sin(angle))/mean(window) + j(2*mean(window*core_diff*cos(angle))/mean(window))
let feedback_phasor = 2*mean(window*feedback_diff*sin(angle))/mean(window) + j(2*mean(window*feedback_diff*cos(angle))/mean(window))
let loop_running = -core_phasor/feedback_phasor
let load_running_ua = 1e6*mean(window*i(vsense))/mean(window)
let vcore_running_v = mean(window*v(vcore))/mean(window)

* check against the AC curve at the tone
let check_error_db = db(loop_stopped) - {$ac_light}.check_db
let check_error_deg = 180/pi*ph(loop_stopped) - {$ac_light}.check_phase
let check_error_deg = check_error_deg - 360*nint(check_error_deg/360)

* running figures
let tone_gain = mag(loop_running)
let tone_phase_deg = 180/pi*ph(loop_running)
if tone_phase_deg gt 0
  let tone_phase_deg = tone_phase_deg - 360
end
let tone_gain_db = db(tone_gain)
if complete
  print tone_mhz tone_gain tone_phase_deg load_running_ua vcore_running_v
  print check_error_db check_error_deg
end

* Move from the tone to the running crossover along the stopped curve's shape:
* the running gain is taken as the stopped gain times the ratio found at the tone.
* This holds only near the tone, so the step is limited to 3 dB.
let near = abs(tone_gain_db) lt 3
if complete and near
  setplot $ac_light
  let target_db = check_db - {$grid_tone}.tone_gain_db
  meas ac crossover_running when gain_db=$&target_db cross=1
  meas ac phase_running find gain_phase at=crossover_running
  let margin_running_deg = 180 + {$grid_tone}.tone_phase_deg + phase_running - check_phase
  let crossover_running_mhz = crossover_running/1e6
  let phase_margin_deg = min(margin_running_deg, margin_stopped_deg)
  print crossover_running_mhz margin_running_deg phase_margin_deg
end
.endc

.end
