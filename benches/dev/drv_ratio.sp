* drv_core top and bottom DAC currents with the outputs held and the sink off

* SUPPLIES AND BENCH BIAS
* IDAC is a bench 20 uA sink until the bias cell is joined
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}
iidac idac 0 20u
vsink sink_gate 0 0

* TRIM CODE
.param code=15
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

* OUTPUTS HELD AT THE LEVELS OF EACH CODE
* OP is high, so the top DAC feeds vop and the bottom DAC draws from von
vin in 0 {vdd}
vinb inb 0 0
vop op 0 {1.2+0.0064*(19+code)}
von on 0 {1.2-0.0064*(19+code)}
xpredrv in inb highp highn lowp lown pd_h pdb_h vdd vss drv_predrv
xcore op on highp highn lowp lown trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0
+ sense sink_gate idac pd_h pdb_h vdd vss drv_core

.control
foreach c 0 8 15
  alterparam code=$c
  reset
  op
  let code = $c
  let top_ua = i(vop)*1e6
  let bottom_ua = -i(von)*1e6
  let unit_ua = top_ua/(19+code)
  let ratio_err_pct = 100*(top_ua*(16+code)/(bottom_ua*(19+code)) - 1)
  print code top_ua bottom_ua unit_ua ratio_err_pct
end
.endc
.end
