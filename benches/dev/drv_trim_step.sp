* drv trim step 7 to 8 with bias and cmref, DAC bias line settling

.include $ROOT/benches/host.inc

vdd vdd 0 {vdd}
vss vss 0 0
xibias ibias host_bias
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}
xbias ibias pd_h pdb_h i_rx i_cmref i_dac i_cmfb i_dac_b i_cmfb_b i_fs vdd vss bias
xcmref vref i_cmref pd_h pdb_h vdd vss cmref
rspare_rx vdd i_rx 50k
rspare_dac vdd i_dac_b 50k
rspare_cmfb vdd i_cmfb_b 50k

* code 7 until 200 ns, then code 8
vt3 t3 0 pwl(0 0 199.5n 0 200.5n {vdd})
vtb3 tb3 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0)
vt0 t0 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0)
vtb0 tb0 0 pwl(0 0 199.5n 0 200.5n {vdd})
rt3 t3 trim3 2k
rtb3 tb3 trimb3 2k
rt0 t0 trim0 2k
rtb0 tb0 trimb0 2k
vin in 0 {vdd}
vinb inb 0 0

xpredrv in inb highp highn lowp lown pd_h pdb_h vss vdd vss drv_predrv
xcore op on highp highn lowp lown trim3 trim0 trim0 trim0 trimb3 trimb0 trimb0 trimb0
+ sense sink_gate i_dac pd_h pdb_h vdd vss drv_core
xamp sense vref sink_gate i_cmfb pd_h pdb_h vdd vss cmfb_amp
rload op on 100
clp op 0 10p
cln on 0 10p

.options method=gear rshunt=1e12
.tran 100p 400n
.control
save v(op) v(on) v(i_dac) v(xcore.vbp) v(xcore.vbn) v(xcore.vbnc) v(sink_gate) v(vref)
run
let vod = v(op)-v(on)
let vocm = (v(op)+v(on))/2
foreach t 190 201 203 206 210 220 240 260 280 300 350 399
  let k = $t*1e-9
  meas tran vod_$t find vod at=$&k
  meas tran idac_$t find v(i_dac) at=$&k
  meas tran vbp_$t find v(xcore.vbp) at=$&k
  meas tran vbn_$t find v(xcore.vbn) at=$&k
  meas tran vbnc_$t find v(xcore.vbnc) at=$&k
  meas tran sg_$t find v(sink_gate) at=$&k
  meas tran cm_$t find vocm at=$&k
end
.endc
.end
