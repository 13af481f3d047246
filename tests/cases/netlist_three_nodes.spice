.subckt pair a b g VSS
X1 a g b VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 b g VSS sg13_hv_nmos ad=0.3p pd=2.3u as=0.7p ps=4.7u w=2u l=0.45u pre_layout=0
.ends pair
