v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {opin.sym} -600 -370 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
T {HV INVERTER ON VDDL} -60 -100 0 0 0.3 0.3 {}
T {wide, VDDL 1.08 V leaves about 0.3 V over the cold threshold} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPH l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {gate at VDD, so off at VDD and fully on at VSS} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MNH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {OUTPUT} -60 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 240 220 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 280 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=VSS}
T {WIRE LOADS} -60 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 0 470 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 440 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 260 470 0 0 {name=l20 lab=VSS}
