v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {divider unit, about 67 kohm. 45 units above the tap and 54 below} -40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=div1}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=div1}
C {lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=div2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=div2}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=div3}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 sig_type=std_logic lab=div3}
C {lab_pin.sym} 900 30 0 1 {name=l8 sig_type=std_logic lab=div4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 sig_type=std_logic lab=div4}
C {lab_pin.sym} 1200 30 0 1 {name=l10 sig_type=std_logic lab=div5}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 sig_type=std_logic lab=div5}
C {lab_pin.sym} 1500 30 0 1 {name=l12 sig_type=std_logic lab=div6}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R7 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=div6}
C {lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=div7}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R8 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 1 {name=l15 sig_type=std_logic lab=div7}
C {lab_pin.sym} 300 290 0 1 {name=l16 sig_type=std_logic lab=div8}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R9 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=l17 sig_type=std_logic lab=div8}
C {lab_pin.sym} 600 290 0 1 {name=l18 sig_type=std_logic lab=div9}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R10 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 1 {name=l19 sig_type=std_logic lab=div9}
C {lab_pin.sym} 900 290 0 1 {name=l20 sig_type=std_logic lab=div10}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R11 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l21 sig_type=std_logic lab=div10}
C {lab_pin.sym} 1200 290 0 1 {name=l22 sig_type=std_logic lab=div11}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R12 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l23 sig_type=std_logic lab=div11}
C {lab_pin.sym} 1500 290 0 1 {name=l24 sig_type=std_logic lab=div12}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R13 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l25 sig_type=std_logic lab=div12}
C {lab_pin.sym} 0 550 0 1 {name=l26 sig_type=std_logic lab=div13}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R14 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 1 {name=l27 sig_type=std_logic lab=div13}
C {lab_pin.sym} 300 550 0 1 {name=l28 sig_type=std_logic lab=div14}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R15 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l29 sig_type=std_logic lab=div14}
C {lab_pin.sym} 600 550 0 1 {name=l30 sig_type=std_logic lab=div15}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R16 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l31 sig_type=std_logic lab=div15}
C {lab_pin.sym} 900 550 0 1 {name=l32 sig_type=std_logic lab=div16}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R17 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l33 sig_type=std_logic lab=div16}
C {lab_pin.sym} 1200 550 0 1 {name=l34 sig_type=std_logic lab=div17}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R18 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l35 sig_type=std_logic lab=div17}
C {lab_pin.sym} 1500 550 0 1 {name=l36 sig_type=std_logic lab=div18}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R19 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l37 sig_type=std_logic lab=div18}
C {lab_pin.sym} 0 810 0 1 {name=l38 sig_type=std_logic lab=div19}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=R20 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 1 {name=l39 sig_type=std_logic lab=div19}
C {lab_pin.sym} 300 810 0 1 {name=l40 sig_type=std_logic lab=div20}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=R21 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=l41 sig_type=std_logic lab=div20}
C {lab_pin.sym} 600 810 0 1 {name=l42 sig_type=std_logic lab=div21}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R22 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 1 {name=l43 sig_type=std_logic lab=div21}
C {lab_pin.sym} 900 810 0 1 {name=l44 sig_type=std_logic lab=div22}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R23 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 750 0 1 {name=l45 sig_type=std_logic lab=div22}
C {lab_pin.sym} 1200 810 0 1 {name=l46 sig_type=std_logic lab=div23}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=R24 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 750 0 1 {name=l47 sig_type=std_logic lab=div23}
C {lab_pin.sym} 1500 810 0 1 {name=l48 sig_type=std_logic lab=div24}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R25 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l49 sig_type=std_logic lab=div24}
C {lab_pin.sym} 0 1070 0 1 {name=l50 sig_type=std_logic lab=div25}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R26 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 1 {name=l51 sig_type=std_logic lab=div25}
C {lab_pin.sym} 300 1070 0 1 {name=l52 sig_type=std_logic lab=div26}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=R27 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 1 {name=l53 sig_type=std_logic lab=div26}
C {lab_pin.sym} 600 1070 0 1 {name=l54 sig_type=std_logic lab=div27}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=R28 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 1 {name=l55 sig_type=std_logic lab=div27}
C {lab_pin.sym} 900 1070 0 1 {name=l56 sig_type=std_logic lab=div28}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=R29 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 1 {name=l57 sig_type=std_logic lab=div28}
C {lab_pin.sym} 1200 1070 0 1 {name=l58 sig_type=std_logic lab=div29}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=R30 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1010 0 1 {name=l59 sig_type=std_logic lab=div29}
C {lab_pin.sym} 1500 1070 0 1 {name=l60 sig_type=std_logic lab=div30}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R31 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l61 sig_type=std_logic lab=div30}
C {lab_pin.sym} 0 1330 0 1 {name=l62 sig_type=std_logic lab=div31}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=R32 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 1 {name=l63 sig_type=std_logic lab=div31}
C {lab_pin.sym} 300 1330 0 1 {name=l64 sig_type=std_logic lab=div32}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R33 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 1 {name=l65 sig_type=std_logic lab=div32}
C {lab_pin.sym} 600 1330 0 1 {name=l66 sig_type=std_logic lab=div33}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R34 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 1 {name=l67 sig_type=std_logic lab=div33}
C {lab_pin.sym} 900 1330 0 1 {name=l68 sig_type=std_logic lab=div34}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R35 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l69 sig_type=std_logic lab=div34}
C {lab_pin.sym} 1200 1330 0 1 {name=l70 sig_type=std_logic lab=div35}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=R36 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1270 0 1 {name=l71 sig_type=std_logic lab=div35}
C {lab_pin.sym} 1500 1330 0 1 {name=l72 sig_type=std_logic lab=div36}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R37 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l73 sig_type=std_logic lab=div36}
C {lab_pin.sym} 0 1590 0 1 {name=l74 sig_type=std_logic lab=div37}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=R38 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1530 0 1 {name=l75 sig_type=std_logic lab=div37}
C {lab_pin.sym} 300 1590 0 1 {name=l76 sig_type=std_logic lab=div38}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R39 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1530 0 1 {name=l77 sig_type=std_logic lab=div38}
C {lab_pin.sym} 600 1590 0 1 {name=l78 sig_type=std_logic lab=div39}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R40 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1530 0 1 {name=l79 sig_type=std_logic lab=div39}
C {lab_pin.sym} 900 1590 0 1 {name=l80 sig_type=std_logic lab=div40}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=R41 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1530 0 1 {name=l81 sig_type=std_logic lab=div40}
C {lab_pin.sym} 1200 1590 0 1 {name=l82 sig_type=std_logic lab=div41}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=R42 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1530 0 1 {name=l83 sig_type=std_logic lab=div41}
C {lab_pin.sym} 1500 1590 0 1 {name=l84 sig_type=std_logic lab=div42}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R43 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l85 sig_type=std_logic lab=div42}
C {lab_pin.sym} 0 1850 0 1 {name=l86 sig_type=std_logic lab=div43}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=R44 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1790 0 1 {name=l87 sig_type=std_logic lab=div43}
C {lab_pin.sym} 300 1850 0 1 {name=l88 sig_type=std_logic lab=div44}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=R45 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1790 0 1 {name=l89 sig_type=std_logic lab=div44}
C {lab_pin.sym} 600 1850 0 1 {name=l90 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=R46 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1790 0 1 {name=l91 sig_type=std_logic lab=tap}
C {lab_pin.sym} 900 1850 0 1 {name=l92 sig_type=std_logic lab=div46}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R47 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 1 {name=l93 sig_type=std_logic lab=div46}
C {lab_pin.sym} 1200 1850 0 1 {name=l94 sig_type=std_logic lab=div47}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=R48 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1790 0 1 {name=l95 sig_type=std_logic lab=div47}
C {lab_pin.sym} 1500 1850 0 1 {name=l96 sig_type=std_logic lab=div48}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R49 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l97 sig_type=std_logic lab=div48}
C {lab_pin.sym} 0 2110 0 1 {name=l98 sig_type=std_logic lab=div49}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=R50 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2050 0 1 {name=l99 sig_type=std_logic lab=div49}
C {lab_pin.sym} 300 2110 0 1 {name=l100 sig_type=std_logic lab=div50}
C {sg13g2_pr/rppd.sym} 600 2080 0 0 {name=R51 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2050 0 1 {name=l101 sig_type=std_logic lab=div50}
C {lab_pin.sym} 600 2110 0 1 {name=l102 sig_type=std_logic lab=div51}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=R52 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2050 0 1 {name=l103 sig_type=std_logic lab=div51}
C {lab_pin.sym} 900 2110 0 1 {name=l104 sig_type=std_logic lab=div52}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=R53 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 1 {name=l105 sig_type=std_logic lab=div52}
C {lab_pin.sym} 1200 2110 0 1 {name=l106 sig_type=std_logic lab=div53}
C {sg13g2_pr/rppd.sym} 1500 2080 0 0 {name=R54 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2050 0 1 {name=l107 sig_type=std_logic lab=div53}
C {lab_pin.sym} 1500 2110 0 1 {name=l108 sig_type=std_logic lab=div54}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R55 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 1 {name=l109 sig_type=std_logic lab=div54}
C {lab_pin.sym} 0 2370 0 1 {name=l110 sig_type=std_logic lab=div55}
C {sg13g2_pr/rppd.sym} 300 2340 0 0 {name=R56 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2310 0 1 {name=l111 sig_type=std_logic lab=div55}
C {lab_pin.sym} 300 2370 0 1 {name=l112 sig_type=std_logic lab=div56}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=R57 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2310 0 1 {name=l113 sig_type=std_logic lab=div56}
C {lab_pin.sym} 600 2370 0 1 {name=l114 sig_type=std_logic lab=div57}
C {sg13g2_pr/rppd.sym} 900 2340 0 0 {name=R58 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2310 0 1 {name=l115 sig_type=std_logic lab=div57}
C {lab_pin.sym} 900 2370 0 1 {name=l116 sig_type=std_logic lab=div58}
C {sg13g2_pr/rppd.sym} 1200 2340 0 0 {name=R59 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2310 0 1 {name=l117 sig_type=std_logic lab=div58}
C {lab_pin.sym} 1200 2370 0 1 {name=l118 sig_type=std_logic lab=div59}
C {sg13g2_pr/rppd.sym} 1500 2340 0 0 {name=R60 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2310 0 1 {name=l119 sig_type=std_logic lab=div59}
C {lab_pin.sym} 1500 2370 0 1 {name=l120 sig_type=std_logic lab=clamp}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R61 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l121 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 0 2630 0 1 {name=l122 sig_type=std_logic lab=div61}
C {sg13g2_pr/rppd.sym} 300 2600 0 0 {name=R62 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2570 0 1 {name=l123 sig_type=std_logic lab=div61}
C {lab_pin.sym} 300 2630 0 1 {name=l124 sig_type=std_logic lab=div62}
C {sg13g2_pr/rppd.sym} 600 2600 0 0 {name=R63 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2570 0 1 {name=l125 sig_type=std_logic lab=div62}
C {lab_pin.sym} 600 2630 0 1 {name=l126 sig_type=std_logic lab=div63}
C {sg13g2_pr/rppd.sym} 900 2600 0 0 {name=R64 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2570 0 1 {name=l127 sig_type=std_logic lab=div63}
C {lab_pin.sym} 900 2630 0 1 {name=l128 sig_type=std_logic lab=div64}
C {sg13g2_pr/rppd.sym} 1200 2600 0 0 {name=R65 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2570 0 1 {name=l129 sig_type=std_logic lab=div64}
C {lab_pin.sym} 1200 2630 0 1 {name=l130 sig_type=std_logic lab=div65}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=R66 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2570 0 1 {name=l131 sig_type=std_logic lab=div65}
C {lab_pin.sym} 1500 2630 0 1 {name=l132 sig_type=std_logic lab=div66}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R67 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 1 {name=l133 sig_type=std_logic lab=div66}
C {lab_pin.sym} 0 2890 0 1 {name=l134 sig_type=std_logic lab=div67}
C {sg13g2_pr/rppd.sym} 300 2860 0 0 {name=R68 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2830 0 1 {name=l135 sig_type=std_logic lab=div67}
C {lab_pin.sym} 300 2890 0 1 {name=l136 sig_type=std_logic lab=div68}
C {sg13g2_pr/rppd.sym} 600 2860 0 0 {name=R69 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2830 0 1 {name=l137 sig_type=std_logic lab=div68}
C {lab_pin.sym} 600 2890 0 1 {name=l138 sig_type=std_logic lab=div69}
C {sg13g2_pr/rppd.sym} 900 2860 0 0 {name=R70 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2830 0 1 {name=l139 sig_type=std_logic lab=div69}
C {lab_pin.sym} 900 2890 0 1 {name=l140 sig_type=std_logic lab=div70}
C {sg13g2_pr/rppd.sym} 1200 2860 0 0 {name=R71 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2830 0 1 {name=l141 sig_type=std_logic lab=div70}
C {lab_pin.sym} 1200 2890 0 1 {name=l142 sig_type=std_logic lab=div71}
C {sg13g2_pr/rppd.sym} 1500 2860 0 0 {name=R72 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2830 0 1 {name=l143 sig_type=std_logic lab=div71}
C {lab_pin.sym} 1500 2890 0 1 {name=l144 sig_type=std_logic lab=div72}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=R73 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3090 0 1 {name=l145 sig_type=std_logic lab=div72}
C {lab_pin.sym} 0 3150 0 1 {name=l146 sig_type=std_logic lab=div73}
C {sg13g2_pr/rppd.sym} 300 3120 0 0 {name=R74 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3090 0 1 {name=l147 sig_type=std_logic lab=div73}
C {lab_pin.sym} 300 3150 0 1 {name=l148 sig_type=std_logic lab=div74}
C {sg13g2_pr/rppd.sym} 600 3120 0 0 {name=R75 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3090 0 1 {name=l149 sig_type=std_logic lab=div74}
C {lab_pin.sym} 600 3150 0 1 {name=l150 sig_type=std_logic lab=div75}
C {sg13g2_pr/rppd.sym} 900 3120 0 0 {name=R76 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3090 0 1 {name=l151 sig_type=std_logic lab=div75}
C {lab_pin.sym} 900 3150 0 1 {name=l152 sig_type=std_logic lab=div76}
C {sg13g2_pr/rppd.sym} 1200 3120 0 0 {name=R77 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3090 0 1 {name=l153 sig_type=std_logic lab=div76}
C {lab_pin.sym} 1200 3150 0 1 {name=l154 sig_type=std_logic lab=div77}
C {sg13g2_pr/rppd.sym} 1500 3120 0 0 {name=R78 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3090 0 1 {name=l155 sig_type=std_logic lab=div77}
C {lab_pin.sym} 1500 3150 0 1 {name=l156 sig_type=std_logic lab=div78}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=R79 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3350 0 1 {name=l157 sig_type=std_logic lab=div78}
C {lab_pin.sym} 0 3410 0 1 {name=l158 sig_type=std_logic lab=div79}
C {sg13g2_pr/rppd.sym} 300 3380 0 0 {name=R80 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3350 0 1 {name=l159 sig_type=std_logic lab=div79}
C {lab_pin.sym} 300 3410 0 1 {name=l160 sig_type=std_logic lab=div80}
C {sg13g2_pr/rppd.sym} 600 3380 0 0 {name=R81 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3350 0 1 {name=l161 sig_type=std_logic lab=div80}
C {lab_pin.sym} 600 3410 0 1 {name=l162 sig_type=std_logic lab=div81}
C {sg13g2_pr/rppd.sym} 900 3380 0 0 {name=R82 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3350 0 1 {name=l163 sig_type=std_logic lab=div81}
C {lab_pin.sym} 900 3410 0 1 {name=l164 sig_type=std_logic lab=div82}
C {sg13g2_pr/rppd.sym} 1200 3380 0 0 {name=R83 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3350 0 1 {name=l165 sig_type=std_logic lab=div82}
C {lab_pin.sym} 1200 3410 0 1 {name=l166 sig_type=std_logic lab=div83}
C {sg13g2_pr/rppd.sym} 1500 3380 0 0 {name=R84 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3350 0 1 {name=l167 sig_type=std_logic lab=div83}
C {lab_pin.sym} 1500 3410 0 1 {name=l168 sig_type=std_logic lab=div84}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=R85 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3610 0 1 {name=l169 sig_type=std_logic lab=div84}
C {lab_pin.sym} 0 3670 0 1 {name=l170 sig_type=std_logic lab=div85}
C {sg13g2_pr/rppd.sym} 300 3640 0 0 {name=R86 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3610 0 1 {name=l171 sig_type=std_logic lab=div85}
C {lab_pin.sym} 300 3670 0 1 {name=l172 sig_type=std_logic lab=div86}
C {sg13g2_pr/rppd.sym} 600 3640 0 0 {name=R87 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3610 0 1 {name=l173 sig_type=std_logic lab=div86}
C {lab_pin.sym} 600 3670 0 1 {name=l174 sig_type=std_logic lab=div87}
C {sg13g2_pr/rppd.sym} 900 3640 0 0 {name=R88 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3610 0 1 {name=l175 sig_type=std_logic lab=div87}
C {lab_pin.sym} 900 3670 0 1 {name=l176 sig_type=std_logic lab=hyst}
C {sg13g2_pr/rppd.sym} 1200 3640 0 0 {name=R89 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {units 89 to 99 are shorted while the rail is not good, so the ratio alone gives a rising 2.46 V and a falling 2.20 V at vref 1.2 V} 1160 3700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 3610 0 1 {name=l177 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 1200 3670 0 1 {name=l178 sig_type=std_logic lab=div89}
C {sg13g2_pr/rppd.sym} 1500 3640 0 0 {name=R90 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3610 0 1 {name=l179 sig_type=std_logic lab=div89}
C {lab_pin.sym} 1500 3670 0 1 {name=l180 sig_type=std_logic lab=div90}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=R91 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3870 0 1 {name=l181 sig_type=std_logic lab=div90}
C {lab_pin.sym} 0 3930 0 1 {name=l182 sig_type=std_logic lab=div91}
C {sg13g2_pr/rppd.sym} 300 3900 0 0 {name=R92 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3870 0 1 {name=l183 sig_type=std_logic lab=div91}
C {lab_pin.sym} 300 3930 0 1 {name=l184 sig_type=std_logic lab=div92}
C {sg13g2_pr/rppd.sym} 600 3900 0 0 {name=R93 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3870 0 1 {name=l185 sig_type=std_logic lab=div92}
C {lab_pin.sym} 600 3930 0 1 {name=l186 sig_type=std_logic lab=div93}
C {sg13g2_pr/rppd.sym} 900 3900 0 0 {name=R94 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3870 0 1 {name=l187 sig_type=std_logic lab=div93}
C {lab_pin.sym} 900 3930 0 1 {name=l188 sig_type=std_logic lab=div94}
C {sg13g2_pr/rppd.sym} 1200 3900 0 0 {name=R95 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3870 0 1 {name=l189 sig_type=std_logic lab=div94}
C {lab_pin.sym} 1200 3930 0 1 {name=l190 sig_type=std_logic lab=div95}
C {sg13g2_pr/rppd.sym} 1500 3900 0 0 {name=R96 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3870 0 1 {name=l191 sig_type=std_logic lab=div95}
C {lab_pin.sym} 1500 3930 0 1 {name=l192 sig_type=std_logic lab=div96}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=R97 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4130 0 1 {name=l193 sig_type=std_logic lab=div96}
C {lab_pin.sym} 0 4190 0 1 {name=l194 sig_type=std_logic lab=div97}
C {sg13g2_pr/rppd.sym} 300 4160 0 0 {name=R98 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 4130 0 1 {name=l195 sig_type=std_logic lab=div97}
C {lab_pin.sym} 300 4190 0 1 {name=l196 sig_type=std_logic lab=div98}
C {sg13g2_pr/rppd.sym} 600 4160 0 0 {name=R99 w=0.5u l=129.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4130 0 1 {name=l197 sig_type=std_logic lab=div98}
C {lab_pin.sym} 600 4190 0 1 {name=l198 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4500 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, large area for offset} -40 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4470 0 1 {name=l199 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 4500 0 0 {name=l200 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 4530 0 1 {name=l201 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 4500 0 1 {name=l202 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4500 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4470 0 1 {name=l203 sig_type=std_logic lab=balance}
C {lab_pin.sym} 280 4500 0 0 {name=l204 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 4530 0 1 {name=l205 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 4500 0 1 {name=l206 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4500 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the tap side} 560 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4470 0 1 {name=l207 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 4500 0 0 {name=l208 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 4530 0 1 {name=l209 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 4500 0 1 {name=l210 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4500 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the vref side} 860 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4470 0 1 {name=l211 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 4500 0 0 {name=l212 sig_type=std_logic lab=balance}
C {lab_pin.sym} 920 4530 0 1 {name=l213 sig_type=std_logic lab=balance}
C {lab_pin.sym} 920 4500 0 1 {name=l214 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4500 0 0 {name=MB1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleed of about 20 nA, so the copies and their cascodes never rest between two off devices} 1160 4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4470 0 1 {name=l215 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 4500 0 0 {name=l216 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 4530 0 1 {name=l217 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 4500 0 1 {name=l218 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4500 0 0 {name=MB2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4470 0 1 {name=l219 sig_type=std_logic lab=balance}
C {lab_pin.sym} 1480 4500 0 0 {name=l220 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 4530 0 1 {name=l221 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 4500 0 1 {name=l222 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4760 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half a bias unit} -40 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4730 0 1 {name=l223 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 4760 0 0 {name=l224 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 4790 0 1 {name=l225 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 4760 0 1 {name=l226 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4760 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the tap side current} 260 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4730 0 1 {name=l227 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 4760 0 0 {name=l228 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 4790 0 1 {name=l229 sig_type=std_logic lab=copy}
C {lab_pin.sym} 320 4760 0 1 {name=l230 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4760 0 0 {name=MQ3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode on the divider node clamp (0.32 vdda before good, 0.39 vdda after), so MP3 never sees the rail from gate to drain while good is low (hv gate limit 3.3 V, SG13G2 process specification, section 2.5)} 560 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4730 0 1 {name=l231 sig_type=std_logic lab=copy}
C {lab_pin.sym} 580 4760 0 0 {name=l232 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 620 4790 0 1 {name=l233 sig_type=std_logic lab=good}
C {lab_pin.sym} 620 4760 0 1 {name=l234 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4760 0 0 {name=MS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks half the tail, so good trips where the pair balances and rests low while the bias is off} 860 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4730 0 1 {name=l235 sig_type=std_logic lab=good}
C {lab_pin.sym} 880 4760 0 0 {name=l236 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 4790 0 1 {name=l237 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 4760 0 1 {name=l238 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4760 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp, a threshold above the divider node clamp, so good stays under 2.7 V at a 3.6 V rail (SG13G2 process specification, section 2.5)} 1160 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4730 0 1 {name=l239 sig_type=std_logic lab=good}
C {lab_pin.sym} 1180 4760 0 0 {name=l240 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1220 4790 0 1 {name=l241 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 4760 0 1 {name=l242 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4760 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the vref side current, high while the rail is not good} 1460 4820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4730 0 1 {name=l243 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 4760 0 0 {name=l244 sig_type=std_logic lab=balance}
C {lab_pin.sym} 1520 4790 0 1 {name=l245 sig_type=std_logic lab=hcopy}
C {lab_pin.sym} 1520 4760 0 1 {name=l246 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5020 0 0 {name=MQ4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode as on good. Without it MP4 sees the whole rail from gate to drain while good (SG13G2 process specification, section 2.5)} -40 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4990 0 1 {name=l247 sig_type=std_logic lab=hcopy}
C {lab_pin.sym} -20 5020 0 0 {name=l248 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 5050 0 1 {name=l249 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 5020 0 1 {name=l250 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5020 0 0 {name=MSH l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks half the tail, so hold falls where good rises} 260 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4990 0 1 {name=l251 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 5020 0 0 {name=l252 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 5050 0 1 {name=l253 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 5020 0 1 {name=l254 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5020 0 0 {name=MD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp as on good} 560 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4990 0 1 {name=l255 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 5020 0 0 {name=l256 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 620 5050 0 1 {name=l257 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 5020 0 1 {name=l258 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5020 0 0 {name=MH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis switch, about 20 kohm against 0.74 Mohm} 860 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4990 0 1 {name=l259 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 880 5020 0 0 {name=l260 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 5050 0 1 {name=l261 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 5020 0 1 {name=l262 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 5020 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire load} 1160 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4990 0 1 {name=l263 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1200 5050 0 1 {name=l264 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 5020 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {wire load} 1460 5080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 4990 0 1 {name=l265 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1500 5050 0 1 {name=l266 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 5280 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {wire load to the level shifter} -40 5340 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 5250 0 1 {name=l267 sig_type=std_logic lab=good}
C {lab_pin.sym} 0 5310 0 1 {name=l268 sig_type=std_logic lab=vssa}
C {iopin.sym} 2000 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 2000 -170 0 0 {name=p2 lab=vssa}
C {ipin.sym} 2000 -140 0 0 {name=p3 lab=vref}
C {ipin.sym} 2000 -110 0 0 {name=p4 lab=nbias}
C {opin.sym} 2000 -80 0 0 {name=p5 lab=good}
