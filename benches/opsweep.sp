enarep operating point in each mode, inputs held
.param mode=0 vcm=1.2 vid=0.1 state=1 t_hold=30n
.param tester={mode == 2 ? 1 : 0}
.param sign={state > 0.5 ? 1 : -1}

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
* mode 0 normal, 1 sleep, 2 tester mode with CLK stopped, 3 lines open. Tester mode starts in
* reset and holds TRIM_IN at 0111, so that TRIM_OUT at 1000 can only come from the logic.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xibias ibias host_bias
vclk host_clk 0 0
vrst host_rst_n 0 pwl(0 {(1 - tester) * vddl} 1n {(1 - tester) * vddl} 1.5n {vddl})
vtm host_tm 0 {tester * vddl}
vcmp host_cmp 0 0
vsleep host_sleep 0 {mode == 1 ? vddl : 0}
vtrim3 host_trim_in3 0 {(1 - tester) * vddl}
vtrim2 host_trim_in2 0 {tester * vddl}
vtrim1 host_trim_in1 0 {tester * vddl}
vtrim0 host_trim_in0 0 {tester * vddl}
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* INPUT
* Static data through 50 Ohm a side. With the lines open the source is gone, and only the
* far-end termination and the pin capacitance stay on the pins.
.if (mode == 3)
rterm inp inn 100
.else
vinp src_p 0 {vcm + sign * vid / 2}
vinn src_n 0 {vcm - sign * vid / 2}
rsrc_p src_p inp 50
rsrc_n src_n inn 50
.endif
cpin_p inp 0 2p
cpin_n inn 0 2p

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0
+ failsafe enarep
cfailsafe failsafe 0 0.5p
cdone done 0 0.5p
ctrim_out3 trim_out3 0 0.5p
ctrim_out2 trim_out2 0 0.5p
ctrim_out1 trim_out1 0 0.5p
ctrim_out0 trim_out0 0 0.5p

* LOADS
* The far-end termination is split, with its centre tap to ground through 100 kOhm, so the
* sleeping outputs rest at 0 V.
rload_ap oap cta 50
rload_an cta oan 50
rcm_a cta 0 100k
cload_ap oap 0 10p
cload_an oan 0 10p
rload_bp obp ctb 50
rload_bn ctb obn 50
rcm_b ctb 0 100k
cload_bp obp 0 10p
cload_bn obn 0 10p

.options method=gear rshunt=1e12
.tran 100p {t_hold} 0 1n
.csparam run_mode={mode}
.csparam run_state={state}

.control
save v(oap) v(oan) v(obp) v(obn) v(failsafe) v(done) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0) v(vddl) i(vvdd) i(vvddl)
run
let ones = unitvec(length(time))
let mode = run_mode * ones
let state = run_state * ones
let idd = -(i(vvdd) + i(vvddl))
let fs = v(failsafe) / v(vddl)
let done = v(done) / v(vddl)
let trim3 = v(trim_out3) / v(vddl)
let trim2 = v(trim_out2) / v(vddl)
let trim1 = v(trim_out1) / v(vddl)
let trim0 = v(trim_out0) / v(vddl)
let oap = v(oap)
let oan = v(oan)
let obp = v(obp)
let obn = v(obn)
set wr_singlescale
set wr_vecnames
wrdata opsweep.txt mode state oap oan obp obn idd fs done trim3 trim2 trim1 trim0
.endc
.end
