enarep driver DAC step: one driver with bias and cmref, |VOD| at codes 0 and 15 in each data state
.param vcm=1.2

.include $ROOT/spice/drv.sp

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ibias 0 ibias 20u
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* TRIM CODE AND DATA, SET FROM THE CONTROL BLOCK
vtrim3 trim_h3 0 0
vtrim2 trim_h2 0 0
vtrim1 trim_h1 0 0
vtrim0 trim_h0 0 0
vtrimb3 trimb_h3 0 {vdd}
vtrimb2 trimb_h2 0 {vdd}
vtrimb1 trimb_h1 0 {vdd}
vtrimb0 trimb_h0 0 {vdd}
vin in 0 {vdd}
vinb inb 0 0

* BLOCKS
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b vdd 0 bias
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
xdrv in inb oap oan trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_a i_cmfb_a pd_h pdb_h vdd 0 drv

* The receiver's and the second driver's lines end in 50 kOhm to VDD, near their own loads.
rspare_rx vdd i_rx 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* LOAD
rload oap oan 100
cload_p oap 0 10p
cload_n oan 0 10p

.options method=gear

.control
* Every op makes a plot of its own, so values cross from one to the next as variables.
op
let supply = v(vdd)
set supply = "$&supply"

* CODES 0 AND 15 IN EACH DATA STATE
foreach state 1 0
  let data = $state * $supply
  let datab = (1 - $state) * $supply
  alter vin = $&data
  alter vinb = $&datab
  foreach code 0 15
    let high = ($code / 15) * $supply
    let low = (1 - $code / 15) * $supply
    foreach bit 3 2 1 0
      alter vtrim$bit = $&high
      alter vtrimb$bit = $&low
    end
    op
    let vod = abs(v(oap) - v(oan))
    set vod$code = "$&vod"
  end
  let lsb_mv = 1000 * ($vod15 - $vod0) / 15
  echo "lsb_mv = $&lsb_mv"
end
.endc
.end
