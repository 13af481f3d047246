* ls_pd awake when VDDL is removed, with its bias and reference

* SUPPLIES
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 3u {vddl} 3.01u 0)
vss vss 0 0
ibias 0 ibias 20u

* PD falls at 1 us and stays low, so the shifter is awake until VDDL goes
vpd pd 0 pwl(0 {vddl} 1u {vddl} 1.01u 0)

xls pd pd_h pdb_h i_cmref vddl vdd_pd vss ls_pd
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd vss bias
xcmref vref i_cmref pd_h pdb_h vdd vss cmref
rspare_rx vdd i_rx 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k
cpd pd_h 0 0.5p

.option method=gear
.tran 1n 200u 0 20n
.save v(pd_h) v(xls.hold) v(xls.set) v(i_cmref) i(vdd_pd)

.control
run
meas tran pd_h_awake_v find v(pd_h) at=2.9u
meas tran sleep_at when v(pd_h)=1.5 rise=1 from=3u
meas tran pd_h_end_v find v(pd_h) at=200u
meas tran hold_end_v find v(xls.hold) at=200u
meas tran set_end_v find v(xls.set) at=200u
meas tran ipd_end avg i(vdd_pd) from=150u to=200u
let sleep_after_us = (sleep_at - 3u)*1e6
let ipd_end_na = -ipd_end*1e9
print pd_h_awake_v sleep_after_us pd_h_end_v hold_end_v set_end_v ipd_end_na
.endc
.end
