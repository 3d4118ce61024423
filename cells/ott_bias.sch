v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, long L for low line sensitivity} -40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror output, as MP1} 260 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the unit sink, every user copies its 1 uA} 560 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units, sets the Vgs step across R1} 860 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {104 kohm gives 1.0 uA at typical} 1160 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1200 30 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MS1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start pull-up, a fraction of a uA from its 50 um length. The gate sits on nbias, not ground, so it sees the rail less about 0.7 V once biased (hv gate limit 3.3 V, SG13G2 process specification, section 2.5)} 1460 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit overpowers the pull-up once biased} -40 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {kicks the mirror on while nbias is low} 260 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 320 290 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 260 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wire load to the users} 560 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 230 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 290 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {wire load} 860 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 230 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 290 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vssa}
C {opin.sym} 2000 -140 0 0 {name=p3 lab=nbias}
