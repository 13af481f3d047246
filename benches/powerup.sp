enarep power-up in either supply order, then PRBS7
.param rate=400e6 vcm=1.2 vid=0.1 order=0 t_ramp=1u t_max=2n
.param t_pd={2*t_ramp+0.5u} prbs_t0={t_pd+10n}

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLY RAMPS, ORDER 0 RAISES VDD FIRST
* make powerup-slow runs the same deck with 1 ms ramps and a longer maximum step.
vvdd vdd 0 pwl(0 0 {1n+order*t_ramp} 0 {t_ramp+order*t_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {1n+(1-order)*t_ramp} 0 {t_ramp+(1-order)*t_ramp} {vddl})
xibias ibias host_bias

* HOST HOLDS SLEEP AND RESET UNTIL T_PD, NORMAL MODE AT CODE 8
vclk host_clk 0 0
vrst host_rst_n 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vddl})
vtm host_tm 0 0
vcmp host_cmp 0 0
vsleep host_sleep 0 pwl(0 0 {1n+(1-order)*t_ramp} 0 {t_ramp+(1-order)*t_ramp} {vddl} {t_pd} {vddl} {t_pd+1n} 0)
vtrim3 host_trim_in3 0 pwl(0 0 {1n+(1-order)*t_ramp} 0 {t_ramp+(1-order)*t_ramp} {vddl})
vtrim2 host_trim_in2 0 0
vtrim1 host_trim_in1 0 0
vtrim0 host_trim_in0 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* PRBS7 THROUGH 50 OHM PER SIDE
.include $ROOT/build/stim/prbs2.inc
rsrc_p prbs_p inp 50
rsrc_n prbs_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

* Every node starts at 0 V with both supplies off (uic), since an operating point with the host
* current forced into an unpowered macro does not converge at every corner. The ramps need a
* maximum step, or ngspice holds the step near tstep.
.options method=gear rshunt=1e12
.csparam t_stop={prbs_t0+254/rate+5n}
.csparam t_step={t_max}

.control
save v(inp) v(inn) v(oap) v(oan) v(obp) v(obn)
tran 1n $&t_stop 0 $&t_step uic
let vin = v(inp) - v(inn)
let voa = v(oap) - v(oan)
let vob = v(obp) - v(obn)
set wr_singlescale
set wr_vecnames
wrdata prbs.txt vin voa vob
.endc
.end
