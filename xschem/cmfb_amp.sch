v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -570 0 0 {name=p1 lab=SENSE}
C {ipin.sym} -800 -540 0 0 {name=p2 lab=VREF}
C {opin.sym} -800 -510 0 0 {name=p3 lab=SINK_GATE}
C {iopin.sym} -800 -480 0 0 {name=p4 lab=ICMFB}
C {ipin.sym} -800 -450 0 0 {name=p5 lab=PD_H}
C {ipin.sym} -800 -420 0 0 {name=p6 lab=PDB_H}
C {iopin.sym} -800 -390 0 0 {name=p7 lab=VDD}
C {iopin.sym} -800 -360 0 0 {name=p8 lab=VSS}
T {tail, 130 uA} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPREF l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ICMFB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ICMFB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPTAIL l=1u w=26u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ICMFB}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDD}
T {input pair and loads} -60 110 0 0 0.3 0.3 {}
T {pair area trades offset against phase: VREF comes from about 40 kOhm, and more gate capacitance lets VREF follow the tail near the crossover} -60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPSENSE l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=BALANCE}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MPVREF l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l13 lab=SINK_GATE}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 260 170 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 260 200 0 0 {name=l16 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MNBALANCE l=0.5u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l17 lab=BALANCE}
C {lab_pin.sym} 460 200 0 0 {name=l18 lab=BALANCE}
C {lab_pin.sym} 500 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNDIODE l=0.5u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l21 lab=SINK_GATE}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=SINK_GATE}
C {lab_pin.sym} 740 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=VSS}
T {mirrors 1:8.4 into the sink of drv_core} 680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MNCROSS1 l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l25 lab=BALANCE}
C {lab_pin.sym} 940 200 0 0 {name=l26 lab=SINK_GATE}
C {lab_pin.sym} 980 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNCROSS2 l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=SINK_GATE}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=BALANCE}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {cross-coupled pair cancels part of the diode conductance, so gain rises} 1160 120 0 0 0.2 0.2 {}
T {sleep} -60 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPSLEEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=ICMFB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=PDB_H}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MNSLEEP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l37 lab=SINK_GATE}
C {lab_pin.sym} 220 400 0 0 {name=l38 lab=PD_H}
C {lab_pin.sym} 260 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MNSLEEP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l41 lab=BALANCE}
C {lab_pin.sym} 460 400 0 0 {name=l42 lab=PD_H}
C {lab_pin.sym} 500 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l44 lab=VSS}
T {wire loads} -60 510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=SINK_GATE}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 240 630 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l49 lab=ICMFB}
C {lab_pin.sym} 480 630 0 0 {name=l50 lab=VSS}
