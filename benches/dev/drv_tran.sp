* drv transient at 400 Mb/s with trim codes 0, 8 and 15, then sleep

* SUPPLIES AND BENCH BIAS
* IDAC and ICMFB are bench 20 uA sinks and VREF a bench 1.2 V source until bias and cmref are joined
vdd vdd 0 {vdd}
vss vss 0 0
* the bench sinks stop in sleep, as the bias cell's do
iidac idac 0 pwl(0 20u 310n 20u 310.1n 0)
iicmfb icmfb 0 pwl(0 20u 310n 20u 310.1n 0)
vref vref 0 1.2
vpd pd_h 0 pwl(0 0 310n 0 310.1n {vdd})
vpdb pdb_h 0 pwl(0 {vdd} 310n {vdd} 310.1n 0)

* TRIM CODE
.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vt3 trim3 0 {vdd*bit3}
vt2 trim2 0 {vdd*bit2}
vt1 trim1 0 {vdd*bit1}
vt0 trim0 0 {vdd*bit0}
vtb3 trimb3 0 {vdd*(1-bit3)}
vtb2 trimb2 0 {vdd*(1-bit2)}
vtb1 trimb1 0 {vdd*(1-bit1)}
vtb0 trimb0 0 {vdd*(1-bit0)}

* DATA
* IN high, then low, then 400 Mb/s alternating bits from 200 ns to 300 ns
vin in 0 pwl(
+ 0 {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 202.5n {vdd} 202.6n 0 205n 0
+ 205.1n {vdd} 207.5n {vdd} 207.6n 0 210n 0 210.1n {vdd} 212.5n {vdd} 212.6n 0 215n 0
+ 215.1n {vdd} 217.5n {vdd} 217.6n 0 220n 0 220.1n {vdd} 222.5n {vdd} 222.6n 0 225n 0
+ 225.1n {vdd} 227.5n {vdd} 227.6n 0 230n 0 230.1n {vdd} 232.5n {vdd} 232.6n 0 235n 0
+ 235.1n {vdd} 237.5n {vdd} 237.6n 0 240n 0 240.1n {vdd} 242.5n {vdd} 242.6n 0 245n 0
+ 245.1n {vdd} 247.5n {vdd} 247.6n 0 250n 0 250.1n {vdd} 252.5n {vdd} 252.6n 0 255n 0
+ 255.1n {vdd} 257.5n {vdd} 257.6n 0 260n 0 260.1n {vdd} 262.5n {vdd} 262.6n 0 265n 0
+ 265.1n {vdd} 267.5n {vdd} 267.6n 0 270n 0 270.1n {vdd} 272.5n {vdd} 272.6n 0 275n 0
+ 275.1n {vdd} 277.5n {vdd} 277.6n 0 280n 0 280.1n {vdd} 282.5n {vdd} 282.6n 0 285n 0
+ 285.1n {vdd} 287.5n {vdd} 287.6n 0 290n 0 290.1n {vdd} 292.5n {vdd} 292.6n 0 295n 0
+ 295.1n {vdd} 297.5n {vdd} 297.6n 0)
vinb inb 0 pwl(
+ 0 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 202.5n 0 202.6n {vdd} 205n {vdd}
+ 205.1n 0 207.5n 0 207.6n {vdd} 210n {vdd} 210.1n 0 212.5n 0 212.6n {vdd} 215n {vdd}
+ 215.1n 0 217.5n 0 217.6n {vdd} 220n {vdd} 220.1n 0 222.5n 0 222.6n {vdd} 225n {vdd}
+ 225.1n 0 227.5n 0 227.6n {vdd} 230n {vdd} 230.1n 0 232.5n 0 232.6n {vdd} 235n {vdd}
+ 235.1n 0 237.5n 0 237.6n {vdd} 240n {vdd} 240.1n 0 242.5n 0 242.6n {vdd} 245n {vdd}
+ 245.1n 0 247.5n 0 247.6n {vdd} 250n {vdd} 250.1n 0 252.5n 0 252.6n {vdd} 255n {vdd}
+ 255.1n 0 257.5n 0 257.6n {vdd} 260n {vdd} 260.1n 0 262.5n 0 262.6n {vdd} 265n {vdd}
+ 265.1n 0 267.5n 0 267.6n {vdd} 270n {vdd} 270.1n 0 272.5n 0 272.6n {vdd} 275n {vdd}
+ 275.1n 0 277.5n 0 277.6n {vdd} 280n {vdd} 280.1n 0 282.5n 0 282.6n {vdd} 285n {vdd}
+ 285.1n 0 287.5n 0 287.6n {vdd} 290n {vdd} 290.1n 0 292.5n 0 292.6n {vdd} 295n {vdd}
+ 295.1n 0 297.5n 0 297.6n {vdd})

.include $ROOT/spice/drv.sp
xdrv in inb op on trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref idac icmfb pd_h pdb_h vdd vss drv

* LOAD
rload op on 100
clp op 0 10p
cln on 0 10p

.option method=gear reltol=1e-4
.tran 50p 1.5u
.save v(in) v(op) v(on) i(vdd)

.control
foreach c 0 8 15
  alterparam code=$c
  reset
  run
  let vod = v(op)-v(on)
  let vocm = (v(op)+v(on))/2
  meas tran vod_high avg vod from=140n to=150n
  meas tran vod_low avg vod from=190n to=200n
  meas tran vocm_high avg vocm from=140n to=150n
  meas tran vocm_low avg vocm from=190n to=200n
  meas tran idd_static avg i(vdd) from=100n to=150n
  meas tran idd_toggle avg i(vdd) from=250n to=300n
  meas tran idd_sleep avg i(vdd) from=1.3u to=1.5u
  meas tran rise trig vod val={0.6*vod_low} td=240n rise=1 targ vod val={0.6*vod_high} td=240n rise=1
  meas tran fall trig vod val={0.6*vod_high} td=240n fall=1 targ vod val={0.6*vod_low} td=240n fall=1
  meas tran vin_top find v(in) at=100n
  meas tran tpd_rise trig v(in) val={vin_top/2} td=240n rise=1 targ vod val=0 td=240n rise=1
  meas tran tpd_fall trig v(in) val={vin_top/2} td=240n fall=1 targ vod val=0 td=240n fall=1
  let code = $c
  let vod_high_mv = vod_high*1e3
  let vod_low_mv = -vod_low*1e3
  let vocm_high_v = vocm_high
  let vocm_low_v = vocm_low
  let idd_static_ma = -idd_static*1e3
  let idd_toggle_ma = -idd_toggle*1e3
  let idd_sleep_na = -idd_sleep*1e9
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  let tpd_rise_ps = tpd_rise*1e12
  let tpd_fall_ps = tpd_fall*1e12
  print code vod_high_mv vod_low_mv vocm_high_v vocm_low_v idd_static_ma idd_toggle_ma idd_sleep_na rise_ps fall_ps tpd_rise_ps tpd_fall_ps
end
.endc
.end
