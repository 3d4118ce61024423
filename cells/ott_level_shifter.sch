v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MU1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense pull-up, two long devices, about 0.2 uA} -40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pullmid}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MU2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pullmid}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MD1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vcore detector, narrow and long so it trips near 1 V} 560 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {joins once released and lowers the falling trip} 860 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=boost}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis switch} 1160 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MK1P l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L limits crowbar while vcore ramps} 1460 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MK1N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=ready}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand of good and ready} 260 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=good}
C {lab_pin.sym} 320 290 0 1 {name=l31 sig_type=std_logic lab=block}
C {lab_pin.sym} 320 260 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=ready}
C {lab_pin.sym} 620 290 0 1 {name=l35 sig_type=std_logic lab=block}
C {lab_pin.sym} 620 260 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=MA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=block}
C {lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=good}
C {lab_pin.sym} 920 290 0 1 {name=l39 sig_type=std_logic lab=stack}
C {lab_pin.sym} 920 260 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 290 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 260 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter on vcore. Its gates swing to vdda, so MO2 sees the whole rail (above the 3.3 V hv gate limit at 3.6 V)} 1460 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 230 0 1 {name=l45 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=block}
C {lab_pin.sym} 1520 290 0 1 {name=l47 sig_type=std_logic lab=sgood}
C {lab_pin.sym} 1520 260 0 1 {name=l48 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MO2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=sgood}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=block}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
T {wire load} 260 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 490 0 1 {name=l53 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 550 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {wire load} 560 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 490 0 1 {name=l55 sig_type=std_logic lab=block}
C {lab_pin.sym} 600 550 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vcore}
C {iopin.sym} 2000 -140 0 0 {name=p3 lab=vssa}
C {ipin.sym} 2000 -110 0 0 {name=p4 lab=good}
C {opin.sym} 2000 -80 0 0 {name=p5 lab=sgood}
