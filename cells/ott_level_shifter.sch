v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, a quarter of the bias unit} -40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, large area for offset} 260 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror} 860 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MSH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorts the hysteresis units until vcore is good} 1460 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=release}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {10 units of the bias resistor carry half the tail, so vcore releases about 0.13 V below vref and tracks it} -40 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 230 0 1 {name=l25 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 0 290 0 1 {name=l26 sig_type=std_logic lab=offset2}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R2 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 1 {name=l27 sig_type=std_logic lab=offset2}
C {lab_pin.sym} 300 290 0 1 {name=l28 sig_type=std_logic lab=offset3}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R3 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=l29 sig_type=std_logic lab=offset3}
C {lab_pin.sym} 600 290 0 1 {name=l30 sig_type=std_logic lab=offset4}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R4 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 1 {name=l31 sig_type=std_logic lab=offset4}
C {lab_pin.sym} 900 290 0 1 {name=l32 sig_type=std_logic lab=offset5}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R5 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l33 sig_type=std_logic lab=offset5}
C {lab_pin.sym} 1200 290 0 1 {name=l34 sig_type=std_logic lab=offset6}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R6 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l35 sig_type=std_logic lab=offset6}
C {lab_pin.sym} 1500 290 0 1 {name=l36 sig_type=std_logic lab=offset7}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R7 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l37 sig_type=std_logic lab=offset7}
C {lab_pin.sym} 0 550 0 1 {name=l38 sig_type=std_logic lab=offset8}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R8 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 1 {name=l39 sig_type=std_logic lab=offset8}
C {lab_pin.sym} 300 550 0 1 {name=l40 sig_type=std_logic lab=offset9}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R9 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l41 sig_type=std_logic lab=offset9}
C {lab_pin.sym} 600 550 0 1 {name=l42 sig_type=std_logic lab=offset10}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R10 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l43 sig_type=std_logic lab=offset10}
C {lab_pin.sym} 900 550 0 1 {name=l44 sig_type=std_logic lab=release}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R11 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {6 more units lower the reset threshold once released} 1160 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 490 0 1 {name=l45 sig_type=std_logic lab=release}
C {lab_pin.sym} 1200 550 0 1 {name=l46 sig_type=std_logic lab=hold1}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R12 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l47 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1500 550 0 1 {name=l48 sig_type=std_logic lab=hold2}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R13 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l49 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 0 810 0 1 {name=l50 sig_type=std_logic lab=hold3}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=R14 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 1 {name=l51 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 300 810 0 1 {name=l52 sig_type=std_logic lab=hold4}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=R15 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=l53 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 600 810 0 1 {name=l54 sig_type=std_logic lab=hold5}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R16 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 1 {name=l55 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 900 810 0 1 {name=l56 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MK1P l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L limits crowbar on a slow edge} 1160 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 750 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 780 0 0 {name=l58 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 810 0 1 {name=l59 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 780 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MK1N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l61 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1480 780 0 0 {name=l62 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 810 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 780 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand of good and ready} -40 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=good}
C {lab_pin.sym} 20 1070 0 1 {name=l67 sig_type=std_logic lab=block}
C {lab_pin.sym} 20 1040 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1040 0 0 {name=l70 sig_type=std_logic lab=ready}
C {lab_pin.sym} 320 1070 0 1 {name=l71 sig_type=std_logic lab=block}
C {lab_pin.sym} 320 1040 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l73 sig_type=std_logic lab=block}
C {lab_pin.sym} 580 1040 0 0 {name=l74 sig_type=std_logic lab=good}
C {lab_pin.sym} 620 1070 0 1 {name=l75 sig_type=std_logic lab=stack}
C {lab_pin.sym} 620 1040 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=MA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l77 sig_type=std_logic lab=stack}
C {lab_pin.sym} 880 1040 0 0 {name=l78 sig_type=std_logic lab=ready}
C {lab_pin.sym} 920 1070 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 1040 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter on vcore. block swings the whole rail, so MO2 and the NAND see up to 3.6 V on their hv gates, above the 3.3 V limit} 1160 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l81 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1180 1040 0 0 {name=l82 sig_type=std_logic lab=block}
C {lab_pin.sym} 1220 1070 0 1 {name=l83 sig_type=std_logic lab=sgood}
C {lab_pin.sym} 1220 1040 0 1 {name=l84 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=MO2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l85 sig_type=std_logic lab=sgood}
C {lab_pin.sym} 1480 1040 0 0 {name=l86 sig_type=std_logic lab=block}
C {lab_pin.sym} 1520 1070 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1040 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
T {wire load} -40 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1270 0 1 {name=l89 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 1330 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire load} 260 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1270 0 1 {name=l91 sig_type=std_logic lab=block}
C {lab_pin.sym} 300 1330 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {wire load} 560 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1270 0 1 {name=l93 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 600 1330 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vcore}
C {iopin.sym} 2000 -140 0 0 {name=p3 lab=vssa}
C {ipin.sym} 2000 -110 0 0 {name=p4 lab=vref}
C {ipin.sym} 2000 -80 0 0 {name=p5 lab=nbias}
C {ipin.sym} 2000 -50 0 0 {name=p6 lab=good}
C {opin.sym} 2000 -20 0 0 {name=p7 lab=sgood}
