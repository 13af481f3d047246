v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -570 0 0 {name=p1 lab=OP}
C {iopin.sym} -800 -540 0 0 {name=p2 lab=ON}
C {ipin.sym} -800 -510 0 0 {name=p3 lab=HIGHP}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=HIGHN}
C {ipin.sym} -800 -450 0 0 {name=p5 lab=LOWP}
C {ipin.sym} -800 -420 0 0 {name=p6 lab=LOWN}
C {ipin.sym} -800 -390 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -800 -360 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -800 -330 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -800 -300 0 0 {name=p10 lab=TRIM0}
C {ipin.sym} -800 -270 0 0 {name=p11 lab=TRIMB3}
C {ipin.sym} -800 -240 0 0 {name=p12 lab=TRIMB2}
C {ipin.sym} -800 -210 0 0 {name=p13 lab=TRIMB1}
C {ipin.sym} -800 -180 0 0 {name=p14 lab=TRIMB0}
C {opin.sym} -800 -150 0 0 {name=p15 lab=SENSE}
C {ipin.sym} -800 -120 0 0 {name=p16 lab=SINK_GATE}
C {iopin.sym} -800 -90 0 0 {name=p17 lab=IDAC}
C {ipin.sym} -800 -60 0 0 {name=p18 lab=PD_H}
C {ipin.sym} -800 -30 0 0 {name=p19 lab=PDB_H}
C {iopin.sym} -800 0 0 0 {name=p20 lab=VDD}
C {iopin.sym} -800 30 0 0 {name=p21 lab=VSS}
T {reference, self-biased cascode; IDAC sits a resistor drop below VBP} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPREF l=0.5u w=2.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=PREF_X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPREFC l=0.4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=IDAC}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=PREF_X}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1 w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=IDAC}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPCOPY l=0.5u w=16.25u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=PCOPY_X}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=VDD}
T {one top unit copied into the bottom reference} 680 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPCOPYC l=0.4u w=13u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VBNC}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=IDAC}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=PCOPY_X}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=VBNC}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MNREFC l=0.8u w=25.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 1460 30 0 0 {name=l23 lab=NREF_X}
C {lab_pin.sym} 1460 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNREF l=1.5u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l25 lab=NREF_X}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1700 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l28 lab=VSS}
T {sleep: mirror gates to the rails} -60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPSLEEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=PDB_H}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MNSLEEP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=PD_H}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l36 lab=VSS}
T {DAC: top base 19 units, bottom base 16 units; the CMFB sink carries the other three} -60 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPBASE l=0.5u w=308.75u ng=247 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=PSRCBASE}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MPBASEC l=0.4u w=247u ng=247 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 0 {name=l41 lab=TOP}
C {lab_pin.sym} 220 400 0 0 {name=l42 lab=PCASB}
C {lab_pin.sym} 260 370 0 0 {name=l43 lab=PSRCBASE}
C {lab_pin.sym} 260 400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MNBASEC l=0.8u w=409.6u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l45 lab=BOTTOM}
C {lab_pin.sym} 460 400 0 0 {name=l46 lab=NCASB}
C {lab_pin.sym} 500 430 0 0 {name=l47 lab=NSRCBASE}
C {lab_pin.sym} 500 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNBASE l=1.5u w=576u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l49 lab=NSRCBASE}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 740 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MP8 l=0.5u w=130u ng=104 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l53 lab=PSRC8}
C {lab_pin.sym} 940 400 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 980 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP8C l=0.4u w=104u ng=104 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=TOP}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=PCAS8}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=PSRC8}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MN8C l=0.8u w=204.8u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l61 lab=BOTTOM}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=NCAS8}
C {lab_pin.sym} 1460 430 0 0 {name=l63 lab=NSRC8}
C {lab_pin.sym} 1460 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MN8 l=1.5u w=288u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l65 lab=NSRC8}
C {lab_pin.sym} 1660 400 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1700 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP4 l=0.5u w=65u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=PSRC4}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MP4C l=0.4u w=52u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l73 lab=TOP}
C {lab_pin.sym} 220 600 0 0 {name=l74 lab=PCAS4}
C {lab_pin.sym} 260 570 0 0 {name=l75 lab=PSRC4}
C {lab_pin.sym} 260 600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MN4C l=0.8u w=102.4u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l77 lab=BOTTOM}
C {lab_pin.sym} 460 600 0 0 {name=l78 lab=NCAS4}
C {lab_pin.sym} 500 630 0 0 {name=l79 lab=NSRC4}
C {lab_pin.sym} 500 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MN4 l=1.5u w=144u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l81 lab=NSRC4}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 740 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MP2 l=0.5u w=32.5u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l85 lab=PSRC2}
C {lab_pin.sym} 940 600 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 980 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP2C l=0.4u w=26u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l89 lab=TOP}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=PCAS2}
C {lab_pin.sym} 1220 570 0 0 {name=l91 lab=PSRC2}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MN2C l=0.8u w=51.2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l93 lab=BOTTOM}
C {lab_pin.sym} 1420 600 0 0 {name=l94 lab=NCAS2}
C {lab_pin.sym} 1460 630 0 0 {name=l95 lab=NSRC2}
C {lab_pin.sym} 1460 600 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MN2 l=1.5u w=72u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l97 lab=NSRC2}
C {lab_pin.sym} 1660 600 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 1700 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP1 l=0.5u w=16.25u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l101 lab=PSRC1}
C {lab_pin.sym} -20 800 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 20 770 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=MP1C l=0.4u w=13u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 830 0 0 {name=l105 lab=TOP}
C {lab_pin.sym} 220 800 0 0 {name=l106 lab=PCAS1}
C {lab_pin.sym} 260 770 0 0 {name=l107 lab=PSRC1}
C {lab_pin.sym} 260 800 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MN1C l=0.8u w=25.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l109 lab=BOTTOM}
C {lab_pin.sym} 460 800 0 0 {name=l110 lab=NCAS1}
C {lab_pin.sym} 500 830 0 0 {name=l111 lab=NSRC1}
C {lab_pin.sym} 500 800 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MN1 l=1.5u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l113 lab=NSRC1}
C {lab_pin.sym} 700 800 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 740 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l116 lab=VSS}
T {trim: a unit group is switched by its cascode gate} -60 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPON8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l117 lab=PCAS8}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=TRIMB3}
C {lab_pin.sym} 20 970 0 0 {name=l119 lab=PCASB}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MPOFF8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1030 0 0 {name=l121 lab=PCAS8}
C {lab_pin.sym} 220 1000 0 0 {name=l122 lab=TRIM3}
C {lab_pin.sym} 260 970 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 260 1000 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=MNON8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l125 lab=NCAS8}
C {lab_pin.sym} 460 1000 0 0 {name=l126 lab=TRIM3}
C {lab_pin.sym} 500 1030 0 0 {name=l127 lab=NCASB}
C {lab_pin.sym} 500 1000 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MNOFF8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l129 lab=NCAS8}
C {lab_pin.sym} 700 1000 0 0 {name=l130 lab=TRIMB3}
C {lab_pin.sym} 740 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MPON4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 0 {name=l133 lab=PCAS4}
C {lab_pin.sym} 940 1000 0 0 {name=l134 lab=TRIMB2}
C {lab_pin.sym} 980 970 0 0 {name=l135 lab=PCASB}
C {lab_pin.sym} 980 1000 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPOFF4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l137 lab=PCAS4}
C {lab_pin.sym} 1180 1000 0 0 {name=l138 lab=TRIM2}
C {lab_pin.sym} 1220 970 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=MNON4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l141 lab=NCAS4}
C {lab_pin.sym} 1420 1000 0 0 {name=l142 lab=TRIM2}
C {lab_pin.sym} 1460 1030 0 0 {name=l143 lab=NCASB}
C {lab_pin.sym} 1460 1000 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MNOFF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l145 lab=NCAS4}
C {lab_pin.sym} 1660 1000 0 0 {name=l146 lab=TRIMB2}
C {lab_pin.sym} 1700 1030 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPON2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l149 lab=PCAS2}
C {lab_pin.sym} -20 1200 0 0 {name=l150 lab=TRIMB1}
C {lab_pin.sym} 20 1170 0 0 {name=l151 lab=PCASB}
C {lab_pin.sym} 20 1200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=MPOFF2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1230 0 0 {name=l153 lab=PCAS2}
C {lab_pin.sym} 220 1200 0 0 {name=l154 lab=TRIM1}
C {lab_pin.sym} 260 1170 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 260 1200 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MNON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l157 lab=NCAS2}
C {lab_pin.sym} 460 1200 0 0 {name=l158 lab=TRIM1}
C {lab_pin.sym} 500 1230 0 0 {name=l159 lab=NCASB}
C {lab_pin.sym} 500 1200 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MNOFF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l161 lab=NCAS2}
C {lab_pin.sym} 700 1200 0 0 {name=l162 lab=TRIMB1}
C {lab_pin.sym} 740 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 740 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=MPON1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=l165 lab=PCAS1}
C {lab_pin.sym} 940 1200 0 0 {name=l166 lab=TRIMB0}
C {lab_pin.sym} 980 1170 0 0 {name=l167 lab=PCASB}
C {lab_pin.sym} 980 1200 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPOFF1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l169 lab=PCAS1}
C {lab_pin.sym} 1180 1200 0 0 {name=l170 lab=TRIM0}
C {lab_pin.sym} 1220 1170 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=MNON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l173 lab=NCAS1}
C {lab_pin.sym} 1420 1200 0 0 {name=l174 lab=TRIM0}
C {lab_pin.sym} 1460 1230 0 0 {name=l175 lab=NCASB}
C {lab_pin.sym} 1460 1200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=MNOFF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l177 lab=NCAS1}
C {lab_pin.sym} 1660 1200 0 0 {name=l178 lab=TRIMB0}
C {lab_pin.sym} 1700 1230 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l180 lab=VSS}
T {bridge and sink} -60 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MSWHP l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l181 lab=OP}
C {lab_pin.sym} -20 1400 0 0 {name=l182 lab=HIGHP}
C {lab_pin.sym} 20 1370 0 0 {name=l183 lab=TOP}
C {lab_pin.sym} 20 1400 0 0 {name=l184 lab=TOP}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1400 0 0 {name=MSWHN l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l185 lab=ON}
C {lab_pin.sym} 220 1400 0 0 {name=l186 lab=HIGHN}
C {lab_pin.sym} 260 1370 0 0 {name=l187 lab=TOP}
C {lab_pin.sym} 260 1400 0 0 {name=l188 lab=TOP}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MSWLP l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l189 lab=OP}
C {lab_pin.sym} 460 1400 0 0 {name=l190 lab=LOWP}
C {lab_pin.sym} 500 1430 0 0 {name=l191 lab=BOTTOM}
C {lab_pin.sym} 500 1400 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MSWLN l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l193 lab=ON}
C {lab_pin.sym} 700 1400 0 0 {name=l194 lab=LOWN}
C {lab_pin.sym} 740 1430 0 0 {name=l195 lab=BOTTOM}
C {lab_pin.sym} 740 1400 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=MSINK l=0.5u w=42u ng=42 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l197 lab=BOTTOM}
C {lab_pin.sym} 940 1400 0 0 {name=l198 lab=SINK_GATE}
C {lab_pin.sym} 980 1430 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l200 lab=VSS}
T {common-mode sense} -60 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RSP w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l201 lab=OP}
C {lab_pin.sym} 0 1630 0 0 {name=l202 lab=SENSE}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=RSN w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1570 0 0 {name=l203 lab=ON}
C {lab_pin.sym} 240 1630 0 0 {name=l204 lab=SENSE}
C {sg13g2_pr/cap_cmim.sym} 480 1600 0 0 {name=CSP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l205 lab=OP}
C {lab_pin.sym} 480 1630 0 0 {name=l206 lab=SENSE}
T {cancels the sense pole} 440 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1600 0 0 {name=CSN model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l207 lab=ON}
C {lab_pin.sym} 720 1630 0 0 {name=l208 lab=SENSE}
T {wire loads} -60 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l209 lab=OP}
C {lab_pin.sym} 0 1830 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1800 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l211 lab=ON}
C {lab_pin.sym} 240 1830 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1800 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l213 lab=TOP}
C {lab_pin.sym} 480 1830 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l215 lab=BOTTOM}
C {lab_pin.sym} 720 1830 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1800 0 0 {name=C5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 960 1770 0 0 {name=l217 lab=VBP}
C {lab_pin.sym} 960 1830 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C6 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l219 lab=IDAC}
C {lab_pin.sym} 1200 1830 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1800 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1440 1770 0 0 {name=l221 lab=VBN}
C {lab_pin.sym} 1440 1830 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l223 lab=VBNC}
C {lab_pin.sym} 1680 1830 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l225 lab=SENSE}
C {lab_pin.sym} 0 2030 0 0 {name=l226 lab=VSS}
T {cascode buses of the DAC, one unit each; a switched cascode gate dumps its charge here and not on IDAC or VBNC, so the references stay put when the code changes} -60 2110 0 0 0.3 0.3 {}
T {replica of the top reference at 6.5 times its current} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2250 0 0 {name=MNPBUS l=1.5u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l300 lab=NPBUS_X}
C {lab_pin.sym} -20 2250 0 0 {name=l301 lab=VBN}
C {lab_pin.sym} 20 2280 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 20 2250 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2250 0 0 {name=MNPBUSC l=0.8u w=25.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2220 0 0 {name=l304 lab=PCASB}
C {lab_pin.sym} 220 2250 0 0 {name=l305 lab=VBNC}
C {lab_pin.sym} 260 2280 0 0 {name=l306 lab=NPBUS_X}
C {lab_pin.sym} 260 2250 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 2250 0 0 {name=R3 w=1e-6 l=18.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2220 0 0 {name=l308 lab=PBUS_D}
C {lab_pin.sym} 480 2280 0 0 {name=l309 lab=PCASB}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2250 0 0 {name=MPBUS l=0.5u w=16.25u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2220 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 700 2250 0 0 {name=l311 lab=PBUS_D}
C {lab_pin.sym} 740 2280 0 0 {name=l312 lab=PBUS_X}
C {lab_pin.sym} 740 2250 0 0 {name=l313 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2250 0 0 {name=MPBUSC l=0.4u w=13u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2220 0 0 {name=l314 lab=PBUS_X}
C {lab_pin.sym} 940 2250 0 0 {name=l315 lab=PCASB}
C {lab_pin.sym} 980 2280 0 0 {name=l316 lab=PBUS_D}
C {lab_pin.sym} 980 2250 0 0 {name=l317 lab=VDD}
T {replica of the bottom reference} -60 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2450 0 0 {name=MPNBUS l=0.5u w=16.25u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=l318 lab=VDD}
C {lab_pin.sym} -20 2450 0 0 {name=l319 lab=VBP}
C {lab_pin.sym} 20 2480 0 0 {name=l320 lab=PNBUS_X}
C {lab_pin.sym} 20 2450 0 0 {name=l321 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2450 0 0 {name=MPNBUSC l=0.4u w=13u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2420 0 0 {name=l322 lab=PNBUS_X}
C {lab_pin.sym} 220 2450 0 0 {name=l323 lab=IDAC}
C {lab_pin.sym} 260 2480 0 0 {name=l324 lab=NCASB}
C {lab_pin.sym} 260 2450 0 0 {name=l325 lab=VDD}
C {sg13g2_pr/rppd.sym} 480 2450 0 0 {name=R4 w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2420 0 0 {name=l326 lab=NCASB}
C {lab_pin.sym} 480 2480 0 0 {name=l327 lab=NBUS_D}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2450 0 0 {name=MNNBUSC l=0.8u w=25.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2420 0 0 {name=l328 lab=NBUS_D}
C {lab_pin.sym} 700 2450 0 0 {name=l329 lab=NCASB}
C {lab_pin.sym} 740 2480 0 0 {name=l330 lab=NBUS_X}
C {lab_pin.sym} 740 2450 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2450 0 0 {name=MNNBUS l=1.5u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2420 0 0 {name=l332 lab=NBUS_X}
C {lab_pin.sym} 940 2450 0 0 {name=l333 lab=NBUS_D}
C {lab_pin.sym} 980 2480 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 980 2450 0 0 {name=l335 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2450 0 0 {name=C10 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1200 2420 0 0 {name=l336 lab=PCASB}
C {lab_pin.sym} 1200 2480 0 0 {name=l337 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2450 0 0 {name=C11 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1440 2420 0 0 {name=l338 lab=NCASB}
C {lab_pin.sym} 1440 2480 0 0 {name=l339 lab=VSS}
T {SLEEP PULLS} -60 2560 0 0 0.3 0.3 {}
T {each node between two off devices goes to a rail in sleep, so the sleep operating point does not rest on leakage} -60 2590 0 0 0.2 0.2 {}
T {TOP goes to VDD and not VSS, so the switch wells stay reverse biased with the lines anywhere between the rails} -60 2615 0 0 0.2 0.2 {}
T {minimum pulls: awake they sit at VGS 0 and leak picoamperes, asleep they beat the nanoampere leakage of the DAC and switches} -60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MPPULLTOP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l400 lab=TOP}
C {lab_pin.sym} -20 2700 0 0 {name=l401 lab=PDB_H}
C {lab_pin.sym} 20 2670 0 0 {name=l402 lab=VDD}
C {lab_pin.sym} 20 2700 0 0 {name=l403 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2700 0 0 {name=MPPULLBASE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2730 0 0 {name=l404 lab=PSRCBASE}
C {lab_pin.sym} 220 2700 0 0 {name=l405 lab=PDB_H}
C {lab_pin.sym} 260 2670 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 260 2700 0 0 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2700 0 0 {name=MPPULL8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2730 0 0 {name=l408 lab=PSRC8}
C {lab_pin.sym} 460 2700 0 0 {name=l409 lab=PDB_H}
C {lab_pin.sym} 500 2670 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 500 2700 0 0 {name=l411 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2700 0 0 {name=MPPULL4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2730 0 0 {name=l412 lab=PSRC4}
C {lab_pin.sym} 700 2700 0 0 {name=l413 lab=PDB_H}
C {lab_pin.sym} 740 2670 0 0 {name=l414 lab=VDD}
C {lab_pin.sym} 740 2700 0 0 {name=l415 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2700 0 0 {name=MPPULL2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2730 0 0 {name=l416 lab=PSRC2}
C {lab_pin.sym} 940 2700 0 0 {name=l417 lab=PDB_H}
C {lab_pin.sym} 980 2670 0 0 {name=l418 lab=VDD}
C {lab_pin.sym} 980 2700 0 0 {name=l419 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MPPULL1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l420 lab=PSRC1}
C {lab_pin.sym} 1180 2700 0 0 {name=l421 lab=PDB_H}
C {lab_pin.sym} 1220 2670 0 0 {name=l422 lab=VDD}
C {lab_pin.sym} 1220 2700 0 0 {name=l423 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2700 0 0 {name=MPPULLREF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2730 0 0 {name=l424 lab=PREF_X}
C {lab_pin.sym} 1420 2700 0 0 {name=l425 lab=PDB_H}
C {lab_pin.sym} 1460 2670 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1460 2700 0 0 {name=l427 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2700 0 0 {name=MPPULLCOPY l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2730 0 0 {name=l428 lab=PCOPY_X}
C {lab_pin.sym} 1660 2700 0 0 {name=l429 lab=PDB_H}
C {lab_pin.sym} 1700 2670 0 0 {name=l430 lab=VDD}
C {lab_pin.sym} 1700 2700 0 0 {name=l431 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MPPULLPBUS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l432 lab=PBUS_X}
C {lab_pin.sym} -20 2900 0 0 {name=l433 lab=PDB_H}
C {lab_pin.sym} 20 2870 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 20 2900 0 0 {name=l435 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2900 0 0 {name=MPPULLNBUS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2930 0 0 {name=l436 lab=PNBUS_X}
C {lab_pin.sym} 220 2900 0 0 {name=l437 lab=PDB_H}
C {lab_pin.sym} 260 2870 0 0 {name=l438 lab=VDD}
C {lab_pin.sym} 260 2900 0 0 {name=l439 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2900 0 0 {name=MPPULLCASB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2930 0 0 {name=l440 lab=PCASB}
C {lab_pin.sym} 460 2900 0 0 {name=l441 lab=PDB_H}
C {lab_pin.sym} 500 2870 0 0 {name=l442 lab=VDD}
C {lab_pin.sym} 500 2900 0 0 {name=l443 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2900 0 0 {name=MNPULLCASB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2870 0 0 {name=l444 lab=NCASB}
C {lab_pin.sym} 940 2900 0 0 {name=l445 lab=PD_H}
C {lab_pin.sym} 980 2930 0 0 {name=l446 lab=VSS}
C {lab_pin.sym} 980 2900 0 0 {name=l447 lab=VSS}
