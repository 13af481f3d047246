* drv predriver at 400 Mb/s behind the receiver, supply current, gate delays, then sleep

.include $ROOT/benches/host.inc

.param vcm=1.2 vid=0.1
vdd vdd 0 {vdd}
vpre vdd vdd_pre 0
vss vss 0 0
xibias ibias host_bias
* awake until 90 ns, then sleep
vpd pd_h 0 pwl(0 0 90n 0 91n {vdd})
vpdb pdb_h 0 pwl(0 {vdd} 90n {vdd} 91n 0)

xbias ibias pd_h pdb_h i_rx i_cmref i_dac i_cmfb i_dac_b i_cmfb_b i_fs vdd vss bias
xcmref vref i_cmref pd_h pdb_h vdd vss cmref

* RECEIVER, 1010 AT 400 MB/S FROM 30 NS
vsp sp 0 pulse({vcm-vid/2} {vcm+vid/2} 30n 300p 300p 2.2n 5n)
vsn sn 0 pulse({vcm+vid/2} {vcm-vid/2} 30n 300p 300p 2.2n 5n)
rsp sp inp 50
rsn sn inn 50
xrx inp inn rx_out rx_outb i_rx pd_h pdb_h vdd vss rx_core

* DRIVER UNDER TEST WITH ITS OWN PREDRIVER SUPPLY, AND THE OTHER PREDRIVER AS LOAD
xpredrv rx_out rx_outb highp highn lowp lown pd_h pdb_h vss vdd_pre vss drv_predrv
xcore op on highp highn lowp lown vdd vss vss vss vss vdd vdd vdd
+ sense sink_gate i_dac pd_h pdb_h vdd vss drv_core
xamp sense vref sink_gate i_cmfb pd_h pdb_h vdd vss cmfb_amp
xpredrv_b rx_out rx_outb highp_b highn_b lowp_b lown_b pd_h pdb_h vss vdd vss drv_predrv
xcore_b op_b on_b highp_b highn_b lowp_b lown_b vdd vss vss vss vss vdd vdd vdd
+ sense_b sink_gate_b i_dac_b pd_h pdb_h vdd vss drv_core
xamp_b sense_b vref sink_gate_b i_cmfb_b pd_h pdb_h vdd vss cmfb_amp
rload_b op_b on_b 100
clp_b op_b 0 10p
cln_b on_b 0 10p
rload op on 100
clp op 0 10p
cln on 0 10p

.options method=gear rshunt=1e12
.tran 10p 120n
.control
save v(vdd_pre) v(rx_out) v(highp) v(highn) v(lowp) v(lown) v(op) v(on) i(vpre) i(vdd)
run
let vod = v(op) - v(on)
meas tran vsupply find v(vdd_pre) at=10n
let half = vsupply/2
meas tran ipre_toggle avg i(vpre) from=50n to=80n
meas tran ipre_sleep avg i(vpre) from=110n to=120n
meas tran d_highp_fall trig v(rx_out) val=$&half rise=6 targ v(highp) val=$&half fall=6
meas tran d_lowp_fall trig v(rx_out) val=$&half rise=6 targ v(lowp) val=$&half fall=6
meas tran d_highn_rise trig v(rx_out) val=$&half rise=6 targ v(highn) val=$&half rise=6
meas tran d_lown_rise trig v(rx_out) val=$&half rise=6 targ v(lown) val=$&half rise=6
meas tran d_highp_rise trig v(rx_out) val=$&half fall=6 targ v(highp) val=$&half rise=6
meas tran d_lowp_rise trig v(rx_out) val=$&half fall=6 targ v(lowp) val=$&half rise=6
meas tran d_vod_rise trig v(rx_out) val=$&half rise=6 targ vod val=0 rise=6
meas tran d_vod_fall trig v(rx_out) val=$&half fall=6 targ vod val=0 fall=6
meas tran highp_sleep find v(highp) at=115n
meas tran highn_sleep find v(highn) at=115n
meas tran lowp_sleep find v(lowp) at=115n
meas tran lown_sleep find v(lown) at=115n
let ipre_ma = -1e3*ipre_toggle
let ipre_sleep_na = -1e9*ipre_sleep
print ipre_ma ipre_sleep_na
.endc
.end
