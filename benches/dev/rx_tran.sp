rx_core delay, supply current and sleep current
.param vcm=1.2

.include $ROOT/benches/host.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_h 0 pwl(0 0 120n 0 120.2n {vdd})
vpdb pdb_h 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)

* HOST BIAS AND BIAS CELL
xibias ibias host_bias
xbias ibias pd_h pdb_h iref i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd vss bias
rspare_cmref vdd i_cmref 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* INPUT
* 400 Mb/s, 1010 then runs of eight, 300 ps edges (10 to 90 %), 100 mV at the pins through 50 ohm
vsp sp 0 pwl(0n {vcm-0.05} 10n {vcm-0.05} 10.375n {vcm+0.05} 12.5n {vcm+0.05} 12.875n {vcm-0.05} 15n {vcm-0.05} 15.375n {vcm+0.05} 17.5n {vcm+0.05} 17.875n {vcm-0.05} 20n {vcm-0.05} 20.375n {vcm+0.05} 22.5n {vcm+0.05} 22.875n {vcm-0.05} 25n {vcm-0.05} 25.375n {vcm+0.05} 27.5n {vcm+0.05} 27.875n {vcm-0.05} 30n {vcm-0.05} 30.375n {vcm+0.05} 32.5n {vcm+0.05} 32.875n {vcm-0.05} 35n {vcm-0.05} 35.375n {vcm+0.05} 37.5n {vcm+0.05} 37.875n {vcm-0.05} 40n {vcm-0.05} 40.375n {vcm+0.05} 42.5n {vcm+0.05} 42.875n {vcm-0.05} 45n {vcm-0.05} 45.375n {vcm+0.05} 47.5n {vcm+0.05} 47.875n {vcm-0.05} 50n {vcm-0.05} 50.375n {vcm+0.05} 70n {vcm+0.05} 70.375n {vcm-0.05} 90n {vcm-0.05} 90.375n {vcm+0.05} 92.5n {vcm+0.05} 92.875n {vcm-0.05} 95n {vcm-0.05} 95.375n {vcm+0.05} 97.5n {vcm+0.05} 97.875n {vcm-0.05} 100n {vcm-0.05} 100.375n {vcm+0.05} 102.5n {vcm+0.05} 102.875n {vcm-0.05} 105n {vcm-0.05} 105.375n {vcm+0.05} 107.5n {vcm+0.05} 107.875n {vcm-0.05})
vsn sn 0 pwl(0n {vcm+0.05} 10n {vcm+0.05} 10.375n {vcm-0.05} 12.5n {vcm-0.05} 12.875n {vcm+0.05} 15n {vcm+0.05} 15.375n {vcm-0.05} 17.5n {vcm-0.05} 17.875n {vcm+0.05} 20n {vcm+0.05} 20.375n {vcm-0.05} 22.5n {vcm-0.05} 22.875n {vcm+0.05} 25n {vcm+0.05} 25.375n {vcm-0.05} 27.5n {vcm-0.05} 27.875n {vcm+0.05} 30n {vcm+0.05} 30.375n {vcm-0.05} 32.5n {vcm-0.05} 32.875n {vcm+0.05} 35n {vcm+0.05} 35.375n {vcm-0.05} 37.5n {vcm-0.05} 37.875n {vcm+0.05} 40n {vcm+0.05} 40.375n {vcm-0.05} 42.5n {vcm-0.05} 42.875n {vcm+0.05} 45n {vcm+0.05} 45.375n {vcm-0.05} 47.5n {vcm-0.05} 47.875n {vcm+0.05} 50n {vcm+0.05} 50.375n {vcm-0.05} 70n {vcm-0.05} 70.375n {vcm+0.05} 90n {vcm+0.05} 90.375n {vcm-0.05} 92.5n {vcm-0.05} 92.875n {vcm+0.05} 95n {vcm+0.05} 95.375n {vcm-0.05} 97.5n {vcm-0.05} 97.875n {vcm+0.05} 100n {vcm+0.05} 100.375n {vcm-0.05} 102.5n {vcm-0.05} 102.875n {vcm+0.05} 105n {vcm+0.05} 105.375n {vcm-0.05} 107.5n {vcm-0.05} 107.875n {vcm+0.05})
rsp sp inp 50
rsn sn inn 50

* The receiver has its own supply branch, so its current is read apart from bias and loads.
vrxdd vdd vdd_rx 0
x1 inp inn out outb iref pd_h pdb_h vdd_rx vss rx_core

* LOAD
xpredrv_a out outb highp_a highn_a lowp_a lown_a pd_h pdb_h vss vdd vss drv_predrv
xpredrv_b out outb highp_b highn_b lowp_b lown_b pd_h pdb_h vss vdd vss drv_predrv

.options method=gear rshunt=1e12
.tran 5p 620n 0 20p


.control
save v(inp) v(inn) v(out) v(outb) v(vdd) i(vdd) i(vrxdd)
run
let vid = v(inp) - v(inn)
let idd = i(vrxdd)
let half = v(vdd)[0]/2

* DELAY
* Edge 8 ends the 1010 run, fall 9 follows eight ones and rise 10 eight zeros.
meas tran d_rise trig vid val=0 rise=8 targ v(out) val=$&half rise=8
meas tran d_fall trig vid val=0 fall=8 targ v(out) val=$&half fall=8
meas tran d_rise_long trig vid val=0 rise=10 targ v(out) val=$&half rise=10
meas tran d_fall_long trig vid val=0 fall=9 targ v(out) val=$&half fall=9
meas tran db_rise trig vid val=0 fall=8 targ v(outb) val=$&half rise=8
meas tran db_fall trig vid val=0 rise=8 targ v(outb) val=$&half fall=8
let tpd_rise_ns = d_rise*1e9
let tpd_fall_ns = d_fall*1e9
let tpd_long_rise_ns = d_rise_long*1e9
let tpd_long_fall_ns = d_fall_long*1e9
let tpdb_rise_ns = db_rise*1e9
let tpdb_fall_ns = db_fall*1e9
compose delays values $&tpd_rise_ns $&tpd_fall_ns $&tpd_long_rise_ns $&tpd_long_fall_ns $&tpdb_rise_ns $&tpdb_fall_ns
let tpd_ns = vecmax(delays)
let skew_ps = abs(d_rise - db_fall)*1e12

* CURRENTS
meas tran idd_avg avg idd from=10n to=50n
meas tran ipd_avg avg idd from=320n to=620n
meas tran out_sleep_v find v(out) at=600n
meas tran outb_sleep_v find v(outb) at=600n
let idd_ma = idd_avg*1e3
let ipd_ua = ipd_avg*1e6
print tpd_ns tpd_rise_ns tpd_fall_ns tpd_long_rise_ns tpd_long_fall_ns tpdb_rise_ns tpdb_fall_ns skew_ps idd_ma ipd_ua out_sleep_v outb_sleep_v
.endc
.end
