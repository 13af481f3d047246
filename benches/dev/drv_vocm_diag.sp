enarep driver common mode with mismatch at codes 0 and 15

.include $ROOT/spice/drv.sp
.include $ROOT/benches/host.inc

* SUPPLY, HOST BIAS AND AWAKE CONTROLS
vvdd vdd 0 {vdd}
xibias ibias host_bias
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* BIAS AND REFERENCE
* Bias outputs of the receiver and the other driver see the pin voltage of a PMOS diode.
xbias ibias pd_h pdb_h i_rx i_cmref i_dac i_cmfb i_dac_b i_cmfb_b i_fs vdd 0 bias
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
rspare_rx vdd i_rx 50k
rspare_dac vdd i_dac_b 50k
rspare_cmfb vdd i_cmfb_b 50k

* CODE 0 THEN CODE 15, EACH WITH DATA 1 THEN DATA 0
vtrim trim 0 pwl(0 0 299.9n 0 300.1n {vdd})
vtrimb trimb 0 pwl(0 {vdd} 299.9n {vdd} 300.1n 0)
vin in 0 pwl(0 {vdd} 149.95n {vdd} 150.05n 0 299.95n 0 300.05n {vdd} 449.95n {vdd} 450.05n 0)
vinb inb 0 pwl(0 0 149.95n 0 150.05n {vdd} 299.95n {vdd} 300.05n 0 449.95n 0 450.05n {vdd})

xdrv in inb op on trim trim trim trim trimb trimb trimb trimb vref i_dac i_cmfb pd_h pdb_h 0 vdd 0 drv

* LOAD
rload op on 100
cload_p op 0 10p
cload_n on 0 10p

.options method=gear rshunt=1e12
.tran 200p 600n
.control
save v(op) v(on) v(vref) v(xdrv.sense) v(xdrv.sink_gate)
run
let vocm = (v(op) + v(on))/2
meas tran vocm_0_1 avg vocm from=130n to=148n
meas tran vocm_0_0 avg vocm from=280n to=298n
meas tran vocm_15_1 avg vocm from=430n to=448n
meas tran vocm_15_0 avg vocm from=580n to=598n
echo "vocm_v = $&vocm_0_1"
echo "vocm_v = $&vocm_0_0"
echo "vocm_v = $&vocm_15_1"
echo "vocm_v = $&vocm_15_0"
meas tran vref_v avg v(vref) from=580n to=598n
meas tran sg_0 avg v(xdrv.sink_gate) from=130n to=148n
meas tran sg_15 avg v(xdrv.sink_gate) from=580n to=598n
let off0_mv = 1000*(vocm_0_1 - vref_v)
let off15_mv = 1000*(vocm_15_0 - vref_v)
print off0_mv off15_mv
.endc
.end
