* ls_up awake when VDDL is removed, then 1 ms without it

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 1u {vddl} 1.01u 0)
vss vss 0 0

* A stays low, so the shifter is awake until VDDL goes
x1 vss y yb vddl vdd vss ls_up
cy y 0 1p
cyb yb 0 1p

.option method=gear reltol=1e-4
.tran 0.1n 1.001m 0 10n
.save v(y) v(yb) v(x1.set) v(x1.hold) i(vdd)

.control
run
meas tran y_awake_v find v(y) at=0.9u
meas tran y_10us_v find v(y) at=11u
meas tran y_100us_v find v(y) at=101u
meas tran y_end_v find v(y) at=1.001m
meas tran hold_end_v find v(x1.hold) at=1.001m
meas tran set_end_v find v(x1.set) at=1.001m
meas tran idd_end avg i(vdd) from=0.9m to=1.001m
let idd_end_na = -idd_end*1e9
print y_awake_v y_10us_v y_100us_v y_end_v hold_end_v set_end_v idd_end_na
.endc
.end
