* ls_up state after a 10 us VDD ramp, with and without VDDL

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vddl}
vss vss 0 0
vzero zero 0 0

* INSTANCES
* x1 with VDDL absent must come up in sleep, x2 asleep and x3 awake with VDDL present
v1 vdd vdd1 0
x1 zero y1 yb1 zero vdd1 vss ls_up
v2 vdd vdd2 0
x2 vddl y2 yb2 vddl vdd2 vss ls_up
v3 vdd vdd3 0
x3 zero y3 yb3 vddl vdd3 vss ls_up
cy1 y1 0 1p
cyb1 yb1 0 1p
cy2 y2 0 1p
cyb2 yb2 0 1p
cy3 y3 0 1p
cyb3 yb3 0 1p

.option method=gear reltol=1e-4
.tran 1n 40u 0 2n
.save all

.control
run
meas tran y_absent_v find v(y1) at=40u
meas tran yb_absent_v find v(yb1) at=40u
meas tran y_sleep_v find v(y2) at=40u
meas tran y_awake_v find v(y3) at=40u
meas tran y_absent_min max v(yb1) from=10u to=40u
meas tran idd_end avg i(vdd) from=30u to=40u
let idd_end_na = -idd_end*1e9
meas tran i1 avg i(v1) from=30u to=40u
meas tran i2 avg i(v2) from=30u to=40u
meas tran i3 avg i(v3) from=30u to=40u
meas tran s1 find v(x1.set) at=40u
meas tran h1 find v(x1.hold) at=40u
meas tran b1 find v(x1.buf1) at=40u
meas tran s1a find v(x1.set) at=5u
meas tran h1a find v(x1.hold) at=5u
meas tran s1b find v(x1.set) at=2u
meas tran h1b find v(x1.hold) at=2u
.endc
.end
