* CMFB operating point with bias and cmref at codes 0, 8 and 15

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

xpredrv in inb highp highn lowp lown pd_h pdb_h vss vdd vss drv_predrv
xcore op on highp highn lowp lown trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0
+ sense sink_gate i_dac pd_h pdb_h vdd vss drv_core
xamp sense vref sink_gate i_cmfb pd_h pdb_h vdd vss cmfb_amp
vmtop vdd vdd_core 0
rload op on 100
clp op 0 10p
cln on 0 10p

.options method=gear rshunt=1e12
.control
foreach c 0 8 15
  alterparam code=$c
  reset
  op
  let code = $c
  let vod_mv = 1000*(v(op)-v(on))
  let vocm_v = (v(op)+v(on))/2
  let vref_v = v(vref)
  let sense_v = v(sense)
  let sink_gate_v = v(sink_gate)
  let bottom_v = v(xcore.bottom)
  let top_v = v(xcore.top)
  let idd_ma = -1000*i(vdd)
  print code vod_mv vocm_v vref_v sense_v sink_gate_v bottom_v top_v idd_ma
end
.endc
.end
