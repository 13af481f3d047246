Model fit: one driver with bias and cmref at static data, |VOD| against trim code and bias current

.include $ROOT/spice/drv.sp

* SUPPLIES AND HOST
vvdd vdd 0 {vdd}
vdrv vdd vdd_drv 0
ibias 0 ibias 20u
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* TRIM CODE, SET FROM THE CONTROL BLOCK
vtrim3 trim_h3 0 0
vtrim2 trim_h2 0 0
vtrim1 trim_h1 0 0
vtrim0 trim_h0 0 0
vtrimb3 trimb_h3 0 {vdd}
vtrimb2 trimb_h2 0 {vdd}
vtrimb1 trimb_h1 0 {vdd}
vtrimb0 trimb_h0 0 {vdd}

* STATIC DATA
vin in 0 {vdd}
vinb inb 0 0

* BLOCKS
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b vdd 0 bias
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
xdrv in inb oap oan trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_a i_cmfb_a pd_h pdb_h vdd_drv 0 drv

* The lines of the receiver and the second driver end in resistors to VDD.
rspare_rx vdd i_rx 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* LOAD
rload oap oan 100

.options method=gear

.control
* Each point is its own operating point and costs about a second, so only codes 0, 8 and 15
* are run, at 20 uA and at 15 and 25 uA. Data is 1 throughout.
set biases = ( 20 20 20 15 15 25 25 )
set codes = ( 0 8 15 0 15 0 15 )
op
let supply = v(vdd)
set supply = "$&supply"
echo "ibias_ua code vod_mv vocm_v idrv_ma idd_ma irx_line_ma" > drv_codes.txt
set index = 0
foreach bias $biases
  let next = $index + 1
  set index = "$&next"
  set code = $codes[$index]
  let current = $bias * 1e-6
  alter ibias = $&current
  foreach bit 3 2 1 0
    let level = floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1))
    let high = level * $supply
    let low = (1 - level) * $supply
    alter vtrim$bit = $&high
    alter vtrimb$bit = $&low
  end
  op
  let vod_mv = 1000 * (v(oap) - v(oan))
  let vocm_v = (v(oap) + v(oan)) / 2
  let idrv_ma = 1000 * i(vdrv)
  let idd_ma = -1000 * i(vvdd)
  let irx_line_ma = 1000 * (v(vdd) - v(i_rx)) / 50e3
  echo "$bias $code $&vod_mv $&vocm_v $&idrv_ma $&idd_ma $&irx_line_ma" >> drv_codes.txt
end
.endc
.end
