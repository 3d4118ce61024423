* ott_core: reference, resistor and mirror trims, ring oscillator

.subckt ott_core vcore vssa en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc
xref vcore vssa r1top pbias ott_reference
xrtrim r1top vssa rtrim0 rtrim1 rtrim2 ott_resistor_trim
xitrim vcore vssa pbias itrim0 itrim1 itrim2 itrim3 iosc ott_mirror_trim
xosc vcore vssa en iosc osc ott_oscillator
.ends
