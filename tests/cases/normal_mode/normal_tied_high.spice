* The normal-mode netlist with the flops' held level tied high in place of low.
.subckt enarep_ctrl_normal clk rst_n tm cmp sleep trim_in3 trim_in2 trim_in1 trim_in0 pd done trim_out3 trim_out2 trim_out1 trim_out0 VDD VSS
x0 n24 held0 VDD VSS sg13g2_inv_1
x1 trim_out2 trim_in2 held0 tm VDD VSS sg13g2_mux2_1
x2 n26 tm trim_in1 VDD VSS sg13g2_nor2_1
x3 trim_out1 tm n24 n26 VDD VSS sg13g2_a21oi_1
x4 trim_out0 trim_in0 held0 tm VDD VSS sg13g2_mux2_1
x5 pd tm sleep VDD VSS sg13g2_nor2b_1
x6 done tm held0 VDD VSS sg13g2_and2_1
x7 n34 tm trim_in3 VDD VSS sg13g2_nor2_1
x8 trim_out3 held0 tm n34 VDD VSS sg13g2_a21oi_1
x9 held0 VDD VSS sg13g2_tiehi
.ends enarep_ctrl_normal
