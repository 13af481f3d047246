v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -540 0 0 {name=p3 lab=OUT}
C {opin.sym} -600 -510 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=IREF}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=PD_H}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=PDB_H}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {IREF line, 10 uA a 2u finger} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MB2 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 2 0 {name=l5 lab=nb2}
C {lab_pin.sym} 280 -30 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MB2S l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=vbn}
C {lab_pin.sym} 540 -30 2 0 {name=l10 lab=nb2}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=PD_H}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MB3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=vbn}
C {lab_pin.sym} 800 30 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l17 lab=IREF}
C {lab_pin.sym} 1060 -30 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=PDB_H}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=PD_H}
C {lab_pin.sym} 1320 0 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MNT l=1u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 2 0 {name=l25 lab=tn0}
C {lab_pin.sym} 1580 30 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1580 0 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MNTS l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 2 0 {name=l29 lab=tn}
C {lab_pin.sym} 1840 30 2 0 {name=l30 lab=tn0}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=PDB_H}
C {lab_pin.sym} 1840 0 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN1 l=0.55u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l33 lab=dn1}
C {lab_pin.sym} 20 250 2 0 {name=l34 lab=tn}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 20 220 2 0 {name=l36 lab=VSS}
T {N pair, W/L trimmed so hysteresis at 2.4 V matches 0.2 V, L 0.55 for length mismatch} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MN2 l=0.55u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 2 0 {name=l37 lab=dn2}
C {lab_pin.sym} 280 250 2 0 {name=l38 lab=tn}
C {lab_pin.sym} 240 220 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 280 220 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MLP1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 2 0 {name=l41 lab=dn1}
C {lab_pin.sym} 540 190 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 500 220 0 0 {name=l43 lab=dn1}
C {lab_pin.sym} 540 220 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MLP2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 2 0 {name=l45 lab=dn2}
C {lab_pin.sym} 800 190 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 760 220 0 0 {name=l47 lab=dn2}
C {lab_pin.sym} 800 220 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MUP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 2 0 {name=l49 lab=dn1}
C {lab_pin.sym} 1060 190 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1020 220 0 0 {name=l51 lab=PDB_H}
C {lab_pin.sym} 1060 220 2 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MUP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 2 0 {name=l53 lab=dn2}
C {lab_pin.sym} 1320 190 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1280 220 0 0 {name=l55 lab=PDB_H}
C {lab_pin.sym} 1320 220 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MPT l=1u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 2 0 {name=l57 lab=tp0}
C {lab_pin.sym} 1580 190 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1540 220 0 0 {name=l59 lab=IREF}
C {lab_pin.sym} 1580 220 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=MPTS l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 250 2 0 {name=l61 lab=tp}
C {lab_pin.sym} 1840 190 2 0 {name=l62 lab=tp0}
C {lab_pin.sym} 1800 220 0 0 {name=l63 lab=PD_H}
C {lab_pin.sym} 1840 220 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP1 l=0.55u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l65 lab=dp1}
C {lab_pin.sym} 20 410 2 0 {name=l66 lab=tp}
C {lab_pin.sym} -20 440 0 0 {name=l67 lab=INP}
C {lab_pin.sym} 20 440 2 0 {name=l68 lab=VDD}
T {P pair, well at VDD for drain room at 0.2 V, L 0.55 for length mismatch} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MP2 l=0.55u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 2 0 {name=l69 lab=dp2}
C {lab_pin.sym} 280 410 2 0 {name=l70 lab=tp}
C {lab_pin.sym} 240 440 0 0 {name=l71 lab=INN}
C {lab_pin.sym} 280 440 2 0 {name=l72 lab=VDD}
T {P-side mirrors at L 0.8, half the offset of L 0.5 for little delay} 480 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MLN1 l=0.8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 2 0 {name=l73 lab=dp1}
C {lab_pin.sym} 540 470 2 0 {name=l74 lab=vsw}
C {lab_pin.sym} 500 440 0 0 {name=l75 lab=dp1}
C {lab_pin.sym} 540 440 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MLN2 l=0.8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 2 0 {name=l77 lab=dp2}
C {lab_pin.sym} 800 470 2 0 {name=l78 lab=vsw}
C {lab_pin.sym} 760 440 0 0 {name=l79 lab=dp2}
C {lab_pin.sym} 800 440 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MDN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 2 0 {name=l81 lab=dp1}
C {lab_pin.sym} 1060 470 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l83 lab=PD_H}
C {lab_pin.sym} 1060 440 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MDN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 2 0 {name=l85 lab=dp2}
C {lab_pin.sym} 1320 470 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l87 lab=PD_H}
C {lab_pin.sym} 1320 440 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MFT l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 2 0 {name=l89 lab=vsw}
C {lab_pin.sym} 1580 470 2 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1540 440 0 0 {name=l91 lab=PDB_H}
C {lab_pin.sym} 1580 440 2 0 {name=l92 lab=VSS}
T {shared source switch keeps sink mirrors matched} 1520 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 440 0 0 {name=MXA1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 470 2 0 {name=l93 lab=ydp}
C {lab_pin.sym} 1840 410 2 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1800 440 0 0 {name=l95 lab=dn1}
C {lab_pin.sym} 1840 440 2 0 {name=l96 lab=VDD}
T {max-current selector, four equal PMOS, 8u to cut the dn load} 1780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MXA2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l97 lab=bp}
C {lab_pin.sym} 20 630 2 0 {name=l98 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l99 lab=dn1}
C {lab_pin.sym} 20 660 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MXA3 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 2 0 {name=l101 lab=bp}
C {lab_pin.sym} 280 630 2 0 {name=l102 lab=VDD}
C {lab_pin.sym} 240 660 0 0 {name=l103 lab=bp}
C {lab_pin.sym} 280 660 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MXA4 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 2 0 {name=l105 lab=ydp}
C {lab_pin.sym} 540 630 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} 500 660 0 0 {name=l107 lab=bp}
C {lab_pin.sym} 540 660 2 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MXAN l=0.8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 2 0 {name=l109 lab=bp}
C {lab_pin.sym} 800 690 2 0 {name=l110 lab=vsw}
C {lab_pin.sym} 760 660 0 0 {name=l111 lab=dp2}
C {lab_pin.sym} 800 660 2 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MUA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 2 0 {name=l113 lab=bp}
C {lab_pin.sym} 1060 630 2 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1020 660 0 0 {name=l115 lab=PDB_H}
C {lab_pin.sym} 1060 660 2 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=MYP l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 2 0 {name=l117 lab=ydp}
C {lab_pin.sym} 1320 690 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l119 lab=ydp}
C {lab_pin.sym} 1320 660 2 0 {name=l120 lab=VSS}
T {4u/1u diode sets front-end gain near 3, area for offset} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 660 0 0 {name=MXB1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 2 0 {name=l121 lab=ydn}
C {lab_pin.sym} 1580 630 2 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1540 660 0 0 {name=l123 lab=dn2}
C {lab_pin.sym} 1580 660 2 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 660 0 0 {name=MXB2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 2 0 {name=l125 lab=bn}
C {lab_pin.sym} 1840 630 2 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1800 660 0 0 {name=l127 lab=dn2}
C {lab_pin.sym} 1840 660 2 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MXB3 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 2 0 {name=l129 lab=bn}
C {lab_pin.sym} 20 850 2 0 {name=l130 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l131 lab=bn}
C {lab_pin.sym} 20 880 2 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MXB4 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 910 2 0 {name=l133 lab=ydn}
C {lab_pin.sym} 280 850 2 0 {name=l134 lab=VDD}
C {lab_pin.sym} 240 880 0 0 {name=l135 lab=bn}
C {lab_pin.sym} 280 880 2 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MXBN l=0.8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 2 0 {name=l137 lab=bn}
C {lab_pin.sym} 540 910 2 0 {name=l138 lab=vsw}
C {lab_pin.sym} 500 880 0 0 {name=l139 lab=dp1}
C {lab_pin.sym} 540 880 2 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MUB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 2 0 {name=l141 lab=bn}
C {lab_pin.sym} 800 850 2 0 {name=l142 lab=VDD}
C {lab_pin.sym} 760 880 0 0 {name=l143 lab=PDB_H}
C {lab_pin.sym} 800 880 2 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MYN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 2 0 {name=l145 lab=ydn}
C {lab_pin.sym} 1060 910 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1020 880 0 0 {name=l147 lab=ydn}
C {lab_pin.sym} 1060 880 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MCT l=1u w=120u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 2 0 {name=l149 lab=tc0}
C {lab_pin.sym} 1320 850 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1280 880 0 0 {name=l151 lab=IREF}
C {lab_pin.sym} 1320 880 2 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 880 0 0 {name=MCTS l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 910 2 0 {name=l153 lab=tc}
C {lab_pin.sym} 1580 850 2 0 {name=l154 lab=tc0}
C {lab_pin.sym} 1540 880 0 0 {name=l155 lab=PD_H}
C {lab_pin.sym} 1580 880 2 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 880 0 0 {name=MC1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 910 2 0 {name=l157 lab=s1a}
C {lab_pin.sym} 1840 850 2 0 {name=l158 lab=tc}
C {lab_pin.sym} 1800 880 0 0 {name=l159 lab=ydp}
C {lab_pin.sym} 1840 880 2 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MC2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l161 lab=s1b}
C {lab_pin.sym} 20 1070 2 0 {name=l162 lab=tc}
C {lab_pin.sym} -20 1100 0 0 {name=l163 lab=ydn}
C {lab_pin.sym} 20 1100 2 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MD1 l=0.5u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 2 0 {name=l165 lab=s1a}
C {lab_pin.sym} 280 1130 2 0 {name=l166 lab=VSS}
C {lab_pin.sym} 240 1100 0 0 {name=l167 lab=s1a}
C {lab_pin.sym} 280 1100 2 0 {name=l168 lab=VSS}
T {two fingers each for the common-centroid layout} 220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MD2 l=0.5u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 2 0 {name=l169 lab=s1b}
C {lab_pin.sym} 540 1130 2 0 {name=l170 lab=VSS}
C {lab_pin.sym} 500 1100 0 0 {name=l171 lab=s1b}
C {lab_pin.sym} 540 1100 2 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MF1 l=0.45u w=2.76u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 2 0 {name=l173 lab=s1a}
C {lab_pin.sym} 800 1130 2 0 {name=l174 lab=VSS}
C {lab_pin.sym} 760 1100 0 0 {name=l175 lab=s1b}
C {lab_pin.sym} 800 1100 2 0 {name=l176 lab=VSS}
T {cross pair sets hysteresis. At L 0.45 it holds hysteresis flat over temperature, which two-finger devices at L 0.5 lose when cold} 740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=MF2 l=0.45u w=2.76u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 2 0 {name=l177 lab=s1b}
C {lab_pin.sym} 1060 1130 2 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l179 lab=s1a}
C {lab_pin.sym} 1060 1100 2 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MDC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 2 0 {name=l181 lab=s1a}
C {lab_pin.sym} 1320 1130 2 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l183 lab=PD_H}
C {lab_pin.sym} 1320 1100 2 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=MDC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 2 0 {name=l185 lab=s1b}
C {lab_pin.sym} 1580 1130 2 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1540 1100 0 0 {name=l187 lab=PD_H}
C {lab_pin.sym} 1580 1100 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=MSTA l=1u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1130 2 0 {name=l189 lab=tsa}
C {lab_pin.sym} 1840 1070 2 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1800 1100 0 0 {name=l191 lab=IREF}
C {lab_pin.sym} 1840 1100 2 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MSSA l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 2 0 {name=l193 lab=x}
C {lab_pin.sym} 20 1290 2 0 {name=l194 lab=tsa}
C {lab_pin.sym} -20 1320 0 0 {name=l195 lab=PD_H}
C {lab_pin.sym} 20 1320 2 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=MSNA l=0.45u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 2 0 {name=l197 lab=x}
C {lab_pin.sym} 280 1350 2 0 {name=l198 lab=VSS}
C {lab_pin.sym} 240 1320 0 0 {name=l199 lab=s1a}
C {lab_pin.sym} 280 1320 2 0 {name=l200 lab=VSS}
T {sized for the balanced stage-1 current} 220 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=MDX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 2 0 {name=l201 lab=x}
C {lab_pin.sym} 540 1350 2 0 {name=l202 lab=VSS}
C {lab_pin.sym} 500 1320 0 0 {name=l203 lab=PD_H}
C {lab_pin.sym} 540 1320 2 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1320 0 0 {name=MSTB l=1u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 2 0 {name=l205 lab=tsb}
C {lab_pin.sym} 800 1290 2 0 {name=l206 lab=VDD}
C {lab_pin.sym} 760 1320 0 0 {name=l207 lab=IREF}
C {lab_pin.sym} 800 1320 2 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=MSSB l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 2 0 {name=l209 lab=xb}
C {lab_pin.sym} 1060 1290 2 0 {name=l210 lab=tsb}
C {lab_pin.sym} 1020 1320 0 0 {name=l211 lab=PD_H}
C {lab_pin.sym} 1060 1320 2 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1320 0 0 {name=MSNB l=0.45u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 2 0 {name=l213 lab=xb}
C {lab_pin.sym} 1320 1350 2 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1280 1320 0 0 {name=l215 lab=s1b}
C {lab_pin.sym} 1320 1320 2 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1320 0 0 {name=MUX l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1350 2 0 {name=l217 lab=xb}
C {lab_pin.sym} 1580 1290 2 0 {name=l218 lab=VDD}
C {lab_pin.sym} 1540 1320 0 0 {name=l219 lab=PDB_H}
C {lab_pin.sym} 1580 1320 2 0 {name=l220 lab=VDD}
T {holds OUTB high in sleep} 1520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1320 0 0 {name=MI1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 2 0 {name=l221 lab=y1}
C {lab_pin.sym} 1840 1350 2 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1800 1320 0 0 {name=l223 lab=x}
C {lab_pin.sym} 1840 1320 2 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MI1P l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 2 0 {name=l225 lab=y1}
C {lab_pin.sym} 20 1510 2 0 {name=l226 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l227 lab=x}
C {lab_pin.sym} 20 1540 2 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1540 0 0 {name=MI2N l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 2 0 {name=l229 lab=OUT}
C {lab_pin.sym} 280 1570 2 0 {name=l230 lab=VSS}
C {lab_pin.sym} 240 1540 0 0 {name=l231 lab=y1}
C {lab_pin.sym} 280 1540 2 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1540 0 0 {name=MI2P l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 2 0 {name=l233 lab=OUT}
C {lab_pin.sym} 540 1510 2 0 {name=l234 lab=VDD}
C {lab_pin.sym} 500 1540 0 0 {name=l235 lab=y1}
C {lab_pin.sym} 540 1540 2 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1540 0 0 {name=MI3N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 2 0 {name=l237 lab=y3}
C {lab_pin.sym} 800 1570 2 0 {name=l238 lab=VSS}
C {lab_pin.sym} 760 1540 0 0 {name=l239 lab=xb}
C {lab_pin.sym} 800 1540 2 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1540 0 0 {name=MI3P l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 2 0 {name=l241 lab=y3}
C {lab_pin.sym} 1060 1510 2 0 {name=l242 lab=VDD}
C {lab_pin.sym} 1020 1540 0 0 {name=l243 lab=xb}
C {lab_pin.sym} 1060 1540 2 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=MI4N l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 2 0 {name=l245 lab=OUTB}
C {lab_pin.sym} 1320 1570 2 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1280 1540 0 0 {name=l247 lab=y3}
C {lab_pin.sym} 1320 1540 2 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1540 0 0 {name=MI4P l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 2 0 {name=l249 lab=OUTB}
C {lab_pin.sym} 1580 1510 2 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1540 1540 0 0 {name=l251 lab=y3}
C {lab_pin.sym} 1580 1540 2 0 {name=l252 lab=VDD}
