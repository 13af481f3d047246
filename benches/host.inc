* HOST PIN MODELS

* One logic output of the host into one pin
.subckt host_logic source pin
rsource source pin 1k
cpin pin 0 0.5p
.ends host_logic

* One tester channel into one pin, for the production trim
.subckt host_tester source pin
rsource source pin 50
cpin pin 0 0.5p
.ends host_tester

* The nine logic inputs of the macro, host side first
.subckt host_pins host_clk host_rst_n host_tm host_cmp host_sleep
+ host_trim_in3 host_trim_in2 host_trim_in1 host_trim_in0
+ clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0
xclk host_clk clk host_logic
xrst_n host_rst_n rst_n host_logic
xtm host_tm tm host_logic
xcmp host_cmp cmp host_logic
xsleep host_sleep sleep host_logic
xtrim_in3 host_trim_in3 trim_in3 host_logic
xtrim_in2 host_trim_in2 trim_in2 host_logic
xtrim_in1 host_trim_in1 trim_in1 host_logic
xtrim_in0 host_trim_in0 trim_in0 host_logic
.ends host_pins

* The host's bias current into IBIAS. A deck can change it with alter i.xNAME.isource.
.subckt host_bias pin current=20u
isource 0 pin {current}
routput pin 0 10meg
cpin pin 0 1p
.ends host_bias
