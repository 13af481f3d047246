enarep trim table and four-step search
.param vcm=1.2 vid=0.1

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp

* SUPPLIES AND HOST
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
ibias 0 ibias 20u
vpd pd 0 0

* TRIM STEPS AND STATIC DATA
.include $ROOT/build/stim/trim.inc
rsrc_p data_p inp 50
rsrc_n data_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias pd trim3_src trim2_src trim1_src trim0_src enarep

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

.options method=gear reltol=1e-4
.tran 100p {trim_stop}

.control
save v(oap) v(oan) v(obp) v(obn)
run
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
set wr_singlescale
set wr_vecnames
wrdata trim.txt voa cma vob cmb
.endc
.end
