* drv output common mode and |VOD| in both data states at codes 0 and 15, static

* SUPPLIES AND BENCH BIAS
* IDAC and ICMFB are bench 20 uA sinks and VREF a bench 1.2 V source until bias and cmref are joined
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}
iidac idac 0 20u
iicmfb icmfb 0 20u
vref vref 0 1.2

* DATA AND TRIM
.param data=1 code=15
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vin in 0 {vdd*data}
vinb inb 0 {vdd*(1-data)}
vt3 trim3 0 {vdd*bit3}
vt2 trim2 0 {vdd*bit2}
vt1 trim1 0 {vdd*bit1}
vt0 trim0 0 {vdd*bit0}
vtb3 trimb3 0 {vdd*(1-bit3)}
vtb2 trimb2 0 {vdd*(1-bit2)}
vtb1 trimb1 0 {vdd*(1-bit1)}
vtb0 trimb0 0 {vdd*(1-bit0)}

.include $ROOT/spice/drv.sp
xdrv in inb op on trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref idac icmfb pd_h pdb_h vdd vss drv

* LOAD
rload op on 100
clp op 0 10p
cln on 0 10p

.option method=gear reltol=1e-4
.tran 1n 300n
.save v(op) v(on)

.control
foreach c 0 15
  foreach d 1 0
    alterparam code=$c
    alterparam data=$d
    reset
    run
    let vod = v(op)-v(on)
    let vocm = (v(op)+v(on))/2
    meas tran vod_end avg vod from=250n to=300n
    meas tran vocm_end avg vocm from=250n to=300n
    let code = $c
    let data = $d
    let vod_mv = abs(vod_end)*1e3
    let vocm_v = vocm_end
    print code data vod_mv vocm_v
  end
end
.endc
.end
