macro on the host models
.include $ROOT/benches/host.inc

vvdd vdd 0 3.3
vvddl vddl 0 1.2
xibias ibias host_bias
vclk host_clk 0 0
vrst host_rst_n 0 1.2
vtm host_tm 0 0
vcmp host_cmp 0 0
vsleep host_sleep 0 0
vtrim3 host_trim_in3 0 1.2
vtrim2 host_trim_in2 0 0
vtrim1 host_trim_in1 0 0
vtrim0 host_trim_in0 0 0
xhost host_clk host_rst_n host_tm host_cmp host_sleep host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 host_pins
xdut vdd vddl 0 inp inn oap oan obp obn ibias
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 done trim_out3 trim_out2 trim_out1 trim_out0 failsafe enarep

.tran 100p 10n 0 100p

.control
run
option temp=27
tran 100p 10n
.endc
.end
