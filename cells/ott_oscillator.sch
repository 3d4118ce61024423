v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=iin}
C {lab_pin.sym} 220 170 0 1 {name=l2 lab=iin}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vssa}
T {MND: bias diode, strong inversion so the 1:4 mirrors hold their ratio over temperature} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 520 170 0 1 {name=l6 lab=iin}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vssa}
T {MNOFF: holds the bias off when stopped, sinking iin} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=iin}
C {lab_pin.sym} 820 170 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vssa}
T {MNM: copy of MND, iin into the PMOS diode at the same drain voltage} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPD l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1120 170 0 1 {name=l14 lab=vcore}
C {lab_pin.sym} 1120 230 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vcore}
T {MPD: PMOS bias diode, strong inversion} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1420 170 0 1 {name=l18 lab=vcore}
C {lab_pin.sym} 1420 230 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=vcore}
T {MPOFF: holds the PMOS bias off when stopped} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l21 lab=en}
C {lab_pin.sym} 1720 170 0 1 {name=l22 lab=vcore}
C {lab_pin.sym} 1720 230 0 1 {name=l23 lab=enb}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vcore}
T {MIP: enable inverter} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l25 lab=en}
C {lab_pin.sym} 220 420 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 220 480 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 220 450 0 1 {name=l28 lab=vssa}
T {MIN: enable inverter} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 450 0 0 {name=CBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l29 lab=iin}
C {lab_pin.sym} 500 480 0 0 {name=l30 lab=vssa}
T {CBN: holds the bias against the starvers kickback} 440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 450 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l31 lab=vcore}
C {lab_pin.sym} 800 480 0 0 {name=l32 lab=pbias}
T {CBP: holds pbias against the starvers kickback} 740 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=MPS1 l=2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1120 420 0 1 {name=l34 lab=vcore}
C {lab_pin.sym} 1120 480 0 1 {name=l35 lab=top1}
C {lab_pin.sym} 1120 450 0 1 {name=l36 lab=vcore}
T {MPS1: starver, four copies of MPD, so 4 iin} 1040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l37 lab=ring3}
C {lab_pin.sym} 1420 420 0 1 {name=l38 lab=top1}
C {lab_pin.sym} 1420 480 0 1 {name=l39 lab=ring1}
C {lab_pin.sym} 1420 450 0 1 {name=l40 lab=vcore}
T {MPI1: switch, wide so the starver sets the current} 1340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l41 lab=ring3}
C {lab_pin.sym} 1720 420 0 1 {name=l42 lab=ring1}
C {lab_pin.sym} 1720 480 0 1 {name=l43 lab=bottom1}
C {lab_pin.sym} 1720 450 0 1 {name=l44 lab=vssa}
T {MNI1: switch} 1640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNS1 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l45 lab=iin}
C {lab_pin.sym} 220 670 0 1 {name=l46 lab=bottom1}
C {lab_pin.sym} 220 730 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 220 700 0 1 {name=l48 lab=vssa}
T {MNS1: starver, four copies of MND, so 4 iin} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CL1 model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} 500 730 0 0 {name=l50 lab=vssa}
T {CL1: linear load, 42 fF, about ten times the devices and wire on the node} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPS2 l=2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 820 670 0 1 {name=l52 lab=vcore}
C {lab_pin.sym} 820 730 0 1 {name=l53 lab=top2}
C {lab_pin.sym} 820 700 0 1 {name=l54 lab=vcore}
T {MPS2: starver, four copies of MPD, so 4 iin} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l55 lab=ring1}
C {lab_pin.sym} 1120 670 0 1 {name=l56 lab=top2}
C {lab_pin.sym} 1120 730 0 1 {name=l57 lab=ring2}
C {lab_pin.sym} 1120 700 0 1 {name=l58 lab=vcore}
T {MPI2: switch, wide so the starver sets the current} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l59 lab=ring1}
C {lab_pin.sym} 1420 670 0 1 {name=l60 lab=ring2}
C {lab_pin.sym} 1420 730 0 1 {name=l61 lab=bottom2}
C {lab_pin.sym} 1420 700 0 1 {name=l62 lab=vssa}
T {MNI2: switch} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MNS2 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l63 lab=iin}
C {lab_pin.sym} 1720 670 0 1 {name=l64 lab=bottom2}
C {lab_pin.sym} 1720 730 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 1720 700 0 1 {name=l66 lab=vssa}
T {MNS2: starver, four copies of MND, so 4 iin} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 950 0 0 {name=CL2 model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l67 lab=ring2}
C {lab_pin.sym} 200 980 0 0 {name=l68 lab=vssa}
T {CL2: linear load, 42 fF, about ten times the devices and wire on the node} 140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 950 0 0 {name=MPS3 l=2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 520 920 0 1 {name=l70 lab=vcore}
C {lab_pin.sym} 520 980 0 1 {name=l71 lab=top3}
C {lab_pin.sym} 520 950 0 1 {name=l72 lab=vcore}
T {MPS3: starver, four copies of MPD, so 4 iin} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 950 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 950 0 0 {name=l73 lab=ring2}
C {lab_pin.sym} 820 920 0 1 {name=l74 lab=top3}
C {lab_pin.sym} 820 980 0 1 {name=l75 lab=ring3}
C {lab_pin.sym} 820 950 0 1 {name=l76 lab=vcore}
T {MPI3: switch, wide so the starver sets the current} 740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 950 0 0 {name=l77 lab=ring2}
C {lab_pin.sym} 1120 920 0 1 {name=l78 lab=ring3}
C {lab_pin.sym} 1120 980 0 1 {name=l79 lab=bottom3}
C {lab_pin.sym} 1120 950 0 1 {name=l80 lab=vssa}
T {MNI3: switch} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MNS3 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l81 lab=iin}
C {lab_pin.sym} 1420 920 0 1 {name=l82 lab=bottom3}
C {lab_pin.sym} 1420 980 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1420 950 0 1 {name=l84 lab=vssa}
T {MNS3: starver, four copies of MND, so 4 iin} 1340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 950 0 0 {name=CL3 model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 920 0 0 {name=l85 lab=ring3}
C {lab_pin.sym} 1700 980 0 0 {name=l86 lab=vssa}
T {CL3: linear load, 42 fF, about ten times the devices and wire on the node} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l87 lab=en}
C {lab_pin.sym} 220 1170 0 1 {name=l88 lab=vcore}
C {lab_pin.sym} 220 1230 0 1 {name=l89 lab=ring1}
C {lab_pin.sym} 220 1200 0 1 {name=l90 lab=vcore}
T {MH1: parks ring1 high when stopped} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 520 1170 0 1 {name=l92 lab=ring2}
C {lab_pin.sym} 520 1230 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 520 1200 0 1 {name=l94 lab=vssa}
T {ML2: parks ring2 low when stopped} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l95 lab=en}
C {lab_pin.sym} 820 1170 0 1 {name=l96 lab=vcore}
C {lab_pin.sym} 820 1230 0 1 {name=l97 lab=ring3}
C {lab_pin.sym} 820 1200 0 1 {name=l98 lab=vcore}
T {MH3: parks ring3 high when stopped} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MTP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l99 lab=en}
C {lab_pin.sym} 1120 1170 0 1 {name=l100 lab=vcore}
C {lab_pin.sym} 1120 1230 0 1 {name=l101 lab=top1}
C {lab_pin.sym} 1120 1200 0 1 {name=l102 lab=vcore}
T {MTP1: parks top1 high when stopped, where its stage parks too} 1040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MTP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l103 lab=en}
C {lab_pin.sym} 1420 1170 0 1 {name=l104 lab=vcore}
C {lab_pin.sym} 1420 1230 0 1 {name=l105 lab=top2}
C {lab_pin.sym} 1420 1200 0 1 {name=l106 lab=vcore}
T {MTP2: parks top2 high when stopped, where its stage parks too} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MTP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1200 0 0 {name=l107 lab=en}
C {lab_pin.sym} 1720 1170 0 1 {name=l108 lab=vcore}
C {lab_pin.sym} 1720 1230 0 1 {name=l109 lab=top3}
C {lab_pin.sym} 1720 1200 0 1 {name=l110 lab=vcore}
T {MTP3: parks top3 high when stopped, where its stage parks too} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1450 0 0 {name=l111 lab=en}
C {lab_pin.sym} 220 1420 0 1 {name=l112 lab=vcore}
C {lab_pin.sym} 220 1480 0 1 {name=l113 lab=bottom1}
C {lab_pin.sym} 220 1450 0 1 {name=l114 lab=vcore}
T {MBP1: parks bottom1 high when stopped, as ring1 is} 140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1450 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 520 1420 0 1 {name=l116 lab=bottom2}
C {lab_pin.sym} 520 1480 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 520 1450 0 1 {name=l118 lab=vssa}
T {MBN2: parks bottom2 low when stopped, where its stage parks too} 440 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1450 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 820 1420 0 1 {name=l120 lab=bottom3}
C {lab_pin.sym} 820 1480 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 820 1450 0 1 {name=l122 lab=vssa}
T {MBN3: parks bottom3 low when stopped, where its stage parks too} 740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1450 0 0 {name=MB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1450 0 0 {name=l123 lab=ring3}
C {lab_pin.sym} 1120 1420 0 1 {name=l124 lab=vcore}
C {lab_pin.sym} 1120 1480 0 1 {name=l125 lab=buffer}
C {lab_pin.sym} 1120 1450 0 1 {name=l126 lab=vcore}
T {MB2P: output buffer, small so ring3 carries little more than the other nodes} 1040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 0 {name=l127 lab=ring3}
C {lab_pin.sym} 1420 1420 0 1 {name=l128 lab=buffer}
C {lab_pin.sym} 1420 1480 0 1 {name=l129 lab=vssa}
C {lab_pin.sym} 1420 1450 0 1 {name=l130 lab=vssa}
T {MB2N: output buffer} 1340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1450 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1450 0 0 {name=l131 lab=buffer}
C {lab_pin.sym} 1720 1420 0 1 {name=l132 lab=vcore}
C {lab_pin.sym} 1720 1480 0 1 {name=l133 lab=osc}
C {lab_pin.sym} 1720 1450 0 1 {name=l134 lab=vcore}
T {MB3P: output driver for 10 fF plus three clock pins} 1640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l135 lab=buffer}
C {lab_pin.sym} 220 1670 0 1 {name=l136 lab=osc}
C {lab_pin.sym} 220 1730 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} 220 1700 0 1 {name=l138 lab=vssa}
T {MB3N: output driver} 140 1750 0 0 0.2 0.2 {}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=vcore}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} 60 -340 0 0 {name=p2 lab=en}
C {ipin.sym} 60 -310 0 0 {name=p3 lab=iin}
C {opin.sym} 60 -280 0 0 {name=p4 lab=osc}
