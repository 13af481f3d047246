* ls_up keeper stack current with VDDL up and with VDDL lost

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* STACKS
* two 50 um devices as in the cell, one with its gates on VDDL and one with them at 0 V
vup up 0 0
vlost lost 0 0
xu1 nu1 vddl vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 m=1
xu2 up vddl nu1 vdd sg13_hv_pmos w=0.3u l=50u ng=1 m=1
xl1 nl1 0 vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 m=1
xl2 lost 0 nl1 vdd sg13_hv_pmos w=0.3u l=50u ng=1 m=1

.control
op
let vddl_up_na = i(vup)*1e9
let vddl_lost_na = i(vlost)*1e9
print vddl_up_na vddl_lost_na
.endc
.end
