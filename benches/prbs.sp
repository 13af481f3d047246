enarep PRBS7 repeat through both drivers
.param rate=400e6 vcm=1.2 vid=0.1 prbs_t0=2n

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST, NORMAL MODE AT CODE 8
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xibias ibias host_bias
vclk host_clk 0 0
vrst host_rst_n 0 pwl(0 0 1n 0 1.5n {vddl})
vtm host_tm 0 0
vcmp host_cmp 0 0
vsleep host_sleep 0 0
vtrim3 host_trim_in3 0 {vddl}
vtrim2 host_trim_in2 0 0
vtrim1 host_trim_in1 0 0
vtrim0 host_trim_in0 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* ONE PRBS7 PERIOD THROUGH 50 OHM PER SIDE, NO TERMINATION
* The operating point holds the first bit's level, so every bit of the period is checked.
.include $ROOT/build/stim/prbs1.inc
rsrc_p prbs_p inp 50
rsrc_n prbs_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal
cfailsafe failsafe 0 0.5p

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

.options method=gear rshunt=1e12
.tran 100p {prbs_t0+127/rate+5n} 0 100p
.csparam t_first={prbs_t0}
.csparam t_end={prbs_t0+127/rate}

.control
save v(inp) v(inn) v(oap) v(oan) v(obp) v(obn) i(vvdd) i(vvddl) v(failsafe) v(vddl)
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
let fs = v(failsafe) / v(vddl)
wrdata prbs.txt vin voa vob fs
.endc
.end
