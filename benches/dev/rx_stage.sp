rx_core stage delays
.param vcm=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_h 0 pwl(0 0 120n 0 120.2n {vdd})
vpdb pdb_h 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)

* HOST BIAS AND BIAS CELL
ibias 0 ibias 20u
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

.option method=gear reltol=1e-4
.tran 5p 60n 0 20p


.control
save v(inp) v(inn) v(out) v(vdd) v(x1.ydp) v(x1.ydn) v(x1.s1a) v(x1.s1b) v(x1.x) v(x1.xb) v(x1.y1) v(x1.dn1) v(x1.dp2) v(x1.tc)
run
let vid = v(inp) - v(inn)
let yd = v(x1.ydp) - v(x1.ydn)
let s1 = v(x1.s1a) - v(x1.s1b)
let half = v(vdd)[0]/2
meas tran t_in_r when vid=0 rise=8
meas tran t_yd_r when yd=0 rise=8
meas tran t_s1_r when s1=0 cross=15
meas tran t_x_r when v(x1.x)=$&half cross=15
meas tran t_y1_r when v(x1.y1)=$&half cross=15
meas tran t_out_r when v(out)=$&half rise=8
meas tran t_in_f when vid=0 fall=8
meas tran t_yd_f when yd=0 fall=8
meas tran t_s1_f when s1=0 cross=16
meas tran t_x_f when v(x1.x)=$&half cross=16
meas tran t_y1_f when v(x1.y1)=$&half cross=16
meas tran t_out_f when v(out)=$&half fall=8
let yd_r = (t_yd_r - t_in_r)*1e12
let s1_r = (t_s1_r - t_yd_r)*1e12
let x_r = (t_x_r - t_s1_r)*1e12
let y1_r = (t_y1_r - t_x_r)*1e12
let out_r = (t_out_r - t_y1_r)*1e12
let yd_f = (t_yd_f - t_in_f)*1e12
let s1_f = (t_s1_f - t_yd_f)*1e12
let x_f = (t_x_f - t_s1_f)*1e12
let y1_f = (t_y1_f - t_x_f)*1e12
let out_f = (t_out_f - t_y1_f)*1e12
meas tran ydp_hi max v(x1.ydp) from=10n to=50n
meas tran ydp_lo min v(x1.ydp) from=10n to=50n
meas tran s1a_hi max v(x1.s1a) from=10n to=50n
meas tran s1a_lo min v(x1.s1a) from=10n to=50n
meas tran tc_v avg v(x1.tc) from=10n to=50n
wrdata stage.txt vid yd s1 v(x1.x) v(out)
let rise_ps = (t_out_r - t_in_r)*1e12
let fall_ps = (t_out_f - t_in_f)*1e12
print rise_ps fall_ps yd_r s1_r yd_f s1_f ydp_hi ydp_lo s1a_hi s1a_lo tc_v
.endc
.end
