enarep power-down current
.param vcm=1.2

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp

* SUPPLIES AND HOST
* VDD ramps up with the macro asleep, because a DC solution of the sleep state
* does not converge with the drivers' outputs and tails floating.
vvdd vdd 0 pwl(0 0 100n {vdd})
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

* Sleep current is read from a settled transient, not .op, so latches start from a real state.
* The keepers in the level shifters settle over several microseconds, so the mean starts at 40 us.
.options method=gear reltol=1e-4
.tran 10n 50u

.control
save i(vvdd) i(vvddl)
run
meas tran ivdd avg i(vvdd) from=40u to=50u
meas tran ivddl avg i(vvddl) from=40u to=50u
let ipd_ua = 1e6 * (abs(ivdd) + abs(ivddl))
echo "ipd_ua = $&ipd_ua"
.endc
.end
