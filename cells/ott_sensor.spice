* ott_sensor: rail side, sensing core and the gate synchroniser
.include ott_core.spice

* rail side and sensing core, the part that stays transistors in every bench
.subckt ott_analog vdda vssa vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en vcore sgood osc

* rail side
xbias vdda vssa nbias ott_bias
xldo vdda vssa vref nbias vcore ott_ldo
xsupply_good vdda vssa vref nbias good ott_supply_good
xshift vdda vcore vssa vref nbias good sgood ott_level_shifter

* sensing core
xcore vcore vssa ring_en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core

* wire loads, core to logic across the macro (about 100 um of Metal2 each)
xwire_osc osc vssa cparasitic c=10f
xwire_ring_en ring_en vssa cparasitic c=10f
xwire_sgood sgood vssa cparasitic c=15f
.ends ott_analog

.subckt ott_sensor vdda vssa vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en gate clear
+ vcore sgood gclk
xanalog vdda vssa vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en vcore sgood osc ott_analog

* oscillator-domain gate and clock gate
xgate_sync osc gate clear gclk vcore vssa ott_gate_sync
xwire_gate gate vssa cparasitic c=10f
xwire_clear clear vssa cparasitic c=10f
.ends ott_sensor
