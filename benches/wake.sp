enarep wake-up from power-down with 200 MHz clock data
.param vcm=1.2 vid=0.1 t_wake=20n t_after=260n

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
vsleep host_sleep 0 pwl(0 {vddl} {t_wake-0.5n} {vddl} {t_wake+0.5n} 0)
vtrim3 host_trim_in3 0 {vddl}
vtrim2 host_trim_in2 0 0
vtrim1 host_trim_in1 0 0
vtrim0 host_trim_in0 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* 200 MHZ CLOCK THROUGH 50 OHM PER SIDE
vclk_p clk_p 0 pulse({vcm-vid/2} {vcm+vid/2} 1n 375p 375p 2.125n 5n)
vclk_n clk_n 0 pulse({vcm+vid/2} {vcm-vid/2} 1n 375p 375p 2.125n 5n)
rsrc_p clk_p inp 50
rsrc_n clk_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal
cfailsafe failsafe 0 0.5p

* LOADS
* The far-end receiver's termination is split, with its centre tap to ground through 100 kOhm,
* so the sleeping outputs rest low with a DC path.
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
.tran 50p {t_wake+t_after} 0 100p

.control
save v(sleep) v(inp) v(inn) v(oap) v(oan) v(obp) v(obn) v(failsafe) v(vddl)
run
let pd = v(sleep)
let vin = v(inp) - v(inn)
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
set wr_singlescale
set wr_vecnames
let fs = v(failsafe) / v(vddl)
wrdata wake.txt pd vin voa cma vob cmb fs
.endc
.end
