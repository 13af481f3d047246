enarep |VOD| and VOCM at every trim code, at the corner's own supplies and temperature
.param vcm=1.2 vid=0.1
.param vlog={vddl}
.param ibias_host=20u

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
* Awake in normal mode.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vlog}
xibias ibias host_bias current={ibias_host}
vsleep host_sleep 0 0
vclk host_clk 0 0
vrst_n host_rst_n 0 {vlog}
vtm host_tm 0 0
vcmp host_cmp 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* TRIM 0 TO 15 WITH BOTH DATA STATES AT EACH CODE
.include $ROOT/build/stim/trim_sweep.inc
rsrc_p data_p inp 50
rsrc_n data_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

.options method=gear rshunt=1e12

.control
save v(oap) v(oan) v(obp) v(obn)
tran 1n $&trim_stop
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
set wr_singlescale
set wr_vecnames
wrdata trim_sweep.txt voa cma vob cmb
let sweep_end_ns = 1e9 * time[length(time) - 1]
echo "sweep_end_ns = $&sweep_end_ns"
.endc
.end
