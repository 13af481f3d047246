Model fit: one driver with bias, cmref and the PD shifter, from sleep through wake-up to steady data

.include $ROOT/spice/drv.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND HOST
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vdrv vdd vdd_drv 0
xibias ibias host_bias current={ibias}

* PD AS THE LOGIC DRIVES IT
vpd host_pd 0 pwl(0 {vddl} 19.5n {vddl} 20.5n 0)
xpd host_pd pd host_logic

* TRIM CODE, AS THE SHIFTERS DRIVE IT
vtrim3 trim_h3 0 {bit3*vdd}
vtrim2 trim_h2 0 {bit2*vdd}
vtrim1 trim_h1 0 {bit1*vdd}
vtrim0 trim_h0 0 {bit0*vdd}
vtrimb3 trimb_h3 0 {(1-bit3)*vdd}
vtrimb2 trimb_h2 0 {(1-bit2)*vdd}
vtrimb1 trimb_h1 0 {(1-bit1)*vdd}
vtrimb0 trimb_h0 0 {(1-bit0)*vdd}

* DATA
* 200 MHz clock at the receiver's output levels, with the edge time of rx_core's output.
vin in_src 0 pulse(0 {vdd} 1n {edge} {edge} {2.5n-edge} 5n)
vinb inb_src 0 pulse({vdd} 0 1n {edge} {edge} {2.5n-edge} 5n)
rin in_src in 100
rinb inb_src inb 100

* BLOCKS
xls_pd pd pd_h pdb_h i_cmref vddl vdd 0 ls_pd
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
xdrv in inb oap oan trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_a i_cmfb_a pd_h pdb_h 0 vdd_drv 0 drv

* The lines of the receiver and the second driver end in resistors to VDD.
rspare_rx vdd i_rx 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* LOAD
* As in the wake bench, the far-end termination has its centre tap to ground through 100 kOhm.
rload_p oap ct 50
rload_n ct oan 50
rcm ct 0 100k
cload_p oap 0 10p
cload_n oan 0 10p

.options method=gear rshunt=1e12
.tran 100p 280n 0 100p

.control
save v(pd) v(in) v(inb) v(oap) v(oan) i(vvdd) i(vvddl) i(vdrv)
run
let vin = v(in) - v(inb)
let vod = v(oap) - v(oan)
let vocm = (v(oap) + v(oan)) / 2
let idd = -(i(vvdd) + i(vvddl))
let idrv = i(vdrv)
set wr_singlescale
set wr_vecnames
wrdata drv_wake.txt pd vin vod vocm idd idrv
.endc
.end
