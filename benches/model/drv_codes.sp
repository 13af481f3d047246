Model fit: one driver with bias and cmref at static data, |VOD| against trim code and bias current

.include $ROOT/spice/drv.sp
.include $ROOT/benches/host.inc
.include $ROOT/benches/drv_fixture.inc

.options method=gear rshunt=1e12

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
  alter i.xibias.isource = $&current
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
