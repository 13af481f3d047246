Model check: the whole enarep on the first bits of the prbs bench's PRBS7, both outputs

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
* Logic inputs sit at the nodes low and high, so the instance line alone names the pins. Each
* node is one host output that holds several static pins.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xibias ibias host_bias
vlow host_low 0 0
vhigh host_high 0 {vddl}
xlow host_low low host_logic
xhigh host_high high host_logic

* PRBS7 THROUGH 50 OHM PER SIDE, NO TERMINATION
.include $ROOT/build/stim/prbs2.inc
rsrc_p prbs_p inp 50
rsrc_n prbs_n inn 50

* Normal mode, awake, trim code 8.
xdut vdd vddl 0 inp inn oap oan obp obn ibias low high low low low high low low low
+ done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

.options method=gear rshunt=1e12
.tran 100p {prbs_t0+bits/rate+5n} 0 100p
.csparam t_first={prbs_t0+7/rate}
.csparam t_end={prbs_t0+bits/rate}

.control
save v(inp) v(inn) v(oap) v(oan) v(obp) v(obn) i(vvdd) i(vvddl)
run
meas tran ivdd avg i(vvdd) from=$&t_first to=$&t_end
meas tran ivddl avg i(vvddl) from=$&t_first to=$&t_end
let idd_ma = -1e3 * (ivdd + ivddl)
echo "idd_ma = $&idd_ma"
let vin = v(inp) - v(inn)
let voa = v(oap) - v(oan)
let vob = v(obp) - v(obn)
set wr_singlescale
set wr_vecnames
wrdata chain.txt vin voa vob
.endc
.end
