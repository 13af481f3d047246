v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=IFS}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=PD_H}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=PDB_H}
C {opin.sym} -600 -250 0 0 {name=p6 lab=FS_H}
C {opin.sym} -600 -220 0 0 {name=p7 lab=FSB_H}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
T {PULL-UPS} -60 -100 0 0 0.3 0.3 {}
T {off in sleep} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPUP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=PUP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD_H}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {170 kOhm, rppd holds 10 % where rhigh spreads 25 %} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RPUP w=0.5e-6 l=330.5e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=PUP}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=INP}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPUN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=PUN}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=PD_H}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RPUN w=0.5e-6 l=330.5e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=PUN}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=INN}
T {THRESHOLD} -60 120 0 0 0.3 0.3 {}
T {16 uA gives V_T = VDD - 0.37 V, at VDD while the line wakes} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RTA w=1e-6 l=91e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 250 0 0 {name=l14 lab=TAPA}
T {hysteresis, 40 mV} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RTB w=1e-6 l=9.6e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 0 {name=l15 lab=TAPA}
C {lab_pin.sym} 260 250 0 0 {name=l16 lab=TAPB}
T {0.25 V keeps MS2 saturated under the pair} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RTX w=1e-6 l=60e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l17 lab=TAPB}
C {lab_pin.sym} 520 250 0 0 {name=l18 lab=SPLIT}
T {4:1 split of the 20 uA line} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MS1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l19 lab=SPLIT}
C {lab_pin.sym} 760 220 0 0 {name=l20 lab=SPLIT}
C {lab_pin.sym} 800 250 0 0 {name=l21 lab=IFS}
C {lab_pin.sym} 800 220 0 0 {name=l22 lab=VSS}
T {3.4 uA comparator tail. MS2 gives up 0.6 um for the two sinks, so MS1 keeps its 16 uA and V_T stays within 1 mV.} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MS2 l=2u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l23 lab=CS}
C {lab_pin.sym} 1020 220 0 0 {name=l24 lab=SPLIT}
C {lab_pin.sym} 1060 250 0 0 {name=l25 lab=IFS}
C {lab_pin.sym} 1060 220 0 0 {name=l26 lab=VSS}
T {tap A while FS_H is low} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MSA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l27 lab=VSEL}
C {lab_pin.sym} 1280 220 0 0 {name=l28 lab=FS_H}
C {lab_pin.sym} 1320 190 0 0 {name=l29 lab=TAPA}
C {lab_pin.sym} 1320 220 0 0 {name=l30 lab=VDD}
T {tap B once tripped} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MSB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=VSEL}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=FSB_H}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=TAPB}
C {lab_pin.sym} 20 440 0 0 {name=l34 lab=VDD}
T {About 0.3 uA into each mirror diode, so DI and DR stay biased at every input level. The two sinks cancel at X and leave the threshold where it was.} 220 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=MSI l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l103 lab=DI}
C {lab_pin.sym} 240 440 0 0 {name=l104 lab=SPLIT}
C {lab_pin.sym} 280 470 0 0 {name=l105 lab=IFS}
C {lab_pin.sym} 280 440 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MSR l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l107 lab=DR}
C {lab_pin.sym} 500 440 0 0 {name=l108 lab=SPLIT}
C {lab_pin.sym} 540 470 0 0 {name=l109 lab=IFS}
C {lab_pin.sym} 540 440 0 0 {name=l110 lab=VSS}
T {COMPARATOR} -60 560 0 0 0.3 0.3 {}
T {pins in parallel sense the common mode} -40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MINP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=DI}
C {lab_pin.sym} -20 660 0 0 {name=l36 lab=INP}
C {lab_pin.sym} 20 690 0 0 {name=l37 lab=CS}
C {lab_pin.sym} 20 660 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=MINN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l39 lab=DI}
C {lab_pin.sym} 240 660 0 0 {name=l40 lab=INN}
C {lab_pin.sym} 280 690 0 0 {name=l41 lab=CS}
C {lab_pin.sym} 280 660 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=MREF l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l43 lab=DR}
C {lab_pin.sym} 500 660 0 0 {name=l44 lab=VSEL}
C {lab_pin.sym} 540 690 0 0 {name=l45 lab=CS}
C {lab_pin.sym} 540 660 0 0 {name=l46 lab=VSS}
T {mirrors long, their mismatch is offset} 740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l47 lab=DR}
C {lab_pin.sym} 760 660 0 0 {name=l48 lab=DR}
C {lab_pin.sym} 800 630 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 800 660 0 0 {name=l50 lab=VDD}
T {pin current up into X, so X is high only on open lines and an unbiased comparator reads connected lines} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l51 lab=X}
C {lab_pin.sym} 1020 660 0 0 {name=l52 lab=DI}
C {lab_pin.sym} 1060 630 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1060 660 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l55 lab=DI}
C {lab_pin.sym} 1280 660 0 0 {name=l56 lab=DI}
C {lab_pin.sym} 1320 630 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1320 660 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l59 lab=NM}
C {lab_pin.sym} -20 880 0 0 {name=l60 lab=DR}
C {lab_pin.sym} 20 850 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 880 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l63 lab=NM}
C {lab_pin.sym} 240 880 0 0 {name=l64 lab=NM}
C {lab_pin.sym} 280 910 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l66 lab=VSS}
T {reference current down} 480 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l67 lab=X}
C {lab_pin.sym} 500 880 0 0 {name=l68 lab=NM}
C {lab_pin.sym} 540 910 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 540 880 0 0 {name=l70 lab=VSS}
T {holds FS_H low in sleep} 740 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=MNX l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l71 lab=X}
C {lab_pin.sym} 760 880 0 0 {name=l72 lab=PD_H}
C {lab_pin.sym} 800 910 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 800 880 0 0 {name=l74 lab=VSS}
T {OUTPUT} -60 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPO1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l75 lab=FSB_H}
C {lab_pin.sym} -20 1100 0 0 {name=l76 lab=X}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l79 lab=FSB_H}
C {lab_pin.sym} 240 1100 0 0 {name=l80 lab=X}
C {lab_pin.sym} 280 1130 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MPO2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l83 lab=FS_H}
C {lab_pin.sym} 500 1100 0 0 {name=l84 lab=FSB_H}
C {lab_pin.sym} 540 1070 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 540 1100 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l87 lab=FS_H}
C {lab_pin.sym} 760 1100 0 0 {name=l88 lab=FSB_H}
C {lab_pin.sym} 800 1130 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 800 1100 0 0 {name=l90 lab=VSS}
T {WIRE LOADS} -60 1220 0 0 0.3 0.3 {}
T {to both predrivers} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l91 lab=FS_H}
C {lab_pin.sym} 0 1350 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 1320 0 0 {name=CW2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1290 0 0 {name=l93 lab=FSB_H}
C {lab_pin.sym} 260 1350 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1320 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l95 lab=VSEL}
C {lab_pin.sym} 520 1350 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1320 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l97 lab=X}
C {lab_pin.sym} 780 1350 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1320 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l99 lab=INP}
C {lab_pin.sym} 1040 1350 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1320 0 0 {name=CW6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l101 lab=INN}
C {lab_pin.sym} 1300 1350 0 0 {name=l102 lab=VSS}
T {SLEEP} -60 1440 0 0 0.3 0.3 {}
T {The line and the comparator nodes go to a rail, where nothing else holds them once the line stops.} -40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MZI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l111 lab=IFS}
C {lab_pin.sym} -20 1540 0 0 {name=l112 lab=PDB_H}
C {lab_pin.sym} 20 1510 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1540 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1540 0 0 {name=MZC l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l115 lab=CS}
C {lab_pin.sym} 240 1540 0 0 {name=l116 lab=PDB_H}
C {lab_pin.sym} 280 1510 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 280 1540 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1540 0 0 {name=MZR l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l119 lab=DR}
C {lab_pin.sym} 500 1540 0 0 {name=l120 lab=PDB_H}
C {lab_pin.sym} 540 1510 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 540 1540 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1540 0 0 {name=MZD l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l123 lab=DI}
C {lab_pin.sym} 760 1540 0 0 {name=l124 lab=PDB_H}
C {lab_pin.sym} 800 1510 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 800 1540 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=MZM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l127 lab=NM}
C {lab_pin.sym} 1020 1540 0 0 {name=l128 lab=PD_H}
C {lab_pin.sym} 1060 1570 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1060 1540 0 0 {name=l130 lab=VSS}
