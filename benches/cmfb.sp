* CMFB loop gain of one driver by Middlebrook's double injection at the sink control node

* SUPPLY, HOST BIAS AND AWAKE CONTROLS
.include $ROOT/benches/host.inc
.param cload=10p
vdd vdd 0 {vdd}
vss vss 0 0
xibias ibias host_bias
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}

* BIAS AND REFERENCE
* Bias outputs of the receiver and the other driver see the pin voltage of a PMOS diode.
xbias ibias pd_h pdb_h i_rx i_cmref i_dac i_cmfb i_dac_b i_cmfb_b i_fs vdd vss bias
xcmref vref i_cmref pd_h pdb_h vdd vss cmref
rspare_rx vdd i_rx 50k
rspare_dac vdd i_dac_b 50k
rspare_cmfb vdd i_cmfb_b 50k

* DATA AND TRIM
.param data=1 code=8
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

* DRIVER, LOOP BROKEN AT THE SINK GATE
xpredrv in inb highp highn lowp lown pd_h pdb_h vss vdd vss drv_predrv
xcore op on highp highn lowp lown trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0
+ sense sink_gate i_dac pd_h pdb_h vdd vss drv_core
xamp sense vref amp_out i_cmfb pd_h pdb_h vdd vss cmfb_amp

* PROBE
.param vinject=1 iinject=0
vprobe sink_gate amp_out dc 0 ac {vinject}
iprobe 0 amp_out dc 0 ac {iinject}

* LOAD
rload op on 100
clp op 0 {cload}
cln on 0 {cload}

.options method=gear rshunt=1e12
.save v(amp_out) v(sink_gate) i(vprobe)

.control
foreach c 0 8 15
  foreach d 1 0
    alterparam code=$c
    alterparam data=$d
    alterparam vinject=1
    alterparam iinject=0
    reset
    ac dec 40 10k 10g
    set vplot = $curplot
    alterparam vinject=0
    alterparam iinject=1
    reset
    ac dec 40 10k 10g
    let tv = -{$vplot}.v(amp_out)/{$vplot}.v(sink_gate)
    let ti = -(1 + i(vprobe))/i(vprobe)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_ugf find loop_deg when loop_db=0 fall=1
    let code = $c
    let data = $d
    let dc_gain_db = loop_db[0]
    let ugf_mhz = ugf/1e6
    let pm_deg = 180 + phase_ugf
    print code data dc_gain_db ugf_mhz pm_deg
  end
end
set wr_singlescale
set wr_vecnames
wrdata cmfb_loop.txt ac2.loop_db ac2.loop_deg ac4.loop_db ac4.loop_deg ac6.loop_db ac6.loop_deg ac8.loop_db ac8.loop_deg ac10.loop_db ac10.loop_deg ac12.loop_db ac12.loop_deg
.endc
.end
