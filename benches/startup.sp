OttTileThermometer start-up: 10 us rail ramp and 50 us settle with the ring stopped
.include ../cells/ott_core.spice

* rail and reference
vrail rail 0 pwl(0 0 1u 0 11u {vdd})
rrail rail vdda 100
crail vdda 0 1n
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
cref vref 0 2p

* trim codes of the typical record
.include typical_trim.sp

* ring held stopped
ven ensrc 0 0
ren ensrc ring_en 1k

* macro
xbias vdda 0 nbias ott_bias
xldo vdda 0 vref nbias vcore ott_ldo
xgood vdda 0 vref nbias good ott_supply_good
xshift vdda vcore 0 vref nbias good sgood ott_level_shifter
xcore vcore 0 ring_en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core

* loads: the synchroniser input on sgood and the gate-sync clock pin on osc
xsync sgood_n sgood vcore 0 sg13g2_inv_1
xsgood_wire sgood 0 cparasitic C=10f
xosc_load osc 0 cparasitic C=8f

.control
* Keep the largest step at 25 ns. The supply-good trip and the release switch in a few
* ns near the end of the ramp, and from 0.1 us steps ngspice cut the step to nothing
* there on about one run in six. The stopped ring keeps the 2400 points cheap.
tran 0.5u 61u 0 25n

* Every figure comes from a measure of this run: a sentinel shows a failed one.
* A run that stopped early prints nothing.
let tend = time[length(time) - 1]
let ref_final = -1
let tlast = -1
let trelease = -1
let ref_release = -1
let vcore_min = -1
let vcore_peak = -1

if tend ge 60.9u
* every node for the hv gate stress
set filetype=binary
write hv_nodes.raw

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdda) v(vcore) v(sgood)

* reference, read as the voltage across the trimmed R1
meas tran ref_final avg v(xcore.r1top) from=56u to=61u
meas tran vcore_peak max v(vcore)
if ref_final gt 0.05
  let ref_error = abs(v(xcore.r1top) / ref_final - 1)
  meas tran tlast when ref_error=0.01 cross=last
end
if tlast gt 0
  let settle_us = (tlast - 11u) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
if vcore_peak gt 0
  echo "vcore_peak_v = $&vcore_peak"
end

* release: single rising edge of sgood, vcore and reference after it
meas tran trelease when v(sgood)=0.6 rise=1
if trelease gt 0
  let releases = 1
  let released = v(sgood) gt 0.6
  let points = length(released)
  let steps = released[1,points-1] - released[0,points-2]
  let releases = mean(steps gt 0) * (points - 1)
  echo "releases = $&releases"
  let release_us = trelease * 1e6
  echo "release_us = $&release_us"
  meas tran vcore_min min v(vcore) from=$&trelease to=61u
  if vcore_min gt 0
    echo "vcore_min_release_v = $&vcore_min"
  end
  if ref_final gt 0.05
    meas tran ref_release find v(xcore.r1top) at=$&trelease
    if ref_release gt 0
      let ref_error_release_pct = abs(ref_release / ref_final - 1) * 100
      echo "ref_error_release_pct = $&ref_error_release_pct"
    end
  end
end
end
.endc
.end
