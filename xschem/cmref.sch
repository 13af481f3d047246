v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=VREF}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=IREF}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=PD_H}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=PDB_H}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MA1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=DA1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VA}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MA2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=X}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VB}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MLD1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=DA1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=DA1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MLD2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=DA1}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CC w=4e-6 l=4e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 190 0 0 {name=l25 lab=X}
C {lab_pin.sym} 0 250 0 0 {name=l26 lab=VSS}
T {dominant pole of the loop} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MX l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 240 220 0 0 {name=l28 lab=X}
C {lab_pin.sym} 280 250 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=VSS}
T {second stage into the mirror diode, keeps the pair out of triode} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 500 220 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=VA}
C {lab_pin.sym} 760 220 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=VB}
C {lab_pin.sym} 1020 220 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 220 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MC3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 1280 220 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1320 220 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/pnpMPA.sym} 0 440 0 0 {name=Q1 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=VA}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=R1 w=1e-6 l=20e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 410 0 0 {name=l50 lab=VB}
C {lab_pin.sym} 260 470 0 0 {name=l51 lab=VE8}
T {PTAT resistor, 8:1 emitter ratio} 220 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=R2 w=1e-6 l=146.5e-6 body=VSS model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 520 470 0 0 {name=l53 lab=VE3}
T {sets VREF to 1.20 V at 27 C} 480 370 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 780 440 0 0 {name=Q3 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 800 470 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 760 440 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 800 410 0 0 {name=l56 lab=VE3}
C {sg13g2_pr/pnpMPA.sym} 1040 440 0 0 {name=Q80 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 1060 470 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1060 410 0 0 {name=l59 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 1300 440 0 0 {name=Q81 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 1320 470 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 410 0 0 {name=l62 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 0 660 0 0 {name=Q82 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 20 690 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 260 660 0 0 {name=Q83 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 280 690 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 240 660 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 280 630 0 0 {name=l68 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 520 660 0 0 {name=Q84 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 540 690 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 500 660 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 540 630 0 0 {name=l71 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 780 660 0 0 {name=Q85 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 800 690 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 760 660 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 800 630 0 0 {name=l74 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 1040 660 0 0 {name=Q86 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 1060 690 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 660 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1060 630 0 0 {name=l77 lab=VE8}
C {sg13g2_pr/pnpMPA.sym} 1300 660 0 0 {name=Q87 w=1e-6 l=2e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 1320 690 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1320 630 0 0 {name=l80 lab=VE8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MSUP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l81 lab=SU}
C {lab_pin.sym} -20 880 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 20 850 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 880 0 0 {name=l84 lab=VDD}
T {start-up pull-up, about 1 uA} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MSUN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l85 lab=SU}
C {lab_pin.sym} 240 880 0 0 {name=l86 lab=VREF}
C {lab_pin.sym} 280 910 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MSU l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 500 880 0 0 {name=l90 lab=SU}
C {lab_pin.sym} 540 910 0 0 {name=l91 lab=SUS}
C {lab_pin.sym} 540 880 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=MSUE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l93 lab=SUS}
C {lab_pin.sym} 760 880 0 0 {name=l94 lab=PDB_H}
C {lab_pin.sym} 800 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 800 880 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=MSLR l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l97 lab=IREF}
C {lab_pin.sym} 1020 880 0 0 {name=l98 lab=PDB_H}
C {lab_pin.sym} 1060 850 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1060 880 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MSLG l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l101 lab=PG}
C {lab_pin.sym} 1280 880 0 0 {name=l102 lab=PDB_H}
C {lab_pin.sym} 1320 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1320 880 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MSLD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l105 lab=DA1}
C {lab_pin.sym} -20 1100 0 0 {name=l106 lab=PD_H}
C {lab_pin.sym} 20 1130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MSLX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l109 lab=X}
C {lab_pin.sym} 240 1100 0 0 {name=l110 lab=PD_H}
C {lab_pin.sym} 280 1130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MSLS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l113 lab=SU}
C {lab_pin.sym} 500 1100 0 0 {name=l114 lab=PD_H}
C {lab_pin.sym} 540 1130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 540 1100 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MSLV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l117 lab=VREF}
C {lab_pin.sym} 760 1100 0 0 {name=l118 lab=PD_H}
C {lab_pin.sym} 800 1130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 800 1100 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1100 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=l121 lab=VREF}
C {lab_pin.sym} 1040 1130 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1100 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l123 lab=IREF}
C {lab_pin.sym} 1300 1130 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l125 lab=PG}
C {lab_pin.sym} 0 1350 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=MSLA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l127 lab=VA}
C {lab_pin.sym} 240 1320 0 0 {name=l128 lab=PD_H}
C {lab_pin.sym} 280 1350 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l130 lab=VSS}
T {emitters and pair inputs rest at VSS in sleep, otherwise only junctions hold them} 220 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=MSLB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l131 lab=VB}
C {lab_pin.sym} 500 1320 0 0 {name=l132 lab=PD_H}
C {lab_pin.sym} 540 1350 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 540 1320 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=MSLT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l135 lab=TAIL}
C {lab_pin.sym} 760 1320 0 0 {name=l136 lab=PD_H}
C {lab_pin.sym} 800 1350 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 800 1320 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1320 0 0 {name=MSLU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l139 lab=SUS}
C {lab_pin.sym} 1020 1320 0 0 {name=l140 lab=PD_H}
C {lab_pin.sym} 1060 1350 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1060 1320 0 0 {name=l142 lab=VSS}
T {start-up stack midpoint, left floating it stalls the sleep operating point} 1000 1250 0 0 0.2 0.2 {}
