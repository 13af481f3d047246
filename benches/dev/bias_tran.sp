* bias branch currents, wake boost and sleep current

.param vdrop=1.0

.include $ROOT/benches/host.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
* the host current comes from its own source so it is not counted in vdd
xibias ibias host_bias
* the loads draw from their own copy of the supply
vddo vddo 0 {vdd}

* POWER-DOWN
* sleep until 1 us, awake until 2 us, then sleep again
vpd pd_h 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 2u 0 2.0002u {vdd})
vpdb pdb_h 0 pwl(0 0 1u 0 1.0002u {vdd} 2u {vdd} 2.0002u 0)

x1 ibias pd_h pdb_h irx icmref idaca icmfba idacb icmfbb i_fs vdd vss bias

* LOADS
* four lines held vdrop below VDD, two lines into the consumer diode and its 2.5 pF gate line
vlrx vddo irx {vdrop}
vlcmref vddo icmref {vdrop}
vlcmfba vddo icmfba {vdrop}
vlcmfbb vddo icmfbb {vdrop}
vmdaca vddo sdaca 0
xmdaca idaca idaca sdaca vddo sg13_hv_pmos w=8u l=1u ng=1 m=1
cdaca idaca vddo 2.5p
vmdacb vddo sdacb 0
xmdacb idacb idacb sdacb vddo sg13_hv_pmos w=8u l=1u ng=1 m=1
cdacb idacb vddo 2.5p

.options method=gear rshunt=1e12
.tran 0.05n 3u 0 2n
.save i(vdd) i(vlrx) i(vlcmref) i(vlcmfba) i(vlcmfbb) i(vmdaca) i(vmdacb) v(pd_h)

.control
run
let irx = i(vlrx)
let icmref = i(vlcmref)
let icmfba = i(vlcmfba)
let icmfbb = i(vlcmfbb)
let idaca = i(vmdaca)
let idacb = i(vmdacb)

meas tran irx_fin avg irx from=1.8u to=2u
meas tran icmref_fin avg icmref from=1.8u to=2u
meas tran icmfba_fin avg icmfba from=1.8u to=2u
meas tran icmfbb_fin avg icmfbb from=1.8u to=2u
meas tran idaca_fin avg idaca from=1.8u to=2u
meas tran idacb_fin avg idacb from=1.8u to=2u
let irx_ua = irx_fin*1e6
let icmref_ua = icmref_fin*1e6
let icmfba_ua = icmfba_fin*1e6
let icmfbb_ua = icmfbb_fin*1e6
let idaca_ua = idaca_fin*1e6
let idacb_ua = idacb_fin*1e6
let irx_err_pct = (irx_fin/20u - 1)*100
let icmref_err_pct = (icmref_fin/20u - 1)*100
let icmfba_err_pct = (icmfba_fin/20u - 1)*100
let icmfbb_err_pct = (icmfbb_fin/20u - 1)*100
let idaca_err_pct = (idaca_fin/20u - 1)*100
let idacb_err_pct = (idacb_fin/20u - 1)*100
print irx_ua icmref_ua icmfba_ua icmfbb_ua idaca_ua idacb_ua
print irx_err_pct icmref_err_pct icmfba_err_pct icmfbb_err_pct idaca_err_pct idacb_err_pct

* BOOST
meas tran irx_peak max irx from=1u to=1.1u
let boost_ratio = irx_peak/irx_fin
let half_boost = 2.5*irx_fin
meas tran boost_on when irx=$&half_boost rise=1 from=1u
meas tran boost_off when irx=$&half_boost fall=1 from=1u
let boost_ns = (boost_off - boost_on)*1e9
print boost_ratio boost_ns

* SETTLING
* settled once the line stays within 2 % of its final value
let error = abs(idaca/idaca_fin - 1)
meas tran idaca_end when error=0.02 cross=last from=1u to=1.8u
let settle_idaca_ns = (idaca_end - 1u)*1e9
let error = abs(irx/irx_fin - 1)
meas tran irx_end when error=0.02 cross=last from=1u to=1.8u
let settle_irx_ns = (irx_end - 1u)*1e9
print settle_idaca_ns settle_irx_ns

* SUPPLY
meas tran idd_awake avg i(vdd) from=1.8u to=2u
meas tran idd_sleep avg i(vdd) from=2.5u to=3u
meas tran iout_sleep avg irx from=2.5u to=3u
let idd_ma = -idd_awake*1e3
let isleep_ua = -idd_sleep*1e6
let irx_sleep_na = iout_sleep*1e9
print idd_ma isleep_ua irx_sleep_na
.endc
.end
