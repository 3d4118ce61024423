v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 170 0 1 {name=l2 lab=iin}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vssa}
T {MEN: enable switch in the bias input} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 520 170 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vssa}
T {MND: NMOS bias diode} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 820 170 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vssa}
T {MNOFF: holds the NMOS bias off when stopped} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1120 170 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 1120 230 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vssa}
T {MNM: feeds the PMOS bias diode} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1420 230 0 1 {name=l18 lab=pbias}
C {lab_pin.sym} 1420 170 0 1 {name=l19 lab=vcore}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=vcore}
T {MPD: PMOS bias diode} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l21 lab=en}
C {lab_pin.sym} 1720 230 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 1720 170 0 1 {name=l23 lab=vcore}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vcore}
T {MPOFF: holds the PMOS bias off when stopped} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l25 lab=en}
C {lab_pin.sym} 220 480 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 220 420 0 1 {name=l27 lab=vcore}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=vcore}
T {MIP: enable inverter} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l29 lab=en}
C {lab_pin.sym} 520 420 0 1 {name=l30 lab=enb}
C {lab_pin.sym} 520 480 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 520 450 0 1 {name=l32 lab=vssa}
T {MIN: enable inverter} 440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 820 480 0 1 {name=l34 lab=top1}
C {lab_pin.sym} 820 420 0 1 {name=l35 lab=vcore}
C {lab_pin.sym} 820 450 0 1 {name=l36 lab=vcore}
T {MPS1: PMOS starver, long for output resistance} 740 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l37 lab=ring5}
C {lab_pin.sym} 1120 480 0 1 {name=l38 lab=ring1}
C {lab_pin.sym} 1120 420 0 1 {name=l39 lab=top1}
C {lab_pin.sym} 1120 450 0 1 {name=l40 lab=vcore}
T {MPI1: stage PMOS} 1040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l41 lab=ring5}
C {lab_pin.sym} 1420 420 0 1 {name=l42 lab=ring1}
C {lab_pin.sym} 1420 480 0 1 {name=l43 lab=bottom1}
C {lab_pin.sym} 1420 450 0 1 {name=l44 lab=vssa}
T {MNI1: stage NMOS} 1340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MNS1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 1720 420 0 1 {name=l46 lab=bottom1}
C {lab_pin.sym} 1720 480 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1720 450 0 1 {name=l48 lab=vssa}
T {MNS1: NMOS starver, matches the diode} 1640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} 200 730 0 0 {name=l50 lab=vssa}
T {CW1: wire load} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l51 lab=en}
C {lab_pin.sym} 520 730 0 1 {name=l52 lab=ring1}
C {lab_pin.sym} 520 670 0 1 {name=l53 lab=vcore}
C {lab_pin.sym} 520 700 0 1 {name=l54 lab=vcore}
T {MH1: parks the ring high when stopped} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 820 730 0 1 {name=l56 lab=top2}
C {lab_pin.sym} 820 670 0 1 {name=l57 lab=vcore}
C {lab_pin.sym} 820 700 0 1 {name=l58 lab=vcore}
T {MPS2: PMOS starver, long for output resistance} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l59 lab=ring1}
C {lab_pin.sym} 1120 730 0 1 {name=l60 lab=ring2}
C {lab_pin.sym} 1120 670 0 1 {name=l61 lab=top2}
C {lab_pin.sym} 1120 700 0 1 {name=l62 lab=vcore}
T {MPI2: stage PMOS} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l63 lab=ring1}
C {lab_pin.sym} 1420 670 0 1 {name=l64 lab=ring2}
C {lab_pin.sym} 1420 730 0 1 {name=l65 lab=bottom2}
C {lab_pin.sym} 1420 700 0 1 {name=l66 lab=vssa}
T {MNI2: stage NMOS} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MNS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 1720 670 0 1 {name=l68 lab=bottom2}
C {lab_pin.sym} 1720 730 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 1720 700 0 1 {name=l70 lab=vssa}
T {MNS2: NMOS starver, matches the diode} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 950 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l71 lab=ring2}
C {lab_pin.sym} 200 980 0 0 {name=l72 lab=vssa}
T {CW2: wire load} 140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 950 0 0 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 520 920 0 1 {name=l74 lab=ring2}
C {lab_pin.sym} 520 980 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 520 950 0 1 {name=l76 lab=vssa}
T {ML2: parks the ring low when stopped} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 950 0 0 {name=MPS3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 950 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 820 980 0 1 {name=l78 lab=top3}
C {lab_pin.sym} 820 920 0 1 {name=l79 lab=vcore}
C {lab_pin.sym} 820 950 0 1 {name=l80 lab=vcore}
T {MPS3: PMOS starver, long for output resistance} 740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 950 0 0 {name=l81 lab=ring2}
C {lab_pin.sym} 1120 980 0 1 {name=l82 lab=ring3}
C {lab_pin.sym} 1120 920 0 1 {name=l83 lab=top3}
C {lab_pin.sym} 1120 950 0 1 {name=l84 lab=vcore}
T {MPI3: stage PMOS} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l85 lab=ring2}
C {lab_pin.sym} 1420 920 0 1 {name=l86 lab=ring3}
C {lab_pin.sym} 1420 980 0 1 {name=l87 lab=bottom3}
C {lab_pin.sym} 1420 950 0 1 {name=l88 lab=vssa}
T {MNI3: stage NMOS} 1340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=MNS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 1720 920 0 1 {name=l90 lab=bottom3}
C {lab_pin.sym} 1720 980 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1720 950 0 1 {name=l92 lab=vssa}
T {MNS3: NMOS starver, matches the diode} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l93 lab=ring3}
C {lab_pin.sym} 200 1230 0 0 {name=l94 lab=vssa}
T {CW3: wire load} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l95 lab=en}
C {lab_pin.sym} 520 1230 0 1 {name=l96 lab=ring3}
C {lab_pin.sym} 520 1170 0 1 {name=l97 lab=vcore}
C {lab_pin.sym} 520 1200 0 1 {name=l98 lab=vcore}
T {MH3: parks the ring high when stopped} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPS4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 820 1230 0 1 {name=l100 lab=top4}
C {lab_pin.sym} 820 1170 0 1 {name=l101 lab=vcore}
C {lab_pin.sym} 820 1200 0 1 {name=l102 lab=vcore}
T {MPS4: PMOS starver, long for output resistance} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l103 lab=ring3}
C {lab_pin.sym} 1120 1230 0 1 {name=l104 lab=ring4}
C {lab_pin.sym} 1120 1170 0 1 {name=l105 lab=top4}
C {lab_pin.sym} 1120 1200 0 1 {name=l106 lab=vcore}
T {MPI4: stage PMOS} 1040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l107 lab=ring3}
C {lab_pin.sym} 1420 1170 0 1 {name=l108 lab=ring4}
C {lab_pin.sym} 1420 1230 0 1 {name=l109 lab=bottom4}
C {lab_pin.sym} 1420 1200 0 1 {name=l110 lab=vssa}
T {MNI4: stage NMOS} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=MNS4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1200 0 0 {name=l111 lab=nbias}
C {lab_pin.sym} 1720 1170 0 1 {name=l112 lab=bottom4}
C {lab_pin.sym} 1720 1230 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 1720 1200 0 1 {name=l114 lab=vssa}
T {MNS4: NMOS starver, matches the diode} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1450 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1420 0 0 {name=l115 lab=ring4}
C {lab_pin.sym} 200 1480 0 0 {name=l116 lab=vssa}
T {CW4: wire load} 140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1450 0 0 {name=ML4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l117 lab=enb}
C {lab_pin.sym} 520 1420 0 1 {name=l118 lab=ring4}
C {lab_pin.sym} 520 1480 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 520 1450 0 1 {name=l120 lab=vssa}
T {ML4: parks the ring low when stopped} 440 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1450 0 0 {name=MPS5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1450 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} 820 1480 0 1 {name=l122 lab=top5}
C {lab_pin.sym} 820 1420 0 1 {name=l123 lab=vcore}
C {lab_pin.sym} 820 1450 0 1 {name=l124 lab=vcore}
T {MPS5: PMOS starver, long for output resistance} 740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1450 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1450 0 0 {name=l125 lab=ring4}
C {lab_pin.sym} 1120 1480 0 1 {name=l126 lab=ring5}
C {lab_pin.sym} 1120 1420 0 1 {name=l127 lab=top5}
C {lab_pin.sym} 1120 1450 0 1 {name=l128 lab=vcore}
T {MPI5: stage PMOS} 1040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 0 {name=l129 lab=ring4}
C {lab_pin.sym} 1420 1420 0 1 {name=l130 lab=ring5}
C {lab_pin.sym} 1420 1480 0 1 {name=l131 lab=bottom5}
C {lab_pin.sym} 1420 1450 0 1 {name=l132 lab=vssa}
T {MNI5: stage NMOS} 1340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1450 0 0 {name=MNS5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1450 0 0 {name=l133 lab=nbias}
C {lab_pin.sym} 1720 1420 0 1 {name=l134 lab=bottom5}
C {lab_pin.sym} 1720 1480 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 1720 1450 0 1 {name=l136 lab=vssa}
T {MNS5: NMOS starver, matches the diode} 1640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l137 lab=ring5}
C {lab_pin.sym} 200 1730 0 0 {name=l138 lab=vssa}
T {CW5: wire load} 140 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=MH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1700 0 0 {name=l139 lab=en}
C {lab_pin.sym} 520 1730 0 1 {name=l140 lab=ring5}
C {lab_pin.sym} 520 1670 0 1 {name=l141 lab=vcore}
C {lab_pin.sym} 520 1700 0 1 {name=l142 lab=vcore}
T {MH5: parks the ring high when stopped} 440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=MB1P l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1700 0 0 {name=l143 lab=ring5}
C {lab_pin.sym} 820 1730 0 1 {name=l144 lab=buffer1}
C {lab_pin.sym} 820 1670 0 1 {name=l145 lab=vcore}
C {lab_pin.sym} 820 1700 0 1 {name=l146 lab=vcore}
T {MB1P: first buffer, long to limit crowbar on slow edges} 740 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1700 0 0 {name=MB1N l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1700 0 0 {name=l147 lab=ring5}
C {lab_pin.sym} 1120 1670 0 1 {name=l148 lab=buffer1}
C {lab_pin.sym} 1120 1730 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 1120 1700 0 1 {name=l150 lab=vssa}
T {MB1N: first buffer} 1040 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1700 0 0 {name=l151 lab=buffer1}
C {lab_pin.sym} 1420 1730 0 1 {name=l152 lab=buffer2}
C {lab_pin.sym} 1420 1670 0 1 {name=l153 lab=vcore}
C {lab_pin.sym} 1420 1700 0 1 {name=l154 lab=vcore}
T {MB2P: second buffer} 1340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1700 0 0 {name=l155 lab=buffer1}
C {lab_pin.sym} 1720 1670 0 1 {name=l156 lab=buffer2}
C {lab_pin.sym} 1720 1730 0 1 {name=l157 lab=vssa}
C {lab_pin.sym} 1720 1700 0 1 {name=l158 lab=vssa}
T {MB2N: second buffer} 1640 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1950 0 0 {name=l159 lab=buffer2}
C {lab_pin.sym} 220 1980 0 1 {name=l160 lab=osc}
C {lab_pin.sym} 220 1920 0 1 {name=l161 lab=vcore}
C {lab_pin.sym} 220 1950 0 1 {name=l162 lab=vcore}
T {MB3P: output driver for 10 fF plus a clock pin} 140 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1950 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1950 0 0 {name=l163 lab=buffer2}
C {lab_pin.sym} 520 1920 0 1 {name=l164 lab=osc}
C {lab_pin.sym} 520 1980 0 1 {name=l165 lab=vssa}
C {lab_pin.sym} 520 1950 0 1 {name=l166 lab=vssa}
T {MB3N: output driver} 440 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1950 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1920 0 0 {name=l167 lab=buffer1}
C {lab_pin.sym} 800 1980 0 0 {name=l168 lab=vssa}
T {CB1: wire load} 740 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1950 0 0 {name=CB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 1920 0 0 {name=l169 lab=buffer2}
C {lab_pin.sym} 1100 1980 0 0 {name=l170 lab=vssa}
T {CB2: wire load} 1040 2000 0 0 0.2 0.2 {}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=vcore}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} 60 -340 0 0 {name=p2 lab=en}
C {ipin.sym} 60 -310 0 0 {name=p3 lab=iin}
C {opin.sym} 60 -280 0 0 {name=p4 lab=osc}
