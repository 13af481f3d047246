// Drives the model's enarep wrapper in normal mode and prints its outputs.
`timescale 1ns / 1ps
module enarep_wrapper_tb;
  real inp = 1.25, inn = 1.15, ibias = 20e-6, vdd = 3.3, oap, oan, obp, obn, idd, ipu_p, ipu_n;
  logic clk = 0, rst_n = 1, tm = 0, cmp = 0, sleep = 0, done, failsafe;
  logic [3:0] trim_in = 4'd8, trim_out;

  enarep dut (.*);

  initial begin
    #50 $display("vod_a = %.6f", oap - oan);
    $display("vod_b = %.6f", obp - obn);
    $display("trim_out = %0d", trim_out);
    sleep = 1;
    #50 $display("idd_sleep = %.4e", idd);
    $finish;
  end
endmodule
