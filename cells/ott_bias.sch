v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, long L for low line sensitivity} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP1} 220 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {exactly the unit sink, so every unit copies this 1 uA} 480 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units, sets the Vgs step across R1} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {103 kohm gives 1.0 uA at typical} 1000 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MS1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start pull-up, four in series for 0.15 uA} 1260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MS2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start pull-up} -40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=MS3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start pull-up} 220 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 240 0 0 {name=MS4 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start pull-up} 480 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=MS5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit overpowers the pull-up once biased} 740 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {kicks the mirror on while nbias is low} 1000 300 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 -30 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 30 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 30 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 -30 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 0 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 30 0 1 {name=l16 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 0 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 -30 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 0 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=start1}
C {lab_pin.sym} -20 240 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 210 0 1 {name=l24 sig_type=std_logic lab=start1}
C {lab_pin.sym} 20 240 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=start2}
C {lab_pin.sym} 240 240 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 210 0 1 {name=l28 sig_type=std_logic lab=start2}
C {lab_pin.sym} 280 240 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 270 0 1 {name=l30 sig_type=std_logic lab=start3}
C {lab_pin.sym} 500 240 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 210 0 1 {name=l32 sig_type=std_logic lab=start3}
C {lab_pin.sym} 540 240 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 270 0 1 {name=l34 sig_type=std_logic lab=start}
C {lab_pin.sym} 760 240 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 210 0 1 {name=l36 sig_type=std_logic lab=start}
C {lab_pin.sym} 800 240 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 270 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 240 0 0 {name=l39 sig_type=std_logic lab=start}
C {lab_pin.sym} 1060 210 0 1 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 240 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 270 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {iopin.sym} 1660 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 1660 -170 0 0 {name=p2 lab=vssa}
C {opin.sym} 1660 -140 0 0 {name=p3 lab=nbias}
