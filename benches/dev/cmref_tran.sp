* cmref level, start-up, wake settling and sleep current

* SUPPLIES
* VDD ramps from 0 in 10 us with the block awake
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* POWER-DOWN
* awake to 16 us, sleep to 20 us, awake with prompt bias, sleep at 22 us, awake at 24 us with bias 1 us late
vpd pd_h 0 pwl(0 0 16u 0 16.0002u {vdd} 20u {vdd} 20.0002u 0 22u 0 22.0002u {vdd} 24u {vdd} 24.0002u 0)
vpdb pdb_h 0 pwl(0 0 10u {vdd} 16u {vdd} 16.0002u 0 20u 0 20.0002u {vdd} 22u {vdd} 22.0002u 0 24u 0 24.0002u {vdd})

* BIAS
* stands in for the bias cell, with its 5x boost for 40 ns after each wake
iref iref 0 pwl(0 0 10u 20u 16u 20u 16.0002u 0 20u 0 20.0002u 100u 20.04u 100u 20.0402u 20u
+ 22u 20u 22.0002u 0 25u 0 25.0002u 100u 25.04u 100u 25.0402u 20u)

x1 vref iref pd_h pdb_h vdd vss cmref
* gates of the two CMFB amplifiers
cload vref 0 0.1p

.option method=gear reltol=1e-4
.tran 0.1n 26u 0 2n
.save v(vref) i(vdd)

.control
run
meas tran vref_v avg v(vref) from=14u to=16u
meas tran idd avg i(vdd) from=14u to=16u
meas tran isleep avg i(vdd) from=18u to=20u
let idd_ua = -idd*1e6
let isleep_ua = -isleep*1e6

* START-UP
* settled once VREF stays within 3 mV of its final value
let error = abs(v(vref) - vref_v)
meas tran start_end when error=3m cross=last from=0 to=14u
let startup_us = start_end*1e6

* WAKE
meas tran wake_end when error=3m cross=last from=20u to=22u
let settle_ns = (wake_end - 20u)*1e9
meas tran late_end when error=3m cross=last from=24u to=26u
let settle_late_ns = (late_end - 25u)*1e9
meas tran vref_late avg v(vref) from=25.8u to=26u
print vref_v idd_ua isleep_ua startup_us settle_ns settle_late_ns vref_late
.endc
.end
