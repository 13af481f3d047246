Model fit: rx_core delay and supply charge against common mode and input amplitude

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vrx vdd vdd_rx 0
ibench iref 0 20u
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* INPUT
* Bits 1 1 0 1 0 0 1 0 at 400 Mb/s from 5 ns, 300 ps edges (10 to 90 %), 50 ohm per side.
vsp sp 0 pwl(0 {vcm-vid/2} 4.8125n {vcm-vid/2} 5.1875n {vcm+vid/2} 9.8125n {vcm+vid/2}
+ 10.1875n {vcm-vid/2} 12.3125n {vcm-vid/2} 12.6875n {vcm+vid/2} 14.8125n {vcm+vid/2}
+ 15.1875n {vcm-vid/2} 19.8125n {vcm-vid/2} 20.1875n {vcm+vid/2} 22.3125n {vcm+vid/2}
+ 22.6875n {vcm-vid/2})
vsn sn 0 pwl(0 {vcm+vid/2} 4.8125n {vcm+vid/2} 5.1875n {vcm-vid/2} 9.8125n {vcm-vid/2}
+ 10.1875n {vcm+vid/2} 12.3125n {vcm+vid/2} 12.6875n {vcm-vid/2} 14.8125n {vcm-vid/2}
+ 15.1875n {vcm+vid/2} 19.8125n {vcm+vid/2} 20.1875n {vcm-vid/2} 22.3125n {vcm-vid/2}
+ 22.6875n {vcm+vid/2})
rsp sp inp 50
rsn sn inn 50

xrx inp inn out outb iref pd_h pdb_h vdd_rx 0 rx_core

* LOAD
xpredrv_a out outb highp_a highn_a lowp_a lown_a pd_h pdb_h 0 vdd 0 drv_predrv
xpredrv_b out outb highp_b highn_b lowp_b lown_b pd_h pdb_h 0 vdd 0 drv_predrv

.options method=gear rshunt=1e12
.tran 100p 26n 0 100p

.control
save v(inp) v(inn) v(out) i(vrx)
run
let vid = v(inp) - v(inn)
let irx = i(vrx)
set wr_singlescale
set wr_vecnames
wrdata rx_delay.txt vid out irx
.endc
.end
