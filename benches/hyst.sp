rx_core hysteresis, VID triangle at 0.1 mV/ns
.param vcm=1.2

.include $ROOT/benches/host.inc

* SUPPLIES AND HOST BIAS
vvdd vdd 0 {vdd}
xibias ibias host_bias
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* BIAS
* Outputs that feed other blocks in the macro see a resistor to VDD, as a mirror's drain would.
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
rspare_cmref vdd i_cmref 50k
rspare_dac_a vdd i_dac_a 50k
rspare_cmfb_a vdd i_cmfb_a 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* INPUT
* VID runs -60 mV to +60 mV and back, each pin through 50 ohm with no termination.
vsp sp 0 pwl(0 {vcm-0.03} 0.1u {vcm-0.03} 1.3u {vcm+0.03} 2.5u {vcm-0.03})
vsn sn 0 pwl(0 {vcm+0.03} 0.1u {vcm+0.03} 1.3u {vcm-0.03} 2.5u {vcm+0.03})
rsp sp inp 50
rsn sn inn 50

xrx inp inn out outb i_rx pd_h pdb_h vdd 0 rx_core

* LOAD
* Both predrivers hang on the receiver outputs as in the macro.
xpredrv_a out outb highp_a highn_a lowp_a lown_a pd_h pdb_h 0 vdd 0 drv_predrv
xpredrv_b out outb highp_b highn_b lowp_b lown_b pd_h pdb_h 0 vdd 0 drv_predrv

* Stage 1 regenerates at each trip, where ngspice stops with "timestep too small" in some
* mismatch samples at the default reltol or with a longer maximum step.
.options method=gear rshunt=1e12 reltol=1e-4
.tran 1n 2.5u 0 1n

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
let offset_mv = (trip_up_mv + trip_down_mv)/2
print hyst_mv offset_mv trip_up_mv trip_down_mv
.endc
.end
