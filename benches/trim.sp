enarep production trim: search by the logic at 3.3 V and 27 C, code held at the corner
.param vcm=1.2 vid=0.1
.param vsup={vdd} vlog={vddl} hold=0 hold3=0 hold2=0 hold1=0 hold0=0

.include $ROOT/spice/drv.sp
.include $ROOT/spice/enarep.sp
.include $ROOT/benches/host.inc

* SUPPLIES AND TESTER
* Tester mode and a 50 MHz clock until hold=1, then normal mode with the clock stopped. The
* tester's 50 ohm channels drive the logic pins, as in production. Behind a host's 1 kOhm the
* clock edges take about 1 ns, and the search stopped ngspice just after a clock edge.
vvdd vdd 0 {vsup}
vvddl vddl 0 {vlog}
xibias ibias host_bias
vclk host_clk 0 pulse(0 {(1-hold)*vlog} 10n 200p 200p 9.8n 20n)
vrst host_rst_n 0 pwl(0 0 5n 0 6n {vlog})
vtm host_tm 0 {(1-hold)*vlog}
vsleep host_sleep 0 0
xclk host_clk clk host_tester
xrst_n host_rst_n rst_n host_tester
xtm host_tm tm host_tester
xsleep host_sleep sleep host_tester
xtrim_in3 host_trim_in3 trim_in3 host_tester
xtrim_in2 host_trim_in2 trim_in2 host_tester
xtrim_in1 host_trim_in1 trim_in1 host_tester
xtrim_in0 host_trim_in0 trim_in0 host_tester

* TESTER COMPARATOR
* CMP is 1 when |VOD| of output A is above 350 mV. The comparator has 2 mV of hysteresis, so
* that CMP never rests between levels when |VOD| sits at 350 mV, and each level is reached
* through a 1 ns feedback pole rather than a step, which would stop the transient.
bvod vod_abs_drive 0 v=abs(v(oap)-v(oan))
rvod vod_abs_drive vod_abs 10k
cvod vod_abs 0 0.1p
bcmp cmp_drive 0 v={vlog/2}*(1+tanh((v(vod_abs)-0.35+2m*(v(cmp_held)/{vlog}-0.5))/0.5m))
rheld cmp_drive cmp_held 1k
cheld cmp_held 0 1p
xcmp cmp_drive cmp host_tester

* TRIM_IN AND DATA
* With hold=1 TRIM_IN holds the searched code, then codes 0, 8 and 15, in both data states.
.include $ROOT/build/stim/trim.inc
rsrc_p data_p inp 50
rsrc_n data_n inn 50

xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep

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

.options method=gear rshunt=1e12

.control
save v(oap) v(oan) v(obp) v(obn) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0) v(done)
+ v(corner_temp) v(vdd) v(vddl)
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

* SEARCH BY THE LOGIC AT 3.3 V AND 27 C
alterparam vsup=3.3
alterparam vlog=1.2
reset
option temp=27
tran 1n $&search_stop
let voa = v(oap) - v(oan)
let cma = (v(oap) + v(oan)) / 2
let vob = v(obp) - v(obn)
let cmb = (v(obp) + v(obn)) / 2
let out3 = v(trim_out3)
let out2 = v(trim_out2)
let out1 = v(trim_out1)
let out0 = v(trim_out0)
let done = v(done)
wrdata trim_search.txt voa cma vob cmb out3 out2 out1 out0 done

* CODE ON TRIM_OUT AFTER DONE
let last = length(time) - 1
let bit3 = v(trim_out3)[last] gt 0.6
let bit2 = v(trim_out2)[last] gt 0.6
let bit1 = v(trim_out1)[last] gt 0.6
let bit0 = v(trim_out0)[last] gt 0.6
let code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0
let finished = v(done)[last] gt 0.6
set held = "$&code"
set held3 = "$&bit3"
set held2 = "$&bit2"
set held1 = "$&bit1"
set held0 = "$&bit0"
if finished > 0
  echo "$held" > held_code.txt
end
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
