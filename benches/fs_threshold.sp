Fail-safe threshold: input common mode ramped from 2.3 V to VDD and back, rising trip and hysteresis

.include $ROOT/benches/host.inc

* SUPPLIES AND HOST BIAS
vvdd vdd 0 {vdd}
vfs vdd vdd_fs 0
xibias ibias host_bias
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* BIAS
* Lines that feed other blocks in the macro see a resistor to VDD, as a mirror's drain would.
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
rspare_rx vdd i_rx 50k
rspare_cmref vdd i_cmref 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* INPUT
* Slow through the window where the trips can lie, fast elsewhere.
vcm cm 0 pwl(0 2.3 1u {vdd-0.5} 51u {vdd-0.25} 52u {vdd} 53u {vdd-0.25} 103u {vdd-0.5} 104u 2.3)
rsrc cm inp 50
rterm inp inn 100

xfs inp inn i_fs pd_h pdb_h fs_h fsb_h vdd_fs 0 failsafe

.options method=gear rshunt=1e12
.tran 20n 104u 0 20n

.control
save v(inp) v(inn) v(fs_h) v(vdd)
run
let vcm_pins = (v(inp) + v(inn))/2
let half = v(vdd)[0]/2
let vsupply = v(vdd)[0]
meas tran vt_v find vcm_pins when v(fs_h)=$&half rise=1
meas tran vfall_v find vcm_pins when v(fs_h)=$&half fall=1
let vt_margin_v = vsupply - 0.3 - vt_v
let hyst_mv = 1000*(vt_v - vfall_v)
print vt_v vt_margin_v hyst_mv vfall_v
.endc
.end
