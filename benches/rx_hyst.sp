rx_core alone, hysteresis with a VID triangle at 0.1 mV/ns
.param vcm=1.2

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ibench iref 0 20u
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* INPUT
* VID runs -60 mV to +60 mV and back, each pin through 50 ohm with no termination.
vsp sp 0 pwl(0 {vcm-0.03} 0.2u {vcm-0.03} 1.4u {vcm+0.03} 2.6u {vcm-0.03})
vsn sn 0 pwl(0 {vcm+0.03} 0.2u {vcm+0.03} 1.4u {vcm-0.03} 2.6u {vcm+0.03})
rsp sp inp 50
rsn sn inn 50

xrx inp inn out outb iref pd_h pdb_h vdd 0 rx_core

* LOAD
xpredrv_a out outb highp_a highn_a lowp_a lown_a pd_h pdb_h 0 vdd 0 drv_predrv
xpredrv_b out outb highp_b highn_b lowp_b lown_b pd_h pdb_h 0 vdd 0 drv_predrv

* Stage 1 regenerates at each trip, where ngspice stops with "timestep too small" in some
* mismatch samples at the default reltol or with a longer maximum step.
.options method=gear rshunt=1e12 reltol=1e-4
.tran 1n 2.6u 0 1n

.control
save v(inp) v(inn) v(out) v(vdd)
run
let vid = v(inp) - v(inn)
let half = v(vdd)[0]/2
meas tran vid_up find vid when v(out)=$&half rise=1
meas tran vid_down find vid when v(out)=$&half fall=1
let trip_up_mv = vid_up*1000
let trip_down_mv = vid_down*1000
let hyst_mv = trip_up_mv - trip_down_mv
print hyst_mv trip_up_mv trip_down_mv
set wr_singlescale
set wr_vecnames
wrdata hyst.txt vid v(out)
.endc
.end
