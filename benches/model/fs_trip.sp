Model fit: fail-safe with the bias cell, pull-up current, threshold on a slow common-mode ramp and delays of common-mode steps

.include $ROOT/benches/host.inc

* SUPPLIES AND HOST BIAS
vvdd vdd 0 {vdd}
vfs vdd vdd_fs 0
vvddl vddl 0 {vddl}
xibias ibias host_bias
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* BIAS
* Lines that feed other blocks in the macro end in resistors to VDD, as a mirror's drain would.
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
rspare_rx vdd i_rx 50k
rspare_cmref vdd i_cmref 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* COMMON MODE
* 0.2 V and VDD - 0.6 V held for the pull-up current, a ramp of 20 mV/us up to VDD - 0.2 V and
* back for the thresholds, then a step up to VDD - 0.1 V and back for the delays. Each pin has its
* own 50 ohm and a zero-volt source that reads its pull-up current.
vcm cm 0 pwl(0 0.2 0.4u 0.2 0.45u {vdd-0.6} 0.8u {vdd-0.6} 20.8u {vdd-0.2} 21u {vdd-0.2}
+ 41u {vdd-0.6} 42u {vdd-0.6} 42.002u {vdd-0.1} 45u {vdd-0.1} 45.002u {vdd-0.6} 48u {vdd-0.6})
vsense_p cm sp 0
vsense_n cm sn 0
rsp sp inp 50
rsn sn inn 50

xfs inp inn i_fs pd_h pdb_h fs_h fsb_h vdd_fs 0 failsafe
xls fs_h failsafe vddl 0 ls_down
cout failsafe 0 0.5p

.options method=gear rshunt=1e12
.tran 2n 48u 0 20n

.control
save v(inp) v(inn) v(fs_h) v(failsafe) v(vdd) v(vddl) i(vsense_p) i(vsense_n) i(vfs)
run
let vcm = (v(inp) + v(inn)) / 2
let fsh = v(fs_h)
let fail = v(failsafe)
let ipu_p = -i(vsense_p)
let ipu_n = -i(vsense_n)
let ifs = i(vfs)
let supply = v(vdd)
let logic = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata fs_trip.txt vcm fsh fail ipu_p ipu_n ifs supply logic
.endc
.end
