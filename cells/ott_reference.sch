v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=r1top}
C {lab_pin.sym} 220 170 0 1 {name=l2 lab=drain1}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vssa}
T {M1: threshold device, wide so it stays in weak inversion} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=drain1}
C {lab_pin.sym} 520 170 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vssa}
T {M2: folding device, long for low gm so C4 dominates} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M3 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 820 230 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 820 170 0 1 {name=l11 lab=vcore}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vcore}
T {M3: mirror diode, eight fingers of the trim unit} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M4 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1120 230 0 1 {name=l14 lab=r1top}
C {lab_pin.sym} 1120 170 0 1 {name=l15 lab=vcore}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vcore}
T {M4: feeds R1} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M5 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1420 230 0 1 {name=l18 lab=drain1}
C {lab_pin.sym} 1420 170 0 1 {name=l19 lab=vcore}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=vcore}
T {M5: load of the threshold device} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M6 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l21 lab=start}
C {lab_pin.sym} 1720 170 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 1720 230 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vssa}
T {M6: weak start-up kick, a strong one relaxes the loop} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l25 lab=r1top}
C {lab_pin.sym} 220 480 0 1 {name=l26 lab=start}
C {lab_pin.sym} 220 420 0 1 {name=l27 lab=vcore}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=vcore}
T {M7: weak pull-up, tens of nA} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l29 lab=r1top}
C {lab_pin.sym} 520 420 0 1 {name=l30 lab=start}
C {lab_pin.sym} 520 480 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 520 450 0 1 {name=l32 lab=vssa}
T {M8: copy of M1, outruns M7 once current flows} 440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 450 0 0 {name=C4 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l33 lab=drain1}
C {lab_pin.sym} 800 480 0 0 {name=l34 lab=vssa}
T {C4: 1.5 pF dominant pole of the loop} 740 500 0 0 0.2 0.2 {}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=vcore}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {iopin.sym} 60 -340 0 0 {name=p2 lab=r1top}
C {opin.sym} 60 -310 0 0 {name=p3 lab=pbias}
