enarep production trim: search at 3.3 V and 27 C, code held at the corner
.param vcm=1.2 vid=0.1
.param vsup={vdd} vlog={vddl} hold=0 hold3=0 hold2=0 hold1=0 hold0=0

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp

* SUPPLIES AND HOST
vvdd vdd 0 {vsup}
vvddl vddl 0 {vlog}
ibias 0 ibias 20u
vpd pd 0 0

* TRIM STEPS AND STATIC DATA
* With hold=1 the trim pins hold the searched code, then step to codes 0, 8 and 15.
.include $ROOT/build/stim/trim.inc
rsrc_p data_p inp 50
rsrc_n data_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias pd trim3_src trim2_src trim1_src trim0_src enarep

* LOADS
rload_a oap oan 100
cload_ap oap 0 10p
cload_an oan 0 10p
rload_b obp obn 100
cload_bp obp 0 10p
cload_bn obn 0 10p

* CORNER TEMPERATURE PROBE
btemp corner_temp 0 v=temper
rtemp corner_temp 0 1k

* With the held code the corner's operating point stalls in cmref's substrate PNP at ss_3v0_m40,
* so every node gets 100 GOhm to ground, as in the wake bench.
.options method=gear rshunt=1e11

.control
save v(oap) v(oan) v(obp) v(obn) v(corner_temp) v(vdd) v(vddl)
set wr_singlescale
set wr_vecnames

* CORNER CONDITIONS
op
let corner_temp = v(corner_temp)
let corner_vdd = v(vdd)
let corner_vddl = v(vddl)
set temp_corner = "$&corner_temp"
set vdd_corner = "$&corner_vdd"
set vddl_corner = "$&corner_vddl"

* TESTER TABLE AT 3.3 V AND 27 C
alterparam vsup=3.3
alterparam vlog=1.2
reset
option temp=27
tran 1n $&trim_stop
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
wrdata trim_search.txt voa cma vob cmb

* FOUR-STEP SEARCH
* The tester compares output A, the mean of both data states, with 350 mV.
let code = 0
foreach bit 8 4 2 1
  let trial = code + $bit
  let state1_end = trim_start + trial * trim_window + trim_window / 2 - trim_guard
  let state1_begin = state1_end - trim_average
  let state0_end = state1_end + trim_window / 2
  let state0_begin = state0_end - trim_average
  meas tran level1 avg voa from=$&state1_begin to=$&state1_end
  meas tran level0 avg voa from=$&state0_begin to=$&state0_end
  let level = (abs(level1) + abs(level0)) / 2
  if level <= 0.35
    let code = trial
  end
end
let bit3 = floor(code / 8)
let bit2 = floor((code - 8 * bit3) / 4)
let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
set held = "$&code"
set held3 = "$&bit3"
set held2 = "$&bit2"
set held1 = "$&bit1"
set held0 = "$&bit0"
echo "$held" > held_code.txt
echo "held_code = $held"

* CODE HELD AT THE CORNER, THEN CODES 0, 8 AND 15
alterparam vsup=$vdd_corner
alterparam vlog=$vddl_corner
alterparam hold=1
alterparam hold3=$held3
alterparam hold2=$held2
alterparam hold1=$held1
alterparam hold0=$held0
reset
option temp=$temp_corner
tran 1n $&trim_corner_stop
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
wrdata trim.txt voa cma vob cmb
.endc
.end
