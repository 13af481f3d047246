// Stand-in for enarep_ctrl with its fixed ports and normal mode only, to test the model's wrapper.
`timescale 1ns / 1ps
module enarep_ctrl #(parameter int SETTLE_CYCLES = 8) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tm,
  input  logic       cmp,
  input  logic       sleep,
  input  logic [3:0] trim_in,
  output logic       pd,
  output logic       done,
  output logic [3:0] trim_out
);
  assign pd = sleep;
  assign done = 1'b0;
  assign trim_out = trim_in;
endmodule
