* One driver with its bias and cmref at static data, awake, with the trim code and the data set
* from the control block of the deck that includes it. vdrv reads the driver's own supply current.
* The deck includes the host pin models before this file.

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vdrv vdd vdd_drv 0
xibias ibias host_bias
vpd_h pd_h 0 0
vpdb_h pdb_h 0 {vdd}

* TRIM CODE AND DATA
vtrim3 trim_h3 0 0
vtrim2 trim_h2 0 0
vtrim1 trim_h1 0 0
vtrim0 trim_h0 0 0
vtrimb3 trimb_h3 0 {vdd}
vtrimb2 trimb_h2 0 {vdd}
vtrimb1 trimb_h1 0 {vdd}
vtrimb0 trimb_h0 0 {vdd}
vin in 0 {vdd}
vinb inb 0 0

* BLOCKS
xbias ibias pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs vdd 0 bias
xcmref vref i_cmref pd_h pdb_h vdd 0 cmref
xdrv in inb oap oan trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_a i_cmfb_a pd_h pdb_h 0 vdd_drv 0 drv

* The lines of the receiver and the second driver end in 50 kOhm to VDD.
rspare_rx vdd i_rx 50k
rspare_dac_b vdd i_dac_b 50k
rspare_cmfb_b vdd i_cmfb_b 50k

* LOAD
rload oap oan 100
cload_p oap 0 10p
cload_n oan 0 10p
