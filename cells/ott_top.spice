* OttTileThermometer macro
.include ott_sensor.spice

.subckt ott_top vdda vssa vref clk rst_n start range rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ done ready

xsensor vdda vssa vref rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 ring_en gate clear
+ vcore sgood gclk ott_sensor

* conversion logic
xcounter gclk clear
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ vcore vssa ott_counter
xcontrol clk rst_n sgood start range gate clear ring_en ready done vcore vssa ott_control
.ends ott_top
