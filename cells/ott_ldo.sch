v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, weak inversion for gm at 1 uA a side} -40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror} 560 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, two bias units} 1160 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass device, weak inversion at light load for a high output pole} -40 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RZ w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {nulling resistor, 21 kohm puts the zero near crossover} 260 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 230 0 1 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 290 0 1 {name=l30 sig_type=std_logic lab=miller}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=CC w=60u l=60u model=cap_cmim spiceprefix=X m=1}
T {Miller capacitor, 5.4 pF} 560 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 230 0 1 {name=l31 sig_type=std_logic lab=miller}
C {lab_pin.sym} 600 290 0 1 {name=l32 sig_type=std_logic lab=vcore}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CO1 w=71u l=71u model=cap_cmim spiceprefix=X m=1}
T {output capacitor, 4 x 7.6 pF} 860 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 230 0 1 {name=l33 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 900 290 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CO2 w=71u l=71u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l35 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1200 290 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=CO3 w=71u l=71u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l37 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1500 290 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CO4 w=71u l=71u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 1 {name=l39 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 0 550 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RF w=1u l=4u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {feedback tap, a testbench breaks the loop across it} 260 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 490 0 1 {name=l41 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 300 550 0 1 {name=l42 sig_type=std_logic lab=feedback}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleed, five bias units} 560 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 490 0 1 {name=l43 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 580 520 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 550 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 520 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l47 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 880 520 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 550 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 520 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l51 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1180 520 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 550 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 520 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l55 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 520 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 550 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 520 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l59 sig_type=std_logic lab=vcore}
C {lab_pin.sym} -20 780 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 810 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 780 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=CD w=38u l=38u model=cap_cmim spiceprefix=X m=1}
T {rail slew sensor, 2.2 pF. Its charging current is mirrored 1:3 into the pass gate, so the gate follows a rising rail without the amplifier slewing CC} 260 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 750 0 1 {name=l63 sig_type=std_logic lab=slew}
C {lab_pin.sym} 300 810 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slew mirror input} 560 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 750 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 780 0 0 {name=l66 sig_type=std_logic lab=slew}
C {lab_pin.sym} 620 810 0 1 {name=l67 sig_type=std_logic lab=slew}
C {lab_pin.sym} 620 780 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MPU l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass gate pull-up} 860 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 750 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 780 0 0 {name=l70 sig_type=std_logic lab=slew}
C {lab_pin.sym} 920 810 0 1 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 780 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MR l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeps the slew mirror off at rest. One device only, because a stack of long devices left its inner node floating and stalled the time step. Gate on nbias, not ground, so it sees the rail less about 0.7 V (hv gate limit 3.3 V, SG13G2 process specification, section 2.5)} 1160 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 750 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 780 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 810 0 1 {name=l75 sig_type=std_logic lab=slew}
C {lab_pin.sym} 1220 780 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load} 1460 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 750 0 1 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 810 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {wire load} -40 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1010 0 1 {name=l79 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 0 1070 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {wire load} 260 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1010 0 1 {name=l81 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 300 1070 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vssa}
C {ipin.sym} 2000 -140 0 0 {name=p3 lab=vref}
C {ipin.sym} 2000 -110 0 0 {name=p4 lab=nbias}
C {iopin.sym} 2000 -80 0 0 {name=p5 lab=vcore}
