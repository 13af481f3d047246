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
C {lab_pin.sym} -20 1000 0 0 {name=l1002 lab=FORCEB}
C {lab_pin.sym} 20 1030 0 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l1004 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MPHIGHPF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1030 0 0 {name=l1005 lab=HIGHP_B}
C {lab_pin.sym} 220 1000 0 0 {name=l1006 lab=FORCEB}
C {lab_pin.sym} 260 970 0 0 {name=l1007 lab=HIGHP_X}
C {lab_pin.sym} 260 1000 0 0 {name=l1008 lab=VDD}
T {series with the IN device, sized with it to the old pull-up} 440 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=MPLOWNF l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l1009 lab=LOWN_W}
C {lab_pin.sym} 460 1000 0 0 {name=l1010 lab=FORCE}
C {lab_pin.sym} 500 970 0 0 {name=l1011 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MNLOWNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l1013 lab=LOWN_B}
C {lab_pin.sym} 700 1000 0 0 {name=l1014 lab=FORCE}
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
C {lab_pin.sym} 220 1220 0 0 {name=l1022 lab=FORCE}
C {lab_pin.sym} 260 1190 0 0 {name=l1023 lab=ON_X}
C {lab_pin.sym} 260 1220 0 0 {name=l1024 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1220 0 0 {name=MNON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1190 0 0 {name=l1025 lab=ON_H}
C {lab_pin.sym} 460 1220 0 0 {name=l1026 lab=PD_H}
C {lab_pin.sym} 500 1250 0 0 {name=l1027 lab=VSS}
C {lab_pin.sym} 500 1220 0 0 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1220 0 0 {name=MNON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 0 {name=l1029 lab=ON_H}
C {lab_pin.sym} 700 1220 0 0 {name=l1030 lab=FORCE}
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
C {lab_pin.sym} 20 1470 0 0 {name=l1041 lab=FORCEB_X}
C {lab_pin.sym} -20 1440 0 0 {name=l1042 lab=FS_H}
C {lab_pin.sym} 20 1410 0 0 {name=l1043 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1440 0 0 {name=MNFSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l1045 lab=FORCEB}
C {lab_pin.sym} 220 1440 0 0 {name=l1046 lab=FS_H}
C {lab_pin.sym} 260 1470 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 260 1440 0 0 {name=l1048 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1440 0 0 {name=MPFSU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l1049 lab=FORCEB_Y}
C {lab_pin.sym} 460 1440 0 0 {name=l1050 lab=BOTHLOW}
C {lab_pin.sym} 500 1410 0 0 {name=l1051 lab=FORCEB_X}
C {lab_pin.sym} 500 1440 0 0 {name=l1052 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1440 0 0 {name=MNFSU l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 0 {name=l1053 lab=FORCEB}
C {lab_pin.sym} 700 1440 0 0 {name=l1054 lab=BOTHLOW}
C {lab_pin.sym} 740 1470 0 0 {name=l1055 lab=VSS}
C {lab_pin.sym} 740 1440 0 0 {name=l1056 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1440 0 0 {name=MPFORCE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l1057 lab=FORCE}
C {lab_pin.sym} 940 1440 0 0 {name=l1058 lab=FORCEB}
C {lab_pin.sym} 980 1410 0 0 {name=l1059 lab=VDD}
C {lab_pin.sym} 980 1440 0 0 {name=l1060 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1440 0 0 {name=MNFORCE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l1061 lab=FORCE}
C {lab_pin.sym} 1180 1440 0 0 {name=l1062 lab=FORCEB}
C {lab_pin.sym} 1220 1470 0 0 {name=l1063 lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l1064 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1440 0 0 {name=MPFSH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l1065 lab=FORCEB}
C {lab_pin.sym} 1420 1440 0 0 {name=l1066 lab=BOTHHIGH}
C {lab_pin.sym} 1460 1410 0 0 {name=l1067 lab=FORCEB_Y}
C {lab_pin.sym} 1460 1440 0 0 {name=l1068 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=MNFSH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l1069 lab=FORCEB}
C {lab_pin.sym} 1660 1440 0 0 {name=l1070 lab=BOTHHIGH}
C {lab_pin.sym} 1700 1470 0 0 {name=l1071 lab=VSS}
C {lab_pin.sym} 1700 1440 0 0 {name=l1072 lab=VSS}
T {UNDECIDED RECEIVER} -60 1780 0 0 0.3 0.3 {}
T {The force also acts while IN and INB are equal, both low or both high. The receiver gives that only while unbiased or at its balance point, as with the lines open, where the level depends on the corner. Such a bridge then sits in state 1 and never between states. The weak devices and CU, CH let the short overlap at a data edge pass unseen.} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MPUND1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l1200 lab=BOTHLOW_X}
C {lab_pin.sym} -20 1900 0 0 {name=l1201 lab=IN}
C {lab_pin.sym} 20 1870 0 0 {name=l1202 lab=VDD}
C {lab_pin.sym} 20 1900 0 0 {name=l1203 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1900 0 0 {name=MPUND2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1930 0 0 {name=l1204 lab=BOTHLOW}
C {lab_pin.sym} 220 1900 0 0 {name=l1205 lab=INB}
C {lab_pin.sym} 260 1870 0 0 {name=l1206 lab=BOTHLOW_X}
C {lab_pin.sym} 260 1900 0 0 {name=l1207 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1900 0 0 {name=MNUND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l1208 lab=BOTHLOW}
C {lab_pin.sym} 460 1900 0 0 {name=l1209 lab=IN}
C {lab_pin.sym} 500 1930 0 0 {name=l1210 lab=VSS}
C {lab_pin.sym} 500 1900 0 0 {name=l1211 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1900 0 0 {name=MNUND2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1870 0 0 {name=l1212 lab=BOTHLOW}
C {lab_pin.sym} 700 1900 0 0 {name=l1213 lab=INB}
C {lab_pin.sym} 740 1930 0 0 {name=l1214 lab=VSS}
C {lab_pin.sym} 740 1900 0 0 {name=l1215 lab=VSS}
T {about 150 fF, a few ns to the NOR threshold} 920 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=CU w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 1870 0 0 {name=l1216 lab=BOTHLOW}
C {lab_pin.sym} 960 1930 0 0 {name=l1217 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPUNH1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l1218 lab=BOTHHIGHB}
C {lab_pin.sym} -20 2100 0 0 {name=l1219 lab=IN}
C {lab_pin.sym} 20 2070 0 0 {name=l1220 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l1221 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2100 0 0 {name=MPUNH2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 0 {name=l1222 lab=BOTHHIGHB}
C {lab_pin.sym} 220 2100 0 0 {name=l1223 lab=INB}
C {lab_pin.sym} 260 2070 0 0 {name=l1224 lab=VDD}
C {lab_pin.sym} 260 2100 0 0 {name=l1225 lab=VDD}
T {weak, NMOS twice the length of the PMOS above} 440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2100 0 0 {name=MNUNH1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l1226 lab=BOTHHIGHB}
C {lab_pin.sym} 460 2100 0 0 {name=l1227 lab=IN}
C {lab_pin.sym} 500 2130 0 0 {name=l1228 lab=BOTHHIGH_X}
C {lab_pin.sym} 500 2100 0 0 {name=l1229 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2100 0 0 {name=MNUNH2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l1230 lab=BOTHHIGH_X}
C {lab_pin.sym} 700 2100 0 0 {name=l1231 lab=INB}
C {lab_pin.sym} 740 2130 0 0 {name=l1232 lab=VSS}
C {lab_pin.sym} 740 2100 0 0 {name=l1233 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2100 0 0 {name=CH w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 2070 0 0 {name=l1234 lab=BOTHHIGHB}
C {lab_pin.sym} 960 2130 0 0 {name=l1235 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MPUNHI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l1236 lab=BOTHHIGH}
C {lab_pin.sym} 1180 2100 0 0 {name=l1237 lab=BOTHHIGHB}
C {lab_pin.sym} 1220 2070 0 0 {name=l1238 lab=VDD}
C {lab_pin.sym} 1220 2100 0 0 {name=l1239 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2100 0 0 {name=MNUNHI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2070 0 0 {name=l1240 lab=BOTHHIGH}
C {lab_pin.sym} 1420 2100 0 0 {name=l1241 lab=BOTHHIGHB}
C {lab_pin.sym} 1460 2130 0 0 {name=l1242 lab=VSS}
C {lab_pin.sym} 1460 2100 0 0 {name=l1243 lab=VSS}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1660 0 0 {name=MNPULLFORCE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l1120 lab=FORCEB_X}
C {lab_pin.sym} 1180 1660 0 0 {name=l1121 lab=FS_H}
C {lab_pin.sym} 1220 1690 0 0 {name=l1122 lab=VSS}
C {lab_pin.sym} 1220 1660 0 0 {name=l1123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1660 0 0 {name=MNPULLBOTHLOW l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1630 0 0 {name=l1124 lab=BOTHLOW_X}
C {lab_pin.sym} 1420 1660 0 0 {name=l1125 lab=IN}
C {lab_pin.sym} 1460 1690 0 0 {name=l1126 lab=VSS}
C {lab_pin.sym} 1460 1660 0 0 {name=l1127 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1660 0 0 {name=MNPULLFORCEY l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 0 {name=l1128 lab=FORCEB_Y}
C {lab_pin.sym} 1660 1660 0 0 {name=l1129 lab=BOTHLOW}
C {lab_pin.sym} 1700 1690 0 0 {name=l1130 lab=VSS}
C {lab_pin.sym} 1700 1660 0 0 {name=l1131 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1660 0 0 {name=MPPULLBOTHHIGH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1690 0 0 {name=l1132 lab=BOTHHIGH_X}
C {lab_pin.sym} 1900 1660 0 0 {name=l1133 lab=INB}
C {lab_pin.sym} 1940 1630 0 0 {name=l1134 lab=VDD}
C {lab_pin.sym} 1940 1660 0 0 {name=l1135 lab=VDD}
