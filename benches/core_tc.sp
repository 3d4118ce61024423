* core_tc: ring alone at a fixed starving current, frequency over temperature

.param iring=2.5u

* supply through a source resistance
vsupply supply 0 1.2
rsupply supply vcore 10

* fixed bias current in place of the mirror trim, 2.5 uA gives 10 uA a stage
ibias vcore iin {iring}

* enable after the bias has settled
ven endrive 0 pwl(0 0 20n 0 20.1n 1.2)
ren endrive en 1k

xosc vcore 0 en iin osc ott_oscillator

* osc load: wire plus one clock pin
cwire osc 0 10f
xload q qn osc d resetn vcore 0 sg13g2_dfrbp_1
rd d 0 1k
rreset resetn 0 1k

.control
save v(osc) i(vsupply)

option temp=-20
tran 0.1n 1.2u 0 0.25n
meas tran edge_first when v(osc)=0.6 rise=1 td=0.6u
meas tran edge_last when v(osc)=0.6 rise=21 td=0.6u
meas tran idd avg i(vsupply) from=0.6u to=1.2u
let freq_m20_mhz = 20/(edge_last-edge_first)/1e6
let idd_m20_ua = -idd*1e6
print freq_m20_mhz idd_m20_ua

option temp=25
tran 0.1n 1.2u 0 0.25n
meas tran edge_first when v(osc)=0.6 rise=1 td=0.6u
meas tran edge_last when v(osc)=0.6 rise=21 td=0.6u
meas tran idd avg i(vsupply) from=0.6u to=1.2u
let freq_25_mhz = 20/(edge_last-edge_first)/1e6
let idd_25_ua = -idd*1e6
print freq_25_mhz idd_25_ua
set f25 = "$&freq_25_mhz"

option temp=85
tran 0.1n 1.2u 0 0.25n
meas tran edge_first when v(osc)=0.6 rise=1 td=0.6u
meas tran edge_last when v(osc)=0.6 rise=21 td=0.6u
meas tran idd avg i(vsupply) from=0.6u to=1.2u
let freq_85_mhz = 20/(edge_last-edge_first)/1e6
let idd_85_ua = -idd*1e6
print freq_85_mhz idd_85_ua
set f85 = "$&freq_85_mhz"

option temp=110
tran 0.1n 1.2u 0 0.25n
meas tran edge_first when v(osc)=0.6 rise=1 td=0.6u
meas tran edge_last when v(osc)=0.6 rise=21 td=0.6u
meas tran idd avg i(vsupply) from=0.6u to=1.2u
let freq_110_mhz = 20/(edge_last-edge_first)/1e6
let idd_110_ua = -idd*1e6
print freq_110_mhz idd_110_ua

* f/I from 25 to 85 C at the fixed current; plain variables outlive each run's plot
let f_ratio_85_25 = $f85/$f25
print f_ratio_85_25
.endc
.end
