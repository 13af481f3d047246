Driver force to state 1: both drivers carry data state 0, FS_H of driver A rises at 300 ns
.include $ROOT/spice/drv.sp
vvdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 10Meg
cbias ibias 0 1p
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}
vfs fs 0 pwl(0 0 300n 0 301n {vdd})
vt1 th 0 {vdd}
vt0 tl 0 0
vin in 0 0
vinb inb 0 {vdd}
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
* The receiver line ends in 50 kOhm to VDD, as a mirror drain would.
rspare_rx vdd i_rx 50k
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
xa in inb oap oan th tl tl tl tl th th th vref i_dac_a i_cmfb_a pd_h pdb_h fs vdd 0 drv
xb in inb obp obn th tl tl tl tl th th th vref i_dac_b i_cmfb_b pd_h pdb_h 0 vdd 0 drv
rla oap oan 100
cla1 oap 0 10p
cla2 oan 0 10p
rlb obp obn 100
clb1 obp 0 10p
clb2 obn 0 10p
.options method=gear rshunt=1e12
.tran 1n 600n 0 1n
.control
save v(oap) v(oan) v(obp) v(obn)
run
let voda = v(oap)-v(oan)
let vodb = v(obp)-v(obn)
meas tran vod_a_before find voda at=290n
meas tran vod_a_forced find voda at=590n
meas tran vod_b find vodb at=590n
* time from FS_H to |VOD| of 250 mV in state 1
meas tran t_cross when voda=0.25 rise=1
let t_force_ns = 1e9*(t_cross-300n)
print vod_a_before vod_a_forced vod_b t_force_ns
.endc
.end
