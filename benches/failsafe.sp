enarep fail-safe: far-end source disconnected and reconnected under PRBS7
.param rate=400e6 vcm=0.2 vid=0.2 prbs_t0=2n cpin=2p t_gap=1.05u t_check=210n
.param t_open={prbs_t0+23.5/rate} t_pause={t_gap-20n}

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

* FAR-END SOURCE AND CABLE
* The receiver end is terminated in 100 Ohm, so the source swings twice the 100 mV that the pins
* see. A switch in each line stands for the cable, open from t_open for t_gap. The source holds
* its level while the lines are open and runs on 20 ns before they are reconnected, since its
* edges would only hold the time step down.
.include $ROOT/build/stim/prbs_pause.inc
rsrc_p prbs_p src_p 50
rsrc_n prbs_n src_n 50
vline line 0 pwl(0 1 {t_open} 1 {t_open+1n} 0 {t_open+t_gap} 0 {t_open+t_gap+1n} 1)
sline_p src_p inp line 0 cable
sline_n src_n inn line 0 cable
.model cable sw vt=0.5 vh=0.1 ron=1 roff=1e12
rterm inp inn 100
cpin_p inp 0 {cpin}
cpin_n inn 0 {cpin}

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0
+ failsafe enarep_normal
cfailsafe failsafe 0 0.5p

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

* Maximum steps of 2.5 ns and 1 ns stopped the run as the fail-safe tripped (ss_3v0_m40 and
* ff_3v6_85 at vcm 2.4 V).
.options method=gear rshunt=1e12
.tran 100p {t_open+t_gap+t_check} 0 0.5n
.csparam t_last={t_open+t_gap}

.control
save v(prbs_p) v(prbs_n) v(line) v(inp) v(inn) v(oap) v(oan) v(obp) v(obn) v(failsafe) v(vddl) v(vdd)
run
meas tran open_pin_v find v(inp) at=$&t_last
meas tran vdd_v find v(vdd) at=$&t_last
let open_drop_mv = 1e3 * (vdd_v - open_pin_v)
echo "open_drop_mv = $&open_drop_mv"
let vsrc = v(prbs_p) - v(prbs_n)
let voa = v(oap) - v(oan)
let vob = v(obp) - v(obn)
let fs = v(failsafe) / v(vddl)
let vinp = v(inp)
let vinn = v(inn)
let line = v(line)
set wr_singlescale
set wr_vecnames
wrdata failsafe.txt line vsrc voa vob fs vinp vinn
.endc
.end
