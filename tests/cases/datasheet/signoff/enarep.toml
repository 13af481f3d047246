include = "signoff/enarep.limits.toml"

[[bench]]
name = "prbs"
deck = "benches/prbs.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "hyst"
deck = "benches/hyst.sp"

[[bench]]
name = "model"
command = "python3 -m model.fit"
cell = "rx_core"

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"

[[spec]]
name = "offset_3sigma"
about = "Offset, mean and three sigma"
figure = "hyst.offset_mv"
min = -30
max = 30
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt_3v3_27"]
reason = "typical"

[[spec]]
name = "cmfb_pm"
about = "CMFB phase margin"
figure = "cmfb.pm_deg"
min = 50
unit = "deg"
at = {cload = ["2p", "10p"]}

[[bench]]
name = "flow"
command = "bash flow/run.sh"
no_corners = "the flow has its own corners"
