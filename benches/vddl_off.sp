enarep with VDD on and VDDL absent for 1 ms
.param vcm=1.2 t_loss=30u

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
* Copy late powers up with VDDL absent, so its trim latches settle in their power-up state. Copy
* lost starts awake in normal mode at code 8 and loses VDDL at t_loss, together with the host's
* RST_N and TRIM_IN drive. One host output holds both of those pins.
vvdd_late vdd_late 0 pwl(0 0 1u {vdd})
vvdd_lost vdd_lost 0 {vdd}
vvddl_lost vddl_lost 0 pwl(0 {vddl} {t_loss} {vddl} {t_loss+1u} 0)
vtrim_lost host_trim_lost 0 pwl(0 {vddl} {t_loss} {vddl} {t_loss+1u} 0)
xtrim_lost host_trim_lost trim_lost host_logic

* STATIC HOST PINS, LOW
xlate_host 0 0 0 0 0 0 0 0 0 late_clk late_rst_n late_tm late_cmp late_sleep
+ late_trim_in3 late_trim_in2 late_trim_in1 late_trim_in0 host_pins
xlost_clk 0 lost_clk host_logic
xlost_tm 0 lost_tm host_logic
xlost_cmp 0 lost_cmp host_logic
xlost_sleep 0 lost_sleep host_logic
xlost_trim_in2 0 lost_trim_in2 host_logic
xlost_trim_in1 0 lost_trim_in1 host_logic
xlost_trim_in0 0 lost_trim_in0 host_logic
xibias_late ibias_late host_bias
xibias_lost ibias_lost host_bias
vinp inp 0 {vcm+0.05}
vinn inn 0 {vcm-0.05}

xlate vdd_late 0 0 inp inn late_ap late_an late_bp late_bn ibias_late late_clk late_rst_n late_tm
+ late_cmp late_sleep late_trim_in3 late_trim_in2 late_trim_in1 late_trim_in0
+ late_done late_trim3 late_trim2 late_trim1 late_trim0 late_failsafe enarep
xlost vdd_lost vddl_lost 0 inp inn lost_ap lost_an lost_bp lost_bn ibias_lost lost_clk trim_lost lost_tm
+ lost_cmp lost_sleep trim_lost lost_trim_in2 lost_trim_in1 lost_trim_in0
+ lost_done lost_trim3 lost_trim2 lost_trim1 lost_trim0 lost_failsafe enarep

* OUTPUTS HELD AT 1.2 V TO SHOW HIGH IMPEDANCE
vlate_ap late_hold_ap 0 1.2
vlate_an late_hold_an 0 1.2
vlate_bp late_hold_bp 0 1.2
vlate_bn late_hold_bn 0 1.2
rlate_ap late_hold_ap late_ap 50
rlate_an late_hold_an late_an 50
rlate_bp late_hold_bp late_bp 50
rlate_bn late_hold_bn late_bn 50
vlost_ap lost_hold_ap 0 1.2
vlost_an lost_hold_an 0 1.2
vlost_bp lost_hold_bp 0 1.2
vlost_bn lost_hold_bn 0 1.2
rlost_ap lost_hold_ap lost_ap 50
rlost_an lost_hold_an lost_an 50
rlost_bp lost_hold_bp lost_bp 50
rlost_bn lost_hold_bn lost_bn 50

* With the default 1 us step ngspice stopped the lost copy 7 us after VDDL fell.
.options method=gear rshunt=1e12
.tran 1u {t_loss+1m} 0 0.5u

.control
save i(vvdd_late) i(vvdd_lost) i(vvddl_lost) i(vlate_ap) i(vlate_an) i(vlate_bp) i(vlate_bn)
+ i(vlost_ap) i(vlost_an) i(vlost_bp) i(vlost_bn) v(xlate.xcore.pd_h) v(xlost.xcore.pd_h)
run
let t_end = time[length(time)-1]
let t_start = t_end - 100u
meas tran idd_late avg i(vvdd_late) from=$&t_start to=$&t_end
meas tran idd_lost avg i(vvdd_lost) from=$&t_start to=$&t_end
meas tran iddl_lost avg i(vvddl_lost) from=$&t_start to=$&t_end
meas tran pd_h_late min v(xlate.xcore.pd_h) from=$&t_start to=$&t_end
meas tran pd_h_lost min v(xlost.xcore.pd_h) from=$&t_start to=$&t_end
meas tran pd_h_awake max v(xlost.xcore.pd_h) from=1u to=29u
let idd_ua = 1e6 * abs(idd_late)
echo "idd_ua = $&idd_ua"
let idd_ua = 1e6 * (abs(idd_lost) + abs(iddl_lost))
echo "idd_ua = $&idd_ua"
echo "pd_h_v = $&pd_h_late"
echo "pd_h_v = $&pd_h_lost"
echo "pd_h_before_loss_v = $&pd_h_awake"

* HELD OUTPUTS
foreach source vlate_ap vlate_an vlate_bp vlate_bn vlost_ap vlost_an vlost_bp vlost_bn
  meas tran iout_max max i($source) from=$&t_start to=$&t_end
  meas tran iout_min min i($source) from=$&t_start to=$&t_end
  let iout_ua = 0.5e6 * (abs(iout_max) + abs(iout_min) + abs(abs(iout_max) - abs(iout_min)))
  echo "iout_ua = $&iout_ua"
end
.endc
.end
