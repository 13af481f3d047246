v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {opin.sym} -600 -370 0 0 {name=p2 lab=Y}
C {opin.sym} -600 -340 0 0 {name=p3 lab=YB}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=BIASP}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=SET}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {input pair wide, VDDL 1.08 V leaves about 0.2 V over the cold threshold} 480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=SET}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=SET}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=HOLD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {stronger than MP1 so the latch powers up asleep} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=SET}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {holds SET low in sleep, and flips the latch once the pull-up has raised HOLD to about 1 V, before Y rises and the bias stops} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=CSET w=5e-6 l=5e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 190 0 0 {name=l29 lab=SET}
C {lab_pin.sym} 260 250 0 0 {name=l30 lab=VSS}
T {power-up bias toward sleep} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CHOLD w=4e-6 l=4e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 190 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 520 250 0 0 {name=l32 lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MPB1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 760 220 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=BUF1}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MNB1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l37 lab=BUF1}
C {lab_pin.sym} 1020 220 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPB2 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=BUF1}
C {lab_pin.sym} 1320 250 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNB2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=Y}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=BUF1}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPB3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 240 440 0 0 {name=l50 lab=BUF1}
C {lab_pin.sym} 280 470 0 0 {name=l51 lab=BUF2}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MNB3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=BUF2}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=BUF1}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MPB4 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 760 440 0 0 {name=l58 lab=BUF2}
C {lab_pin.sym} 800 470 0 0 {name=l59 lab=YB}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MNB4 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l61 lab=YB}
C {lab_pin.sym} 1020 440 0 0 {name=l62 lab=BUF2}
C {lab_pin.sym} 1060 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 440 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 1300 470 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l67 lab=YB}
C {lab_pin.sym} 0 690 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 660 0 0 {name=CW3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l69 lab=SET}
C {lab_pin.sym} 260 690 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=CW4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=HOLD}
C {lab_pin.sym} 520 690 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MKP1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 760 660 0 0 {name=l74 lab=BIASP}
C {lab_pin.sym} 800 690 0 0 {name=l75 lab=KP1}
C {lab_pin.sym} 800 660 0 0 {name=l76 lab=VDD}
T {pull toward sleep from the cmref bias line, 7 to 8 nA while the macro is awake and none in sleep. It wins over the off MN2 once VDDL is lost. Five 50 um devices in series set the ratio to the 20 uA line.} 740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MKP2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l77 lab=KP1}
C {lab_pin.sym} 1020 660 0 0 {name=l78 lab=BIASP}
C {lab_pin.sym} 1060 690 0 0 {name=l79 lab=KP2}
C {lab_pin.sym} 1060 660 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MKP3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l81 lab=KP2}
C {lab_pin.sym} 1280 660 0 0 {name=l82 lab=BIASP}
C {lab_pin.sym} 1320 690 0 0 {name=l83 lab=KP3}
C {lab_pin.sym} 1320 660 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MKP4 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l85 lab=KP3}
C {lab_pin.sym} -20 880 0 0 {name=l86 lab=BIASP}
C {lab_pin.sym} 20 910 0 0 {name=l87 lab=KP4}
C {lab_pin.sym} 20 880 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MKP5 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l89 lab=KP4}
C {lab_pin.sym} 240 880 0 0 {name=l90 lab=BIASP}
C {lab_pin.sym} 280 910 0 0 {name=l91 lab=HOLD}
C {lab_pin.sym} 280 880 0 0 {name=l92 lab=VDD}
T {stack nodes to VDD in sleep, where the stack carries nothing and HOLD sits at VDD} 480 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MKZ1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l93 lab=KP1}
C {lab_pin.sym} 500 880 0 0 {name=l94 lab=YB}
C {lab_pin.sym} 540 850 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 540 880 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MKZ2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 0 {name=l97 lab=KP2}
C {lab_pin.sym} 760 880 0 0 {name=l98 lab=YB}
C {lab_pin.sym} 800 850 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 800 880 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=MKZ3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l101 lab=KP3}
C {lab_pin.sym} 1020 880 0 0 {name=l102 lab=YB}
C {lab_pin.sym} 1060 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1060 880 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MKZ4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l105 lab=KP4}
C {lab_pin.sym} 1280 880 0 0 {name=l106 lab=YB}
C {lab_pin.sym} 1320 850 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1320 880 0 0 {name=l108 lab=VDD}
