enarep power-down current
.param vcm=1.2

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp

* SUPPLIES AND HOST
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
ibias 0 ibias 20u
vpd pd 0 {vddl}
vtrim3 trim3 0 {vddl}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vinp inp 0 {vcm+0.05}
vinn inn 0 {vcm-0.05}

xdut vdd vddl 0 inp inn oap oan obp obn ibias pd trim3 trim2 trim1 trim0 enarep

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

* Sleep current is read from a transient that starts at the sleep operating point. If that
* point failed, ngspice goes on from a transient start with latches undefined, so no current is
* printed unless pd_h stayed high throughout.
.options method=gear klu
.tran 10n 10u

.control
save i(vvdd) i(vvddl) v(xdut.pd_h) v(vdd)
run
meas tran ivdd avg i(vvdd) from=5u to=10u
meas tran ivddl avg i(vvddl) from=5u to=10u
meas tran pd_h_min min v(xdut.pd_h)
let ipd_ua = 1e6 * (abs(ivdd) + abs(ivddl))
if pd_h_min > 0.9 * v(vdd)[0]
  echo "ipd_ua = $&ipd_ua"
else
  echo "pd bench: pd_h fell to $&pd_h_min V, the macro did not stay asleep"
end
.endc
.end
