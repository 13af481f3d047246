Model fit: rx_core trip points with a VID triangle at 0.1 mV/ns, then its sleep current

* SUPPLIES AND BIAS
* The bias source stops in sleep, as the bias block's sinks do.
vvdd vdd 0 {vdd}
vrx vdd vdd_rx 0
ibench iref 0 pwl(0 20u 1.3u 20u 1.301u 0)
vpd_h pd_h 0 pwl(0 0 1.3u 0 1.301u {vdd})
vpdb_h pdb_h 0 pwl(0 {vdd} 1.3u {vdd} 1.301u 0)

* INPUT
* VID runs -30 mV to +30 mV and back, each pin through 50 ohm with no termination.
vsp sp 0 pwl(0 {vcm-0.015} 0.1u {vcm-0.015} 0.7u {vcm+0.015} 1.3u {vcm-0.015})
vsn sn 0 pwl(0 {vcm+0.015} 0.1u {vcm+0.015} 0.7u {vcm-0.015} 1.3u {vcm+0.015})
rsp sp inp 50
rsn sn inn 50

xrx inp inn out outb iref pd_h pdb_h vdd_rx 0 rx_core

* LOAD
xpredrv_a out outb highp_a highn_a lowp_a lown_a pd_h pdb_h 0 vdd 0 drv_predrv
xpredrv_b out outb highp_b highn_b lowp_b lown_b pd_h pdb_h 0 vdd 0 drv_predrv

* Stage 1 regenerates at each trip, where ngspice stops with "timestep too small" at the default
* reltol or with a longer maximum step, as in the hysteresis benches.
.options method=gear rshunt=1e12 reltol=1e-4
.tran 1n 1.4u 0 1n

.control
save v(inp) v(inn) v(out) v(vdd) i(vrx)
run
let vid = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran vid_up find vid when v(out)=$&half rise=1
meas tran vid_down find vid when v(out)=$&half fall=1
meas tran irx_sleep avg i(vrx) from=1.35u to=1.4u
meas tran vid_low find vid at=0.3u
meas tran vid_high find vid at=0.5u
let slope_mv_per_ns = (vid_high - vid_low) / 0.2e-6 * 1e-6
let trip_up_mv = vid_up * 1000
let trip_down_mv = vid_down * 1000
let ipd_rx_ua = irx_sleep * 1e6
print trip_up_mv trip_down_mv slope_mv_per_ns ipd_rx_ua
.endc
.end
