.subckt pair a b g VSS
X1 a g b VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
C0 a b 1,5e-15
.ends pair
