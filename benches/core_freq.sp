* core_freq: sensing core alone on the 1.2 V vcore, ring frequency at 25 degC and the typical codes

.param rcode=4 icode=6
.param bit_high={vdd}

* supply through a source resistance
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vcore 10

* static trim codes
vr0 r0drive 0 {bit_high*(rcode-2*floor(rcode/2))}
vr1 r1drive 0 {bit_high*(floor(rcode/2)-2*floor(rcode/4))}
vr2 r2drive 0 {bit_high*floor(rcode/4)}
vi0 i0drive 0 {bit_high*(icode-2*floor(icode/2))}
vi1 i1drive 0 {bit_high*(floor(icode/2)-2*floor(icode/4))}
vi2 i2drive 0 {bit_high*(floor(icode/4)-2*floor(icode/8))}
vi3 i3drive 0 {bit_high*floor(icode/8)}
rr0 r0drive rtrim0 1k
rr1 r1drive rtrim1 1k
rr2 r2drive rtrim2 1k
ri0 i0drive itrim0 1k
ri1 i1drive itrim1 1k
ri2 i2drive itrim2 1k
ri3 i3drive itrim3 1k

* enable once the reference has settled (about 2.5 us)
ven endrive 0 pwl(0 0 2.5u 0 2.55u {vdd})
ren endrive en 1k

xcore vcore 0 en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core

* osc load: wire plus one clock pin
cwire osc 0 10f
xload q qn osc d resetn vcore 0 sg13g2_dfrbp_1
rd d 0 1k
rreset resetn 0 1k

.control
save v(osc)

* The bias wanders by about 1.5 % for 3 us after the ring starts (slow corner), so the window opens at 6 us.
tran 0.1n 6.5u 0 0.25n
meas tran edge_first when v(osc)=0.6 rise=1 td=6.0u
meas tran edge_last when v(osc)=0.6 rise=11 td=6.0u
let freq_mhz = 10/(edge_last-edge_first)/1e6
print freq_mhz
.endc
.end
