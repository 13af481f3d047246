Fail-safe detection: lines opened at the far end from 0.2 V common mode, then sleep at 2.4 us
.param cpin=2p vcm=0.2 vid=0.1

.include $ROOT/benches/host.inc

* SUPPLIES AND HOST BIAS
vvdd vdd 0 {vdd}
vfs vdd vdd_fs 0
vvddl vddl 0 {vddl}
vls vddl vddl_ls 0
xibias ibias host_bias
vpd_h pd_h 0 pwl(0 0 2.4u 0 2.401u {vdd})
vpdb_h pdb_h 0 pwl(0 {vdd} 2.4u {vdd} 2.401u 0)

* BIAS
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
rspare_cmref vdd i_cmref 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* LINE
* The far-end driver holds static data through 50 ohm per side until its switches open. The
* pull-up current is half the sum of both source currents, which the termination current leaves out.
vsp sp 0 {vcm+vid/2}
vsn sn 0 {vcm-vid/2}
vopen open 0 pwl(0 1 200n 1 201n 0)
sfar_p sp inp open 0 far
sfar_n sn inn open 0 far
.model far sw vt=0.5 vh=0 ron=50 roff=1e12
rterm inp inn 100
cpin_p inp 0 {cpin}
cpin_n inn 0 {cpin}

* The receiver loads the pins as in the macro.
xrx inp inn rx_out rx_outb i_rx pd_h pdb_h vdd 0 rx_core
xfs inp inn i_fs pd_h pdb_h fs_h fsb_h vdd_fs 0 failsafe
xls fs_h failsafe vddl_ls 0 ls_down
cout failsafe 0 0.5p

.options method=gear rshunt=1e12
.tran 2n 3u 0 5n

.control
save v(inp) v(inn) v(fs_h) v(failsafe) v(vdd) v(vddl) i(vfs) i(vls) i(vsp) i(vsn)
run
let vcm_pins = (v(inp) + v(inn))/2
let half_l = v(vddl)[0]/2
meas tran t_fail when v(failsafe)=$&half_l rise=1
meas tran t_fs_h when v(fs_h)=$&half_l rise=1
meas tran vcm_trip find vcm_pins when v(failsafe)=$&half_l rise=1
meas tran vcm_open find vcm_pins at=2.39u
let ipu_sum = i(vsp) + i(vsn)
meas tran ipu avg ipu_sum from=150n to=190n
meas tran ifs_awake avg i(vfs) from=150n to=190n
meas tran ifs_sleep avg i(vfs) from=2.8u to=3u
meas tran ils_sleep avg i(vls) from=2.8u to=3u
meas tran fail_sleep find v(failsafe) at=3u
let t_detect_ns = 1e9*(t_fail - 200n)
let t_fs_h_ns = 1e9*(t_fs_h - 200n)
let pullup_pin_ua = 0.5e6*ipu
let idd_fs_ua = 1e6*ifs_awake
let idd_sleep_na = 1e9*(ifs_sleep + ils_sleep)
print t_detect_ns t_fs_h_ns vcm_trip vcm_open pullup_pin_ua idd_fs_ua idd_sleep_na fail_sleep
.endc
.end
