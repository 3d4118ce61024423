v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MF l=4u w=7u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 220 170 0 1 {name=l2 lab=vcore}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vcore}
T {MF: fixed bank of 14 units, one unit is a 0.5u/4u finger of M3; 14 centres the code over the corners} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MU0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=gate0}
C {lab_pin.sym} 520 170 0 1 {name=l6 lab=vcore}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=iout}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vcore}
T {MU0: 1 switched unit, no switch in its drain so it keeps its headroom} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=SN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=itrim0}
C {lab_pin.sym} 820 170 0 1 {name=l10 lab=gate0}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vssa}
T {SN0: passes pbias to the unit gate, long so it leaks little when hot} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=SP0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 lab=itrim0}
C {lab_pin.sym} 1120 170 0 1 {name=l14 lab=vcore}
C {lab_pin.sym} 1120 230 0 1 {name=l15 lab=gate0}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vcore}
T {SP0: holds the unit off} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MU1 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=gate1}
C {lab_pin.sym} 1420 170 0 1 {name=l18 lab=vcore}
C {lab_pin.sym} 1420 230 0 1 {name=l19 lab=iout}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=vcore}
T {MU1: 2 switched units, no switch in its drain so it keeps its headroom} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=SN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l21 lab=itrim1}
C {lab_pin.sym} 1720 170 0 1 {name=l22 lab=gate1}
C {lab_pin.sym} 1720 230 0 1 {name=l23 lab=pbias}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vssa}
T {SN1: passes pbias to the unit gate, long so it leaks little when hot} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=SP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l25 lab=itrim1}
C {lab_pin.sym} 220 420 0 1 {name=l26 lab=vcore}
C {lab_pin.sym} 220 480 0 1 {name=l27 lab=gate1}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=vcore}
T {SP1: holds the unit off} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=MU2 l=4u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l29 lab=gate2}
C {lab_pin.sym} 520 420 0 1 {name=l30 lab=vcore}
C {lab_pin.sym} 520 480 0 1 {name=l31 lab=iout}
C {lab_pin.sym} 520 450 0 1 {name=l32 lab=vcore}
T {MU2: 4 switched units, no switch in its drain so it keeps its headroom} 440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=SN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l33 lab=itrim2}
C {lab_pin.sym} 820 420 0 1 {name=l34 lab=gate2}
C {lab_pin.sym} 820 480 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 820 450 0 1 {name=l36 lab=vssa}
T {SN2: passes pbias to the unit gate, long so it leaks little when hot} 740 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=SP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l37 lab=itrim2}
C {lab_pin.sym} 1120 420 0 1 {name=l38 lab=vcore}
C {lab_pin.sym} 1120 480 0 1 {name=l39 lab=gate2}
C {lab_pin.sym} 1120 450 0 1 {name=l40 lab=vcore}
T {SP2: holds the unit off} 1040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MU3 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l41 lab=gate3}
C {lab_pin.sym} 1420 420 0 1 {name=l42 lab=vcore}
C {lab_pin.sym} 1420 480 0 1 {name=l43 lab=iout}
C {lab_pin.sym} 1420 450 0 1 {name=l44 lab=vcore}
T {MU3: 8 switched units, no switch in its drain so it keeps its headroom} 1340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=SN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l45 lab=itrim3}
C {lab_pin.sym} 1720 420 0 1 {name=l46 lab=gate3}
C {lab_pin.sym} 1720 480 0 1 {name=l47 lab=pbias}
C {lab_pin.sym} 1720 450 0 1 {name=l48 lab=vssa}
T {SN3: passes pbias to the unit gate, long so it leaks little when hot} 1640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=SP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l49 lab=itrim3}
C {lab_pin.sym} 220 670 0 1 {name=l50 lab=vcore}
C {lab_pin.sym} 220 730 0 1 {name=l51 lab=gate3}
C {lab_pin.sym} 220 700 0 1 {name=l52 lab=vcore}
T {SP3: holds the unit off} 140 750 0 0 0.2 0.2 {}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=vcore}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} 60 -340 0 0 {name=p2 lab=pbias}
C {ipin.sym} 60 -310 0 0 {name=p3 lab=itrim0}
C {ipin.sym} 60 -280 0 0 {name=p4 lab=itrim1}
C {ipin.sym} 60 -250 0 0 {name=p5 lab=itrim2}
C {ipin.sym} 60 -220 0 0 {name=p6 lab=itrim3}
C {opin.sym} 60 -190 0 0 {name=p7 lab=iout}
