enarep with VDD on and VDDL absent for 1 ms
.param vcm=1.2

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp

* SUPPLIES AND HOST
vvdd vdd 0 {vdd}
vvddl vddl 0 0
ibias 0 ibias 20u
vinp inp 0 {vcm+0.05}
vinn inn 0 {vcm-0.05}

xdut vdd vddl 0 inp inn oap oan obp obn ibias 0 0 0 0 0 enarep

* OUTPUTS HELD AT 1.2 V TO SHOW HIGH IMPEDANCE
vhold_ap hold_ap 0 1.2
vhold_an hold_an 0 1.2
vhold_bp hold_bp 0 1.2
vhold_bn hold_bn 0 1.2
rhold_ap hold_ap oap 50
rhold_an hold_an oan 50
rhold_bp hold_bp obp 50
rhold_bn hold_bn obn 50

.options method=gear reltol=1e-4
.tran 1u 1m
.meas tran ivdd avg i(vvdd) from=0.9m to=1m
.meas tran iap_hi max i(vhold_ap) from=0.9m to=1m
.meas tran iap_lo min i(vhold_ap) from=0.9m to=1m
.meas tran ian_hi max i(vhold_an) from=0.9m to=1m
.meas tran ian_lo min i(vhold_an) from=0.9m to=1m
.meas tran ibp_hi max i(vhold_bp) from=0.9m to=1m
.meas tran ibp_lo min i(vhold_bp) from=0.9m to=1m
.meas tran ibn_hi max i(vhold_bn) from=0.9m to=1m
.meas tran ibn_lo min i(vhold_bn) from=0.9m to=1m
.meas tran pd_h_v min v(xdut.pd_h) from=0.9m to=1m

.control
save i(vvdd) i(vhold_ap) i(vhold_an) i(vhold_bp) i(vhold_bn) v(xdut.pd_h)
run
let idd_ua = 1e6 * abs(ivdd)
echo "idd_ua = $&idd_ua"
let iout_ua = 0.5e6 * (abs(iap_hi) + abs(iap_lo) + abs(abs(iap_hi) - abs(iap_lo)))
echo "iout_ua = $&iout_ua"
let iout_ua = 0.5e6 * (abs(ian_hi) + abs(ian_lo) + abs(abs(ian_hi) - abs(ian_lo)))
echo "iout_ua = $&iout_ua"
let iout_ua = 0.5e6 * (abs(ibp_hi) + abs(ibp_lo) + abs(abs(ibp_hi) - abs(ibp_lo)))
echo "iout_ua = $&iout_ua"
let iout_ua = 0.5e6 * (abs(ibn_hi) + abs(ibn_lo) + abs(abs(ibn_hi) - abs(ibn_lo)))
echo "iout_ua = $&iout_ua"
echo "pd_h_v = $&pd_h_v"
.endc
.end
