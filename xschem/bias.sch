v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=PD_H}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=PDB_H}
C {opin.sym} -600 -310 0 0 {name=p4 lab=IRX}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ICMREF}
C {opin.sym} -600 -250 0 0 {name=p6 lab=IDACA}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ICMFBA}
C {opin.sym} -600 -190 0 0 {name=p8 lab=IDACB}
C {opin.sym} -600 -160 0 0 {name=p9 lab=ICMFBB}
C {opin.sym} -600 -145 0 0 {name=p12 lab=IFS}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=MID0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {self-cascode unit, bottom half in triode} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MB0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=MID0}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=PD_H}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {grounds the mirror gates in sleep} 480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=IRX}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=MID1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=MID1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MSW1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=IRX}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=BOOST}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=BST1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
T {boost switch, on 40 ns after wake} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MBST1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=BST1}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {short boost device, light on the gate line} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 220 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 190 0 0 {name=l29 lab=IRX}
C {lab_pin.sym} 260 250 0 0 {name=l30 lab=VSS}
T {no boost on the cmref line: a boosted tail overdrives its pair and VREF overshoots at wake} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l31 lab=ICMREF}
C {lab_pin.sym} 500 220 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 540 250 0 0 {name=l33 lab=MID2}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MB2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l35 lab=MID2}
C {lab_pin.sym} 760 220 0 0 {name=l36 lab=GATE}
C {lab_pin.sym} 800 250 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 220 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l47 lab=ICMREF}
C {lab_pin.sym} 0 470 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l49 lab=IDACA}
C {lab_pin.sym} 240 440 0 0 {name=l50 lab=GATE}
C {lab_pin.sym} 280 470 0 0 {name=l51 lab=MID3}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MB3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=MID3}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=GATE}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MSW3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l57 lab=IDACA}
C {lab_pin.sym} 760 440 0 0 {name=l58 lab=BOOST}
C {lab_pin.sym} 800 470 0 0 {name=l59 lab=BST3}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MBST3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l61 lab=BST3}
C {lab_pin.sym} 1020 440 0 0 {name=l62 lab=GATE}
C {lab_pin.sym} 1060 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 440 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l65 lab=IDACA}
C {lab_pin.sym} 1300 470 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MT4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=ICMFBA}
C {lab_pin.sym} -20 660 0 0 {name=l68 lab=GATE}
C {lab_pin.sym} 20 690 0 0 {name=l69 lab=MID4}
C {lab_pin.sym} 20 660 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=MB4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l71 lab=MID4}
C {lab_pin.sym} 240 660 0 0 {name=l72 lab=GATE}
C {lab_pin.sym} 280 690 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 280 660 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=MSW4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=ICMFBA}
C {lab_pin.sym} 500 660 0 0 {name=l76 lab=BOOST}
C {lab_pin.sym} 540 690 0 0 {name=l77 lab=BST4}
C {lab_pin.sym} 540 660 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MBST4 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=BST4}
C {lab_pin.sym} 760 660 0 0 {name=l80 lab=GATE}
C {lab_pin.sym} 800 690 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 660 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l83 lab=ICMFBA}
C {lab_pin.sym} 1040 690 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=MT5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l85 lab=IDACB}
C {lab_pin.sym} 1280 660 0 0 {name=l86 lab=GATE}
C {lab_pin.sym} 1320 690 0 0 {name=l87 lab=MID5}
C {lab_pin.sym} 1320 660 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MB5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l89 lab=MID5}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=GATE}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MSW5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l93 lab=IDACB}
C {lab_pin.sym} 240 880 0 0 {name=l94 lab=BOOST}
C {lab_pin.sym} 280 910 0 0 {name=l95 lab=BST5}
C {lab_pin.sym} 280 880 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MBST5 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l97 lab=BST5}
C {lab_pin.sym} 500 880 0 0 {name=l98 lab=GATE}
C {lab_pin.sym} 540 910 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 540 880 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 880 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l101 lab=IDACB}
C {lab_pin.sym} 780 910 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MT6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l103 lab=ICMFBB}
C {lab_pin.sym} 1020 880 0 0 {name=l104 lab=GATE}
C {lab_pin.sym} 1060 910 0 0 {name=l105 lab=MID6}
C {lab_pin.sym} 1060 880 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=MB6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l107 lab=MID6}
C {lab_pin.sym} 1280 880 0 0 {name=l108 lab=GATE}
C {lab_pin.sym} 1320 910 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1320 880 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MSW6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l111 lab=ICMFBB}
C {lab_pin.sym} -20 1100 0 0 {name=l112 lab=BOOST}
C {lab_pin.sym} 20 1130 0 0 {name=l113 lab=BST6}
C {lab_pin.sym} 20 1100 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MBST6 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l115 lab=BST6}
C {lab_pin.sym} 240 1100 0 0 {name=l116 lab=GATE}
C {lab_pin.sym} 280 1130 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l119 lab=ICMFBB}
C {lab_pin.sym} 520 1130 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=CW0 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=l121 lab=IBIAS}
C {lab_pin.sym} 780 1130 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/rppd.sym} 1040 1100 0 0 {name=RD w=0.5e-6 l=100e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l123 lab=PDB_H}
C {lab_pin.sym} 1040 1130 0 0 {name=l124 lab=RAMP}
T {one-shot RC, about 40 ns to the inverter threshold} 1000 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=CD w=28e-6 l=28e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l125 lab=RAMP}
C {lab_pin.sym} 1300 1130 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MPD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l127 lab=LATEB}
C {lab_pin.sym} -20 1320 0 0 {name=l128 lab=RAMP}
C {lab_pin.sym} 20 1290 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1320 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=MND2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l131 lab=LATEB}
C {lab_pin.sym} 240 1320 0 0 {name=l132 lab=RAMP}
C {lab_pin.sym} 280 1350 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1320 0 0 {name=MPD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1350 0 0 {name=l135 lab=LATE}
C {lab_pin.sym} 500 1320 0 0 {name=l136 lab=LATEB}
C {lab_pin.sym} 540 1290 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 540 1320 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=MND3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l139 lab=LATE}
C {lab_pin.sym} 760 1320 0 0 {name=l140 lab=LATEB}
C {lab_pin.sym} 800 1350 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 800 1320 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=MPN1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l143 lab=NORMID}
C {lab_pin.sym} 1020 1320 0 0 {name=l144 lab=PD_H}
C {lab_pin.sym} 1060 1290 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1060 1320 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=MPN2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l147 lab=BOOST}
C {lab_pin.sym} 1280 1320 0 0 {name=l148 lab=LATE}
C {lab_pin.sym} 1320 1290 0 0 {name=l149 lab=NORMID}
C {lab_pin.sym} 1320 1320 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l151 lab=BOOST}
C {lab_pin.sym} -20 1540 0 0 {name=l152 lab=PD_H}
C {lab_pin.sym} 20 1570 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1540 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l155 lab=BOOST}
C {lab_pin.sym} 240 1540 0 0 {name=l156 lab=LATE}
C {lab_pin.sym} 280 1570 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 280 1540 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1540 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 1510 0 0 {name=l159 lab=BOOST}
C {lab_pin.sym} 520 1570 0 0 {name=l160 lab=VSS}
T {fail-safe line, no boost, so the threshold leaves VDD slowly after wake} 980 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=MT7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l161 lab=IFS}
C {lab_pin.sym} 1020 1540 0 0 {name=l162 lab=GATE}
C {lab_pin.sym} 1060 1570 0 0 {name=l163 lab=MID7}
C {lab_pin.sym} 1060 1540 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=MB7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l165 lab=MID7}
C {lab_pin.sym} 1280 1540 0 0 {name=l166 lab=GATE}
C {lab_pin.sym} 1320 1570 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1320 1540 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CW8 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l169 lab=IFS}
C {lab_pin.sym} 0 1790 0 0 {name=l170 lab=VSS}
T {GATE LINE} -60 1900 0 0 0.3 0.3 {}
T {The host current keeps flowing through MT0 in sleep, so the pin and its 1 pF stay at the diode voltage and the gate line recharges from them at wake.} -40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MPASS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l171 lab=GATE}
C {lab_pin.sym} -20 2000 0 0 {name=l172 lab=PDB_H}
C {lab_pin.sym} 20 2030 0 0 {name=l173 lab=IBIAS}
C {lab_pin.sym} 20 2000 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=CW9 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l175 lab=GATE}
C {lab_pin.sym} 260 2030 0 0 {name=l176 lab=VSS}
T {SLEEP} -60 2120 0 0 0.3 0.3 {}
T {Nodes between two devices that sleep turns off go to VSS, where nothing else holds them.} -40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2220 0 0 {name=MZN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l177 lab=NORMID}
C {lab_pin.sym} -20 2220 0 0 {name=l178 lab=PD_H}
C {lab_pin.sym} 20 2250 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 20 2220 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2220 0 0 {name=MZ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2190 0 0 {name=l181 lab=MID1}
C {lab_pin.sym} 240 2220 0 0 {name=l182 lab=PD_H}
C {lab_pin.sym} 280 2250 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 280 2220 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2220 0 0 {name=MZ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2190 0 0 {name=l185 lab=MID2}
C {lab_pin.sym} 500 2220 0 0 {name=l186 lab=PD_H}
C {lab_pin.sym} 540 2250 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 540 2220 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2220 0 0 {name=MZ3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2190 0 0 {name=l189 lab=MID3}
C {lab_pin.sym} 760 2220 0 0 {name=l190 lab=PD_H}
C {lab_pin.sym} 800 2250 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 800 2220 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2220 0 0 {name=MZ4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 0 {name=l193 lab=MID4}
C {lab_pin.sym} 1020 2220 0 0 {name=l194 lab=PD_H}
C {lab_pin.sym} 1060 2250 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1060 2220 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2220 0 0 {name=MZ5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2190 0 0 {name=l197 lab=MID5}
C {lab_pin.sym} 1280 2220 0 0 {name=l198 lab=PD_H}
C {lab_pin.sym} 1320 2250 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1320 2220 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2440 0 0 {name=MZ6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l201 lab=MID6}
C {lab_pin.sym} -20 2440 0 0 {name=l202 lab=PD_H}
C {lab_pin.sym} 20 2470 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 2440 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2440 0 0 {name=MZ7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2410 0 0 {name=l205 lab=MID7}
C {lab_pin.sym} 240 2440 0 0 {name=l206 lab=PD_H}
C {lab_pin.sym} 280 2470 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 280 2440 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2440 0 0 {name=MZB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2410 0 0 {name=l209 lab=BST1}
C {lab_pin.sym} 500 2440 0 0 {name=l210 lab=PD_H}
C {lab_pin.sym} 540 2470 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 540 2440 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2440 0 0 {name=MZB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2410 0 0 {name=l213 lab=BST3}
C {lab_pin.sym} 760 2440 0 0 {name=l214 lab=PD_H}
C {lab_pin.sym} 800 2470 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 800 2440 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2440 0 0 {name=MZB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2410 0 0 {name=l217 lab=BST4}
C {lab_pin.sym} 1020 2440 0 0 {name=l218 lab=PD_H}
C {lab_pin.sym} 1060 2470 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1060 2440 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2440 0 0 {name=MZB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2410 0 0 {name=l221 lab=BST5}
C {lab_pin.sym} 1280 2440 0 0 {name=l222 lab=PD_H}
C {lab_pin.sym} 1320 2470 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1320 2440 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2660 0 0 {name=MZB6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l225 lab=BST6}
C {lab_pin.sym} -20 2660 0 0 {name=l226 lab=PD_H}
C {lab_pin.sym} 20 2690 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2660 0 0 {name=l228 lab=VSS}
