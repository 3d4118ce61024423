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
C {lab_pin.sym} 1380 450 0 0 {name=l37 lab=sense3}
C {lab_pin.sym} 1420 420 0 1 {name=l38 lab=top1}
C {lab_pin.sym} 1420 480 0 1 {name=l39 lab=ring1}
C {lab_pin.sym} 1420 450 0 1 {name=l40 lab=vcore}
T {MPI1: switch, driven rail to rail by the sense buffer} 1340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l41 lab=sense3}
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
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CL1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} 500 730 0 0 {name=l50 lab=vssa}
T {CL1: linear load, 37.5 fF, about 10 times the devices on the node} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1120 670 0 1 {name=l54 lab=vcore}
C {lab_pin.sym} 1120 730 0 1 {name=l55 lab=ring1}
C {lab_pin.sym} 1120 700 0 1 {name=l56 lab=vcore}
T {MH1: parks the ring high when stopped} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MSA1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l57 lab=ring1}
C {lab_pin.sym} 1420 670 0 1 {name=l58 lab=vcore}
C {lab_pin.sym} 1420 730 0 1 {name=l59 lab=senseb1}
C {lab_pin.sym} 1420 700 0 1 {name=l60 lab=vcore}
T {MSA1P: sense inverter, long to limit crowbar on the slow ramp} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MSA1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l61 lab=ring1}
C {lab_pin.sym} 1720 670 0 1 {name=l62 lab=senseb1}
C {lab_pin.sym} 1720 730 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1720 700 0 1 {name=l64 lab=vssa}
T {MSA1N: sense inverter} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MSB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 950 0 0 {name=l65 lab=senseb1}
C {lab_pin.sym} 220 920 0 1 {name=l66 lab=vcore}
C {lab_pin.sym} 220 980 0 1 {name=l67 lab=sense1}
C {lab_pin.sym} 220 950 0 1 {name=l68 lab=vcore}
T {MSB1P: drives the next switches} 140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 950 0 0 {name=MSB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l69 lab=senseb1}
C {lab_pin.sym} 520 920 0 1 {name=l70 lab=sense1}
C {lab_pin.sym} 520 980 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 520 950 0 1 {name=l72 lab=vssa}
T {MSB1N: drives the next switches} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=MPS2 l=2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 950 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1120 920 0 1 {name=l76 lab=vcore}
C {lab_pin.sym} 1120 980 0 1 {name=l77 lab=top2}
C {lab_pin.sym} 1120 950 0 1 {name=l78 lab=vcore}
T {MPS2: starver, four copies of MPD, so 4 iin} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l79 lab=sense1}
C {lab_pin.sym} 1420 920 0 1 {name=l80 lab=top2}
C {lab_pin.sym} 1420 980 0 1 {name=l81 lab=ring2}
C {lab_pin.sym} 1420 950 0 1 {name=l82 lab=vcore}
T {MPI2: switch, driven rail to rail by the sense buffer} 1340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l83 lab=sense1}
C {lab_pin.sym} 1720 920 0 1 {name=l84 lab=ring2}
C {lab_pin.sym} 1720 980 0 1 {name=l85 lab=bottom2}
C {lab_pin.sym} 1720 950 0 1 {name=l86 lab=vssa}
T {MNI2: switch} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNS2 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l87 lab=iin}
C {lab_pin.sym} 220 1170 0 1 {name=l88 lab=bottom2}
C {lab_pin.sym} 220 1230 0 1 {name=l89 lab=vssa}
C {lab_pin.sym} 220 1200 0 1 {name=l90 lab=vssa}
T {MNS2: starver, four copies of MND, so 4 iin} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=CL2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l91 lab=ring2}
C {lab_pin.sym} 500 1230 0 0 {name=l92 lab=vssa}
T {CL2: linear load, 37.5 fF, about 10 times the devices on the node} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 1120 1170 0 1 {name=l96 lab=ring2}
C {lab_pin.sym} 1120 1230 0 1 {name=l97 lab=vssa}
C {lab_pin.sym} 1120 1200 0 1 {name=l98 lab=vssa}
T {ML2: parks the ring low when stopped} 1040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MSA2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l99 lab=ring2}
C {lab_pin.sym} 1420 1170 0 1 {name=l100 lab=vcore}
C {lab_pin.sym} 1420 1230 0 1 {name=l101 lab=senseb2}
C {lab_pin.sym} 1420 1200 0 1 {name=l102 lab=vcore}
T {MSA2P: sense inverter, long to limit crowbar on the slow ramp} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=MSA2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1200 0 0 {name=l103 lab=ring2}
C {lab_pin.sym} 1720 1170 0 1 {name=l104 lab=senseb2}
C {lab_pin.sym} 1720 1230 0 1 {name=l105 lab=vssa}
C {lab_pin.sym} 1720 1200 0 1 {name=l106 lab=vssa}
T {MSA2N: sense inverter} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=MSB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1450 0 0 {name=l107 lab=senseb2}
C {lab_pin.sym} 220 1420 0 1 {name=l108 lab=vcore}
C {lab_pin.sym} 220 1480 0 1 {name=l109 lab=sense2}
C {lab_pin.sym} 220 1450 0 1 {name=l110 lab=vcore}
T {MSB2P: drives the next switches} 140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1450 0 0 {name=MSB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l111 lab=senseb2}
C {lab_pin.sym} 520 1420 0 1 {name=l112 lab=sense2}
C {lab_pin.sym} 520 1480 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 520 1450 0 1 {name=l114 lab=vssa}
T {MSB2N: drives the next switches} 440 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1450 0 0 {name=MPS3 l=2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1450 0 0 {name=l117 lab=pbias}
C {lab_pin.sym} 1120 1420 0 1 {name=l118 lab=vcore}
C {lab_pin.sym} 1120 1480 0 1 {name=l119 lab=top3}
C {lab_pin.sym} 1120 1450 0 1 {name=l120 lab=vcore}
T {MPS3: starver, four copies of MPD, so 4 iin} 1040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1450 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 0 {name=l121 lab=sense2}
C {lab_pin.sym} 1420 1420 0 1 {name=l122 lab=top3}
C {lab_pin.sym} 1420 1480 0 1 {name=l123 lab=ring3}
C {lab_pin.sym} 1420 1450 0 1 {name=l124 lab=vcore}
T {MPI3: switch, driven rail to rail by the sense buffer} 1340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1450 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1450 0 0 {name=l125 lab=sense2}
C {lab_pin.sym} 1720 1420 0 1 {name=l126 lab=ring3}
C {lab_pin.sym} 1720 1480 0 1 {name=l127 lab=bottom3}
C {lab_pin.sym} 1720 1450 0 1 {name=l128 lab=vssa}
T {MNI3: switch} 1640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MNS3 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l129 lab=iin}
C {lab_pin.sym} 220 1670 0 1 {name=l130 lab=bottom3}
C {lab_pin.sym} 220 1730 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 220 1700 0 1 {name=l132 lab=vssa}
T {MNS3: starver, four copies of MND, so 4 iin} 140 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1700 0 0 {name=CL3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 0 {name=l133 lab=ring3}
C {lab_pin.sym} 500 1730 0 0 {name=l134 lab=vssa}
T {CL3: linear load, 37.5 fF, about 10 times the devices on the node} 440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1700 0 0 {name=l137 lab=en}
C {lab_pin.sym} 1120 1670 0 1 {name=l138 lab=vcore}
C {lab_pin.sym} 1120 1730 0 1 {name=l139 lab=ring3}
C {lab_pin.sym} 1120 1700 0 1 {name=l140 lab=vcore}
T {MH3: parks the ring high when stopped} 1040 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MSA3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1700 0 0 {name=l141 lab=ring3}
C {lab_pin.sym} 1420 1670 0 1 {name=l142 lab=vcore}
C {lab_pin.sym} 1420 1730 0 1 {name=l143 lab=senseb3}
C {lab_pin.sym} 1420 1700 0 1 {name=l144 lab=vcore}
T {MSA3P: sense inverter, long to limit crowbar on the slow ramp} 1340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MSA3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1700 0 0 {name=l145 lab=ring3}
C {lab_pin.sym} 1720 1670 0 1 {name=l146 lab=senseb3}
C {lab_pin.sym} 1720 1730 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1720 1700 0 1 {name=l148 lab=vssa}
T {MSA3N: sense inverter} 1640 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=MSB3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1950 0 0 {name=l149 lab=senseb3}
C {lab_pin.sym} 220 1920 0 1 {name=l150 lab=vcore}
C {lab_pin.sym} 220 1980 0 1 {name=l151 lab=sense3}
C {lab_pin.sym} 220 1950 0 1 {name=l152 lab=vcore}
T {MSB3P: drives the next switches} 140 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1950 0 0 {name=MSB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1950 0 0 {name=l153 lab=senseb3}
C {lab_pin.sym} 520 1920 0 1 {name=l154 lab=sense3}
C {lab_pin.sym} 520 1980 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 520 1950 0 1 {name=l156 lab=vssa}
T {MSB3N: drives the next switches} 440 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1950 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1950 0 0 {name=l159 lab=sense3}
C {lab_pin.sym} 1120 1920 0 1 {name=l160 lab=vcore}
C {lab_pin.sym} 1120 1980 0 1 {name=l161 lab=buffer}
C {lab_pin.sym} 1120 1950 0 1 {name=l162 lab=vcore}
T {MB2P: output buffer} 1040 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1950 0 0 {name=l163 lab=sense3}
C {lab_pin.sym} 1420 1920 0 1 {name=l164 lab=buffer}
C {lab_pin.sym} 1420 1980 0 1 {name=l165 lab=vssa}
C {lab_pin.sym} 1420 1950 0 1 {name=l166 lab=vssa}
T {MB2N: output buffer} 1340 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1950 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 0 {name=l167 lab=buffer}
C {lab_pin.sym} 1720 1920 0 1 {name=l168 lab=vcore}
C {lab_pin.sym} 1720 1980 0 1 {name=l169 lab=osc}
C {lab_pin.sym} 1720 1950 0 1 {name=l170 lab=vcore}
T {MB3P: output driver for 10 fF plus three clock pins} 1640 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2200 0 0 {name=l171 lab=buffer}
C {lab_pin.sym} 220 2170 0 1 {name=l172 lab=osc}
C {lab_pin.sym} 220 2230 0 1 {name=l173 lab=vssa}
C {lab_pin.sym} 220 2200 0 1 {name=l174 lab=vssa}
T {MB3N: output driver} 140 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2450 0 0 {name=MTP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTP1: parks top1 at the rail when stopped, where it agrees with the ring's own park} 140 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2420 0 1 {name=l300 lab=vcore}
C {lab_pin.sym} 180 2450 0 0 {name=l301 lab=en}
C {lab_pin.sym} 220 2480 0 1 {name=l302 lab=top1}
C {lab_pin.sym} 220 2450 0 1 {name=l303 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2450 0 0 {name=MTP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTP2: parks top2 at the rail when stopped, where it agrees with the ring's own park} 440 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2420 0 1 {name=l304 lab=vcore}
C {lab_pin.sym} 480 2450 0 0 {name=l305 lab=en}
C {lab_pin.sym} 520 2480 0 1 {name=l306 lab=top2}
C {lab_pin.sym} 520 2450 0 1 {name=l307 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2450 0 0 {name=MTP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MTP3: parks top3 at the rail when stopped, where it agrees with the ring's own park} 740 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2420 0 1 {name=l308 lab=vcore}
C {lab_pin.sym} 780 2450 0 0 {name=l309 lab=en}
C {lab_pin.sym} 820 2480 0 1 {name=l310 lab=top3}
C {lab_pin.sym} 820 2450 0 1 {name=l311 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2450 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN2: parks bottom2 at the rail when stopped, where it agrees with the ring's own park} 1040 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 2420 0 1 {name=l312 lab=bottom2}
C {lab_pin.sym} 1080 2450 0 0 {name=l313 lab=enb}
C {lab_pin.sym} 1120 2480 0 1 {name=l314 lab=vssa}
C {lab_pin.sym} 1120 2450 0 1 {name=l315 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2450 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN3: parks bottom3 at the rail when stopped, where it agrees with the ring's own park} 1340 2500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2420 0 1 {name=l316 lab=bottom3}
C {lab_pin.sym} 1380 2450 0 0 {name=l317 lab=enb}
C {lab_pin.sym} 1420 2480 0 1 {name=l318 lab=vssa}
C {lab_pin.sym} 1420 2450 0 1 {name=l319 lab=vssa}
C {iopin.sym} 60 -400 0 0 {name=p0 lab=vcore}
C {iopin.sym} 60 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} 60 -340 0 0 {name=p2 lab=en}
C {ipin.sym} 60 -310 0 0 {name=p3 lab=iin}
C {opin.sym} 60 -280 0 0 {name=p4 lab=osc}
