* rx_core hysteresis, VID triangle at 0.1 mV/ns

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_h 0 0
vpdb pdb_h 0 {vdd}

* REFERENCE
* A bench sink stands in for the bias cell's 20 uA output until the blocks are joined.
iref iref 0 20u

* INPUT
* VID runs -100 mV to +100 mV and back, each pin through 50 ohm.
vsp sp 0 pwl(0 {vcm-0.05} 2u {vcm+0.05} 4u {vcm-0.05})
vsn sn 0 pwl(0 {vcm+0.05} 2u {vcm-0.05} 4u {vcm+0.05})
rsp sp inp 50
rsn sn inn 50

x1 inp inn out outb iref pd_h pdb_h vdd vss rx_core

* LOAD
* 0.1 pF per output stands in for two predriver inputs until drv exists.
cout out 0 0.1p
coutb outb 0 0.1p

.option method=gear reltol=1e-4
.tran 1n 4u 0 1n
.save v(inp) v(inn) v(out) v(vdd)

.control
run
let vid = v(inp) - v(inn)
let half = v(vdd)[0]/2
meas tran vid_up find vid when v(out)=$&half rise=1
meas tran vid_down find vid when v(out)=$&half fall=1
let trip_up_mv = vid_up*1000
let trip_down_mv = vid_down*1000
let hyst_mv = trip_up_mv - trip_down_mv
print hyst_mv trip_up_mv trip_down_mv
.endc
.end
