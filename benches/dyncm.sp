enarep dynamic output common mode at each transition, 2 x 49.9 ohm loads with the midpoint tapped
.param cload=10p vcm=1.2 vid=0.1 rate=400e6 t0=3n edge=375p

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
* Awake at code 8 in normal mode.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xibias ibias host_bias
vsleep host_sleep 0 0
vtrim_in3 host_trim_in3 0 {vddl}
vtrim_in2 host_trim_in2 0 0
vtrim_in1 host_trim_in1 0 0
vtrim_in0 host_trim_in0 0 0
vclk host_clk 0 0
vrst_n host_rst_n 0 {vddl}
vtm host_tm 0 0
vcmp host_cmp 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins

* DATA 0 1 0 0 1 1 1 0 FROM STATE 1, THROUGH 50 OHM PER SIDE
* With the inputs in state 0 the operating point found no solution at four corners.
* The receiver stays in the path because the skew between its two outputs, not the bridge alone,
* sets most of the common-mode step at each edge.
vdata_p data_p 0 pwl(0 {vcm+vid/2}
+ {t0-edge/2} {vcm+vid/2} {t0+edge/2} {vcm-vid/2}
+ {t0+1/rate-edge/2} {vcm-vid/2} {t0+1/rate+edge/2} {vcm+vid/2}
+ {t0+2/rate-edge/2} {vcm+vid/2} {t0+2/rate+edge/2} {vcm-vid/2}
+ {t0+4/rate-edge/2} {vcm-vid/2} {t0+4/rate+edge/2} {vcm+vid/2}
+ {t0+7/rate-edge/2} {vcm+vid/2} {t0+7/rate+edge/2} {vcm-vid/2}
+ {t0+8/rate-edge/2} {vcm-vid/2} {t0+8/rate+edge/2} {vcm+vid/2})
vdata_n data_n 0 pwl(0 {vcm-vid/2}
+ {t0-edge/2} {vcm-vid/2} {t0+edge/2} {vcm+vid/2}
+ {t0+1/rate-edge/2} {vcm+vid/2} {t0+1/rate+edge/2} {vcm-vid/2}
+ {t0+2/rate-edge/2} {vcm-vid/2} {t0+2/rate+edge/2} {vcm+vid/2}
+ {t0+4/rate-edge/2} {vcm+vid/2} {t0+4/rate+edge/2} {vcm-vid/2}
+ {t0+7/rate-edge/2} {vcm-vid/2} {t0+7/rate+edge/2} {vcm+vid/2}
+ {t0+8/rate-edge/2} {vcm+vid/2} {t0+8/rate+edge/2} {vcm-vid/2})
rsrc_p data_p inp 50
rsrc_n data_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep_normal

* LOADS
* The midpoints cma and cmb are only tapped, so their voltage is the output common mode.
rload_ap oap cma 49.9
rload_an cma oan 49.9
cload_ap oap 0 {cload}
cload_an oan 0 {cload}
rload_bp obp cmb 49.9
rload_bn cmb obn 49.9
cload_bp obp 0 {cload}
cload_bn obn 0 {cload}

* A 20 ps step reads the peak-to-peak within 1 % of a 5 ps step at 0 and 2 pF (tt_3v3_27), at
* under half the CPU time.
.options method=gear rshunt=1e12
.tran 20p {t0+8/rate+4n} 0 20p
.csparam t_from={t0}
.csparam t_to={t0+8/rate+4n}

.control
save v(cma) v(cmb) v(oap) v(oan)
run
meas tran pp_a pp v(cma) from=$&t_from to=$&t_to
meas tran pp_b pp v(cmb) from=$&t_from to=$&t_to
let pp_a_mv = 1e3 * pp_a
let pp_b_mv = 1e3 * pp_b
echo "vocm_pp_mv = $&pp_a_mv"
echo "vocm_pp_mv = $&pp_b_mv"
.endc
.end
