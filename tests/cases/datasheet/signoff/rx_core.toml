kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_3v3_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_m40"
process = "ss"
vdd = 3.0
temp = -40

[[bench]]
name = "hyst"
deck = "benches/rx_hyst.sp"

[[spec]]
name = "hysteresis_alone"
about = "Hysteresis of rx_core alone"
figure = "hyst.hyst_mv"
min = 15
max = 45
unit = "mV"
