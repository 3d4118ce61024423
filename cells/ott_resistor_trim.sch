v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R0 w=0.5u l=480u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=r1top}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=seg4}
T {R0: fixed part of R1} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R4 w=0.5u l=80u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=seg4}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=seg2}
T {R4: four units} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R2 w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l5 lab=seg2}
C {lab_pin.sym} 800 230 0 0 {name=l6 lab=seg1}
T {R2: two units} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=R1 w=0.5u l=20u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l7 lab=seg1}
C {lab_pin.sym} 1100 230 0 0 {name=l8 lab=vssa}
T {R1: one unit} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=S4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l9 lab=rtrim2}
C {lab_pin.sym} 1420 170 0 1 {name=l10 lab=seg4}
C {lab_pin.sym} 1420 230 0 1 {name=l11 lab=seg2}
C {lab_pin.sym} 1420 200 0 1 {name=l12 lab=vssa}
T {S4: on-resistance under 1 % of four units at ss -20 C} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=S2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l13 lab=rtrim1}
C {lab_pin.sym} 1720 170 0 1 {name=l14 lab=seg2}
C {lab_pin.sym} 1720 230 0 1 {name=l15 lab=seg1}
C {lab_pin.sym} 1720 200 0 1 {name=l16 lab=vssa}
T {S2: on-resistance under 1 % of two units} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=S1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l17 lab=rtrim0}
C {lab_pin.sym} 220 420 0 1 {name=l18 lab=seg1}
C {lab_pin.sym} 220 480 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 220 450 0 1 {name=l20 lab=vssa}
T {S1: on-resistance under 1 % of one unit} 140 500 0 0 0.2 0.2 {}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=r1top}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} 60 -340 0 0 {name=p2 lab=rtrim0}
C {ipin.sym} 60 -310 0 0 {name=p3 lab=rtrim1}
C {ipin.sym} 60 -280 0 0 {name=p4 lab=rtrim2}
