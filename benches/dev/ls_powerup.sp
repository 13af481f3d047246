* ls_up state after a 10 us VDD ramp, with and without VDDL

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vddl}
vss vss 0 0
vzero zero 0 0

* INSTANCES
* x1 with VDDL absent must come up in sleep, x2 asleep and x3 awake with VDDL present
x1 zero y1 yb1 zero vdd vss ls_up
x2 vddl y2 yb2 vddl vdd vss ls_up
x3 zero y3 yb3 vddl vdd vss ls_up
cy1 y1 0 1p
cyb1 yb1 0 1p
cy2 y2 0 1p
cyb2 yb2 0 1p
cy3 y3 0 1p
cyb3 yb3 0 1p

.option method=gear reltol=1e-4
.tran 1n 40u 0 2n
.save v(y1) v(yb1) v(y2) v(yb2) v(y3) v(yb3) i(vdd)

.control
run
meas tran y_absent_v find v(y1) at=40u
meas tran yb_absent_v find v(yb1) at=40u
meas tran y_sleep_v find v(y2) at=40u
meas tran y_awake_v find v(y3) at=40u
meas tran yb_absent_max_v max v(yb1) from=10u to=40u
meas tran idd_end avg i(vdd) from=30u to=40u
let idd_end_na = -idd_end*1e9
print y_absent_v yb_absent_max_v y_sleep_v y_awake_v idd_end_na
.endc
.end
