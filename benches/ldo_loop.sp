OttTileThermometer regulator loop gain and line regulation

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
vloop xldo.feedback vcore dc 0 ac 1

* core and counter load
* Stand-in until ott_core and ott_counter join: an sg13_lv_nmos mirror sinks iload.
* Replace the three lines below with the xcore and xcnt instances (ring stopped).
.param iload=5u
iload_ref 0 load_bias {iload}
xload_ref load_bias load_bias 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload vcore load_bias 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xwire vcore 0 cparasitic C=50f

* tone injection with the ring running
* Four-tone transient in vloop with Fourier readout over whole tone periods goes here.

.control
set noaskquit

* light load
alterparam iload=5u
reset
ac dec 40 1 1g
let gain = -v(vcore)/v(xldo.feedback)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac ugf_light when gain_db=0 cross=1
if length(ugf_light) > 0
  meas ac phase_light find gain_phase at=ugf_light
end
dc vrail 2.7 3.6 0.9
meas dc vcore_low_light find v(vcore) at=2.7
meas dc vcore_high_light find v(vcore) at=3.6

* heavy load
alterparam iload=60u
reset
ac dec 40 1 1g
let gain = -v(vcore)/v(xldo.feedback)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac ugf_heavy when gain_db=0 cross=1
if length(ugf_heavy) > 0
  meas ac phase_heavy find gain_phase at=ugf_heavy
end
dc vrail 2.7 3.6 0.9
meas dc vcore_low_heavy find v(vcore) at=2.7
meas dc vcore_high_heavy find v(vcore) at=3.6

* figures
if length(ac1.phase_light) > 0
  let margin_light_deg = 180 + ac1.phase_light
  print margin_light_deg
  let ugf_light_mhz = ac1.ugf_light/1e6
  print ugf_light_mhz
end
if length(ac2.phase_heavy) > 0
  let margin_heavy_deg = 180 + ac2.phase_heavy
  print margin_heavy_deg
  let ugf_heavy_mhz = ac2.ugf_heavy/1e6
  print ugf_heavy_mhz
end
if length(ac1.phase_light) > 0 & length(ac2.phase_heavy) > 0
  let phase_margin_deg = min(180 + ac1.phase_light, 180 + ac2.phase_heavy)
  let ugf_mhz = min(ac1.ugf_light, ac2.ugf_heavy)/1e6
  print phase_margin_deg ugf_mhz
end
if length(dc1.vcore_low_light) > 0 & length(dc2.vcore_low_heavy) > 0
  let shift_light = 1e3*abs(dc1.vcore_high_light - dc1.vcore_low_light)
  let shift_heavy = 1e3*abs(dc2.vcore_high_heavy - dc2.vcore_low_heavy)
  let line_shift_mv = max(shift_light, shift_heavy)
  print shift_light shift_heavy line_shift_mv
end
.endc

.end
