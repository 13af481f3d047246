kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_3v3_27"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_3v0_m40"
process = "ss"
vdd = 3.0
temp = -40
params = {vddl = 1.08}

[[spec]]
name = "repeat_tt"
about = "PRBS7 repeat at the typical corner"
figure = "prbs.errors"
max = 0
unit = "bits"
at = {vcm = 1.2}
corners = ["tt_3v3_27"]
reason = "typical alone"

[[spec]]
name = "tpd"
about = "Propagation delay"
figure = "prbs.tpd_ns"
max = 3.5
unit = "ns"
stretch = true
at = {vcm = [0.2, 2.4]}

[[spec]]
name = "vod_trimmed"
about = "Trimmed |VOD|"
figure = "trim.vod_mv"
min = 300
max = 400
unit = "mV"

[[spec]]
name = "vocm"
about = "Trimmed common mode"
figure = "trim.vocm_v"
min = 1.14
max = 1.26
unit = "V"

[[spec]]
name = "vod_code8"
about = "Untrimmed |VOD| at code 8"
figure = "trim.vod_code8_mv"
unit = "mV"
stretch = true

[[spec]]
name = "hysteresis"
about = "Hysteresis with mismatch"
figure = "hyst.hyst_mv"
min = 15
max = 45
unit = "mV"
samples = 2

[[spec]]
name = "model_tpd"
about = "Model delay error"
figure = "model.tpd_err_pct"
max = 15
unit = "%"

[[spec]]
name = "flow_setup_slow"
about = "Setup slack at the slow corner"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt_3v3_27"]
reason = "the flow runs once"
