* OttTileThermometer macro
.include ott_core.spice

.subckt ott_top vdda vssa vref clk rst_n start range rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ done ready

* rail side
xbias vdda vssa nbias ott_bias
xldo vdda vssa vref nbias vcore ott_ldo
xsg vdda vssa vref nbias good ott_supply_good
xls vdda vcore vssa good sgood ott_level_shifter

* sensing core
xcore vcore vssa sgood rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core

* conversion logic
xcounter osc gate clear
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ vcore vssa ott_counter
xcontrol clk rst_n sgood start range gate clear ready done vcore vssa ott_control

* wire loads, core to logic across the macro (about 100 um of Metal2 each)
xwosc osc vssa cparasitic c=10f
xwgate gate vssa cparasitic c=10f
xwclear clear vssa cparasitic c=10f
xwsgood sgood vssa cparasitic c=15f
.ends ott_top
