enarep driver DAC step: one driver with bias and cmref, |VOD| at codes 0 and 15 in each data state
.param vcm=1.2

.include $ROOT/spice/drv.sp
.include $ROOT/benches/host.inc
.include $ROOT/benches/drv_fixture.inc

.options method=gear rshunt=1e12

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
