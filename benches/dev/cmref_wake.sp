* cmref and bias power up asleep, then wake, with the PD shifter

.include $ROOT/benches/host.inc

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vddl}
vss vss 0 0
xibias ibias host_bias
vpd host_pd 0 pwl(0 {vddl} 15u {vddl} 15.001u 0)

xpd host_pd pd host_logic
xls pd pd_h pdb_h vddl vdd vss ls_up
xbias ibias pd_h pdb_h irx icmref idaca icmfba idacb icmfbb i_fs vdd vss bias
xcmref vref icmref pd_h pdb_h vdd vss cmref
cload vref 0 0.1p
vl1 vdd irx 1
vl3 vdd idaca 1
vl4 vdd icmfba 1
vl5 vdd idacb 1
vl6 vdd icmfbb 1

* Every node starts at 0 V (uic), since the operating point with the host current forced into
* the unpowered blocks does not converge at ff_3v6_m40.
.options method=gear rshunt=1e12
.tran 1n 16u 0 20n uic
.save v(vref) v(pd_h) v(xcmref.pg) v(xcmref.va) v(xcmref.vb) v(icmref)

.control
run
meas tran vref_v find v(vref) at=16u
let error = abs(v(vref) - vref_v)
meas tran wake_end when error=3m cross=last from=15u to=16u
let settle_ns = (wake_end - 15u)*1e9
print vref_v settle_ns
.endc
.end
