* ls_up delay, static current and keeper hold with VDDL absent

.include $ROOT/benches/host.inc

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 1u {vddl} 1.01u 0)
vss vss 0 0

* STIMULUS
* A pulses twice, then drops to 0 with VDDL and stays there for 1 ms
va host_a 0 pwl(0 0 100n 0 100.1n {vddl} 300n {vddl} 300.1n 0 500n 0 500.1n {vddl} 1u {vddl} 1.01u 0)

xa host_a a host_logic
x1 a y yb vddl vdd vss ls_up
cy y 0 1p
cyb yb 0 1p

.options method=gear rshunt=1e12
.tran 0.1n 1.001m 0 10n
.save v(a) v(y) v(yb) v(vdd) v(vddl) i(vdd) i(vddl)

.control
run
meas tran vdd_level find v(vdd) at=50n
meas tran vddl_level find v(vddl) at=50n
let half = vdd_level/2
let halfl = vddl_level/2
meas tran tpd_rise trig v(a) val=$&halfl rise=1 targ v(y) val=$&half rise=1
meas tran tpd_fall trig v(a) val=$&halfl fall=1 targ v(y) val=$&half fall=1
meas tran tpdb_rise trig v(a) val=$&halfl fall=1 targ v(yb) val=$&half rise=1
meas tran tpdb_fall trig v(a) val=$&halfl rise=1 targ v(yb) val=$&half fall=1
meas tran idd_high avg i(vdd) from=250n to=300n
meas tran idd_low avg i(vdd) from=450n to=500n
meas tran iddl_high avg i(vddl) from=250n to=300n
meas tran iddl_low avg i(vddl) from=450n to=500n
meas tran keep_y_v find v(y) at=1.001m
meas tran keep_ymin_v min v(y) from=1.1u to=1.001m
meas tran keep_idd avg i(vdd) from=0.5m to=1.001m
let tpd_rise_ns = tpd_rise*1e9
let tpd_fall_ns = tpd_fall*1e9
let tpdb_rise_ns = tpdb_rise*1e9
let tpdb_fall_ns = tpdb_fall*1e9
let idd_high_na = -idd_high*1e9
let idd_low_na = -idd_low*1e9
let iddl_high_na = -iddl_high*1e9
let iddl_low_na = -iddl_low*1e9
let keep_idd_na = -keep_idd*1e9
print tpd_rise_ns tpd_fall_ns tpdb_rise_ns tpdb_fall_ns idd_high_na idd_low_na iddl_high_na iddl_low_na keep_y_v keep_ymin_v keep_idd_na
.endc
.end
