enarep power-down current
.param vcm=1.2

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST, NORMAL MODE, ASLEEP WITH THE 50 MHZ CLOCK RUNNING
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xibias ibias host_bias
vclk host_clk 0 pulse(0 {vddl} 5n 200p 200p 9.8n 20n)
vrst host_rst_n 0 pwl(0 0 1n 0 1.5n {vddl})
vtm host_tm 0 0
vcmp host_cmp 0 0
vsleep host_sleep 0 {vddl}
vtrim3 host_trim_in3 0 {vddl}
vtrim2 host_trim_in2 0 0
vtrim1 host_trim_in1 0 0
vtrim0 host_trim_in0 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins
vinp inp 0 {vcm+0.05}
vinn inn 0 {vcm-0.05}

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

* Sleep current is read from a transient that starts at the sleep operating point. If that
* point failed, ngspice goes on from a transient start with latches undefined, so no current is
* printed unless pd_h stayed high throughout. The mean runs over 50 clock periods.
.options method=gear rshunt=1e12
.tran 10n 2u

.control
save i(vvdd) i(vvddl) v(xdut.xcore.pd_h) v(vdd)
run
meas tran ivdd avg i(vvdd) from=1u to=2u
meas tran ivddl avg i(vvddl) from=1u to=2u
meas tran pd_h_min min v(xdut.xcore.pd_h)
let ipd_ua = 1e6 * (abs(ivdd) + abs(ivddl))
if pd_h_min > 0.9 * v(vdd)[0]
  echo "ipd_ua = $&ipd_ua"
else
  echo "pd bench: pd_h fell to $&pd_h_min V, the macro did not stay asleep"
end
.endc
.end
