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
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=balance}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, as MNA} 560 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode} 860 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {dummy diode, keeps the pair's drains alike} 1160 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=balance}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=balance}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MB l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleed of about 20 nA, so MP3 and MQ3 never rest both off} 1460 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the vref side current against a whole tail in MS, so sense trips where the pair balances} -40 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=copy}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MQ3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode on vref, so MP3 never sees the rail from gate to drain while sense is low (hv gate limit 3.3 V, SG13G2 process specification, section 2.5)} 260 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=copy}
C {lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 290 0 1 {name=l31 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 260 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink, a copy of MT} 560 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 230 0 1 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 290 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 260 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp, a threshold above vref. sense swings from ground to 2.5 V at most and never the whole rail (SG13G2 process specification, section 2.5)} 860 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=sense}
C {lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 920 290 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 260 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MSH l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorts the hysteresis units until vcore is good. L 0.6 um, the shortest rated for 3.3 V on the gate (SG13G2 process specification, section 2.4)} 1160 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 230 0 1 {name=l41 sig_type=std_logic lab=release}
C {lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 290 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 260 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MK1P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter on vcore. Its gate may sit above vcore, which only turns it harder off} 1460 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 230 0 1 {name=l45 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 290 0 1 {name=l47 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1520 260 0 1 {name=l48 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MK1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter pull-down, half the width of MK1P for a trip near half of vcore} -40 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=ready}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand of good and ready on vcore. good comes clamped, so no gate here sees the rail} 260 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 490 0 1 {name=l53 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 280 520 0 0 {name=l54 sig_type=std_logic lab=good}
C {lab_pin.sym} 320 550 0 1 {name=l55 sig_type=std_logic lab=block}
C {lab_pin.sym} 320 520 0 1 {name=l56 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=MA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand, minimum rated hv PMOS} 560 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 490 0 1 {name=l57 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 580 520 0 0 {name=l58 sig_type=std_logic lab=ready}
C {lab_pin.sym} 620 550 0 1 {name=l59 sig_type=std_logic lab=block}
C {lab_pin.sym} 620 520 0 1 {name=l60 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MA3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, lower input. With good high the stack rests at ground, so a low ready leaves block to MA2 alone whatever vcore is. L 0.6 um as MSH (SG13G2 process specification, section 2.4)} 860 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 490 0 1 {name=l61 sig_type=std_logic lab=stack}
C {lab_pin.sym} 880 520 0 0 {name=l62 sig_type=std_logic lab=good}
C {lab_pin.sym} 920 550 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 520 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MA4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, upper input, as MA3} 1160 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 490 0 1 {name=l65 sig_type=std_logic lab=block}
C {lab_pin.sym} 1180 520 0 0 {name=l66 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 550 0 1 {name=l67 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1220 520 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter on vcore} 1460 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 490 0 1 {name=l69 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 520 0 0 {name=l70 sig_type=std_logic lab=block}
C {lab_pin.sym} 1520 550 0 1 {name=l71 sig_type=std_logic lab=sgood}
C {lab_pin.sym} 1520 520 0 1 {name=l72 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MO2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output pull-down, L 0.6 um as MSH} -40 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=sgood}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=block}
C {lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
T {wire load} 260 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 750 0 1 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 810 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire load} 560 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 750 0 1 {name=l79 sig_type=std_logic lab=block}
C {lab_pin.sym} 600 810 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {wire load} 860 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 750 0 1 {name=l81 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 900 810 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MK l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the nand stack at ground while good and ready are both low, about 20 nA as MB. It draws from block only while good is low and ready high, when MA1 holds block} 1160 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 750 0 1 {name=l115 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1180 780 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 810 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 780 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R1 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {10 units of the bias resistor carry half the tail, so vcore releases about 0.13 V below vref and tracks it} -40 1660 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1570 0 1 {name=l83 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 0 1630 0 1 {name=l84 sig_type=std_logic lab=offset2}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=R2 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 1 {name=l85 sig_type=std_logic lab=offset2}
C {lab_pin.sym} 300 1630 0 1 {name=l86 sig_type=std_logic lab=offset3}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=R3 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 1 {name=l87 sig_type=std_logic lab=offset3}
C {lab_pin.sym} 600 1630 0 1 {name=l88 sig_type=std_logic lab=offset4}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=R4 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1570 0 1 {name=l89 sig_type=std_logic lab=offset4}
C {lab_pin.sym} 900 1630 0 1 {name=l90 sig_type=std_logic lab=offset5}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=R5 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l91 sig_type=std_logic lab=offset5}
C {lab_pin.sym} 1200 1630 0 1 {name=l92 sig_type=std_logic lab=offset6}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=R6 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1570 0 1 {name=l93 sig_type=std_logic lab=offset6}
C {lab_pin.sym} 1500 1630 0 1 {name=l94 sig_type=std_logic lab=offset7}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=R7 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1830 0 1 {name=l95 sig_type=std_logic lab=offset7}
C {lab_pin.sym} 0 1890 0 1 {name=l96 sig_type=std_logic lab=offset8}
C {sg13g2_pr/rppd.sym} 300 1860 0 0 {name=R8 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1830 0 1 {name=l97 sig_type=std_logic lab=offset8}
C {lab_pin.sym} 300 1890 0 1 {name=l98 sig_type=std_logic lab=offset9}
C {sg13g2_pr/rppd.sym} 600 1860 0 0 {name=R9 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1830 0 1 {name=l99 sig_type=std_logic lab=offset9}
C {lab_pin.sym} 600 1890 0 1 {name=l100 sig_type=std_logic lab=offset10}
C {sg13g2_pr/rppd.sym} 900 1860 0 0 {name=R10 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1830 0 1 {name=l101 sig_type=std_logic lab=offset10}
C {lab_pin.sym} 900 1890 0 1 {name=l102 sig_type=std_logic lab=release}
C {sg13g2_pr/rppd.sym} 1200 1860 0 0 {name=R11 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {6 more units lower the reset threshold once released} 1160 1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1830 0 1 {name=l103 sig_type=std_logic lab=release}
C {lab_pin.sym} 1200 1890 0 1 {name=l104 sig_type=std_logic lab=hold1}
C {sg13g2_pr/rppd.sym} 1500 1860 0 0 {name=R12 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1830 0 1 {name=l105 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1500 1890 0 1 {name=l106 sig_type=std_logic lab=hold2}
C {sg13g2_pr/rppd.sym} 0 2120 0 0 {name=R13 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2090 0 1 {name=l107 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 0 2150 0 1 {name=l108 sig_type=std_logic lab=hold3}
C {sg13g2_pr/rppd.sym} 300 2120 0 0 {name=R14 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2090 0 1 {name=l109 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 300 2150 0 1 {name=l110 sig_type=std_logic lab=hold4}
C {sg13g2_pr/rppd.sym} 600 2120 0 0 {name=R15 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2090 0 1 {name=l111 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 600 2150 0 1 {name=l112 sig_type=std_logic lab=hold5}
C {sg13g2_pr/rppd.sym} 900 2120 0 0 {name=R16 w=0.5u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2090 0 1 {name=l113 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 900 2150 0 1 {name=l114 sig_type=std_logic lab=tail}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vcore}
C {iopin.sym} 2000 -140 0 0 {name=p3 lab=vssa}
C {ipin.sym} 2000 -110 0 0 {name=p4 lab=vref}
C {ipin.sym} 2000 -80 0 0 {name=p5 lab=nbias}
C {ipin.sym} 2000 -50 0 0 {name=p6 lab=good}
C {opin.sym} 2000 -20 0 0 {name=p7 lab=sgood}
