v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -570 0 0 {name=p1 lab=IN}
C {ipin.sym} -800 -540 0 0 {name=p2 lab=INB}
C {opin.sym} -800 -510 0 0 {name=p3 lab=HIGHP}
C {opin.sym} -800 -480 0 0 {name=p4 lab=HIGHN}
C {opin.sym} -800 -450 0 0 {name=p5 lab=LOWP}
C {opin.sym} -800 -420 0 0 {name=p6 lab=LOWN}
C {ipin.sym} -800 -390 0 0 {name=p7 lab=PD_H}
C {ipin.sym} -800 -360 0 0 {name=p8 lab=PDB_H}
C {ipin.sym} -800 -375 0 0 {name=p11 lab=FS_H}
C {iopin.sym} -800 -330 0 0 {name=p9 lab=VDD}
C {iopin.sym} -800 -300 0 0 {name=p10 lab=VSS}
T {top gate logic} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPHIGHPS l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=HIGHP_X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD_H}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPHIGHPD l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=HIGHP_B}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=HIGHP_X}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MNHIGHPS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=HIGHP_B}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=PD_H}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNHIGHPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=HIGHP_B}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=HIGHP_Y}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPHIGHNS l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=HIGHN_X}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=OFF_H}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPHIGHND l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=HIGHN_B}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=HIGHN_X}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MNHIGHNS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=HIGHN_B}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=OFF_H}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNHIGHND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=HIGHN_B}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
T {bottom gate logic} -60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNLOWPS l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=LOWP_X}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ON_H}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MNLOWPD l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=LOWP_B}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=LOWP_X}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MPLOWPS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l41 lab=LOWP_B}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=ON_H}
C {lab_pin.sym} 500 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPLOWPD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l45 lab=LOWP_B}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=INB}
C {lab_pin.sym} 740 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MNLOWNS l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=LOWN_X}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=PDB_H}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNLOWND l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=LOWN_B}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=IN}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=LOWN_X}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MPLOWNS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l57 lab=LOWN_B}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=PDB_H}
C {lab_pin.sym} 1460 170 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPLOWND l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l61 lab=LOWN_B}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=IN}
C {lab_pin.sym} 1700 170 0 0 {name=l63 lab=LOWN_W}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VDD}
T {PMOS switch gates fall fast and rise slowly, so both top switches overlap while switching} -60 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPDHIGHP l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=HIGHP}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=HIGHP_B}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MNDHIGHP l=0.45u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=HIGHP}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=HIGHP_B}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MPDHIGHN l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l73 lab=HIGHN}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=HIGHN_B}
C {lab_pin.sym} 500 370 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNDHIGHN l=0.45u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=HIGHN}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=HIGHN_B}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VSS}
T {NMOS switch gates rise fast and fall slowly, so both bottom switches overlap} -60 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPDLOWP l=0.4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=LOWP}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=LOWP_B}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MNDLOWP l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l85 lab=LOWP}
C {lab_pin.sym} 220 600 0 0 {name=l86 lab=LOWP_B}
C {lab_pin.sym} 260 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=MPDLOWN l=0.4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l89 lab=LOWN}
C {lab_pin.sym} 460 600 0 0 {name=l90 lab=LOWN_B}
C {lab_pin.sym} 500 570 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MNDLOWN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l93 lab=LOWN}
C {lab_pin.sym} 700 600 0 0 {name=l94 lab=LOWN_B}
C {lab_pin.sym} 740 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l96 lab=VSS}
T {wire loads} -60 710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l97 lab=HIGHP}
C {lab_pin.sym} 0 830 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l99 lab=HIGHN}
C {lab_pin.sym} 240 830 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l101 lab=LOWP}
C {lab_pin.sym} 480 830 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l103 lab=LOWN}
C {lab_pin.sym} 720 830 0 0 {name=l104 lab=VSS}
T {FORCE TO STATE 1} -60 900 0 0 0.3 0.3 {}
T {series with the INB device, both twice as wide so the edge keeps its time} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNHIGHPF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l1001 lab=HIGHP_Y}
C {lab_pin.sym} -20 1000 0 0 {name=l1002 lab=FSB_H}
C {lab_pin.sym} 20 1030 0 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l1004 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MPHIGHPF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1030 0 0 {name=l1005 lab=HIGHP_B}
C {lab_pin.sym} 220 1000 0 0 {name=l1006 lab=FSB_H}
C {lab_pin.sym} 260 970 0 0 {name=l1007 lab=HIGHP_X}
C {lab_pin.sym} 260 1000 0 0 {name=l1008 lab=VDD}
T {series with the IN device, sized with it to the old pull-up} 440 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=MPLOWNF l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l1009 lab=LOWN_W}
C {lab_pin.sym} 460 1000 0 0 {name=l1010 lab=FS_H}
C {lab_pin.sym} 500 970 0 0 {name=l1011 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MNLOWNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l1013 lab=LOWN_B}
C {lab_pin.sym} 700 1000 0 0 {name=l1014 lab=FS_H}
C {lab_pin.sym} 740 1030 0 0 {name=l1015 lab=LOWN_X}
C {lab_pin.sym} 740 1000 0 0 {name=l1016 lab=VSS}
T {SLEEP OR FORCE} -60 1120 0 0 0.3 0.3 {}
T {static controls, off the data path} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1220 0 0 {name=MPON1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l1017 lab=ON_X}
C {lab_pin.sym} -20 1220 0 0 {name=l1018 lab=PD_H}
C {lab_pin.sym} 20 1190 0 0 {name=l1019 lab=VDD}
C {lab_pin.sym} 20 1220 0 0 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1220 0 0 {name=MPON2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1250 0 0 {name=l1021 lab=ON_H}
C {lab_pin.sym} 220 1220 0 0 {name=l1022 lab=FS_H}
C {lab_pin.sym} 260 1190 0 0 {name=l1023 lab=ON_X}
C {lab_pin.sym} 260 1220 0 0 {name=l1024 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1220 0 0 {name=MNON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1190 0 0 {name=l1025 lab=ON_H}
C {lab_pin.sym} 460 1220 0 0 {name=l1026 lab=PD_H}
C {lab_pin.sym} 500 1250 0 0 {name=l1027 lab=VSS}
C {lab_pin.sym} 500 1220 0 0 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1220 0 0 {name=MNON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 0 {name=l1029 lab=ON_H}
C {lab_pin.sym} 700 1220 0 0 {name=l1030 lab=FS_H}
C {lab_pin.sym} 740 1250 0 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 740 1220 0 0 {name=l1032 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1220 0 0 {name=MPOFF l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 0 {name=l1033 lab=OFF_H}
C {lab_pin.sym} 940 1220 0 0 {name=l1034 lab=ON_H}
C {lab_pin.sym} 980 1190 0 0 {name=l1035 lab=VDD}
C {lab_pin.sym} 980 1220 0 0 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1220 0 0 {name=MNOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 0 {name=l1037 lab=OFF_H}
C {lab_pin.sym} 1180 1220 0 0 {name=l1038 lab=ON_H}
C {lab_pin.sym} 1220 1250 0 0 {name=l1039 lab=VSS}
C {lab_pin.sym} 1220 1220 0 0 {name=l1040 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MPFSB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l1041 lab=FSB_H}
C {lab_pin.sym} -20 1440 0 0 {name=l1042 lab=FS_H}
C {lab_pin.sym} 20 1410 0 0 {name=l1043 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1440 0 0 {name=MNFSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l1045 lab=FSB_H}
C {lab_pin.sym} 220 1440 0 0 {name=l1046 lab=FS_H}
C {lab_pin.sym} 260 1470 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 260 1440 0 0 {name=l1048 lab=VSS}
T {SLEEP PULLS} -60 1560 0 0 0.3 0.3 {}
T {stack nodes that sleep or force leaves between two off devices; each pull takes the gate signal of its off device, minimum size} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1660 0 0 {name=MNPULLHIGHP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l1100 lab=HIGHP_X}
C {lab_pin.sym} -20 1660 0 0 {name=l1101 lab=PD_H}
C {lab_pin.sym} 20 1690 0 0 {name=l1102 lab=VSS}
C {lab_pin.sym} 20 1660 0 0 {name=l1103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1660 0 0 {name=MNPULLHIGHN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1630 0 0 {name=l1104 lab=HIGHN_X}
C {lab_pin.sym} 220 1660 0 0 {name=l1105 lab=OFF_H}
C {lab_pin.sym} 260 1690 0 0 {name=l1106 lab=VSS}
C {lab_pin.sym} 260 1660 0 0 {name=l1107 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1660 0 0 {name=MNPULLON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1630 0 0 {name=l1108 lab=ON_X}
C {lab_pin.sym} 460 1660 0 0 {name=l1109 lab=PD_H}
C {lab_pin.sym} 500 1690 0 0 {name=l1110 lab=VSS}
C {lab_pin.sym} 500 1660 0 0 {name=l1111 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1660 0 0 {name=MPPULLLOWP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1690 0 0 {name=l1112 lab=LOWP_X}
C {lab_pin.sym} 700 1660 0 0 {name=l1113 lab=ON_H}
C {lab_pin.sym} 740 1630 0 0 {name=l1114 lab=VDD}
C {lab_pin.sym} 740 1660 0 0 {name=l1115 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1660 0 0 {name=MPPULLLOWN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1690 0 0 {name=l1116 lab=LOWN_X}
C {lab_pin.sym} 940 1660 0 0 {name=l1117 lab=PDB_H}
C {lab_pin.sym} 980 1630 0 0 {name=l1118 lab=VDD}
C {lab_pin.sym} 980 1660 0 0 {name=l1119 lab=VDD}
