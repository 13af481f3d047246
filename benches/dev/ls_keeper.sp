* ls_pd and ls_up static current with VDDL present, awake and asleep

.include $ROOT/benches/host.inc

* SUPPLIES
* Each shifter has its own VDD source, so its current is read alone.
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_trim vdd_trim 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
xibias ibias host_bias

* PD falls at 2 us and rises again at 12 us
vpd host_pd 0 pwl(0 {vddl} 2u {vddl} 2.01u 0 12u 0 12.01u {vddl})

* PD SHIFTER ON ITS OWN BIAS AND REFERENCE
xpd host_pd pd host_logic
xls pd pd_h pdb_h i_cmref vddl vdd_pd vss ls_pd
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd vss bias
xcmref vref i_cmref pd_h pdb_h vdd vss cmref
rspare_rx vdd i_rx 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* TRIM SHIFTERS, ONE AT EACH INPUT LEVEL
xtrim0 vss trim_h0 trimb_h0 vddl vdd_trim vss ls_up
xtrim1 vddl trim_h1 trimb_h1 vddl vdd_trim vss ls_up
cpd pd_h 0 0.5p
ctrim0 trim_h0 0 0.2p
ctrim1 trim_h1 0 0.2p

.options method=gear rshunt=1e12
.tran 1n 40u 0 5n
.save v(pd_h) i(vdd_pd) i(vdd_trim) i(vddl)

.control
run
meas tran ipd_awake avg i(vdd_pd) from=10u to=12u
meas tran ipd_asleep avg i(vdd_pd) from=30u to=40u
meas tran itrim avg i(vdd_trim) from=10u to=12u
meas tran pd_h_awake max v(pd_h) from=10u to=12u
let keeper_awake_na = -1e9*ipd_awake
let keeper_asleep_na = -1e9*ipd_asleep
let trim_pair_na = -1e9*itrim
print keeper_awake_na keeper_asleep_na trim_pair_na pd_h_awake
.endc
.end
