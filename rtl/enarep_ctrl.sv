// Trim search and mode control of the enarep drivers.
`timescale 1ns / 1ps
module enarep_ctrl #(parameter int SETTLE_CYCLES = 6) (
  input  logic       clk,       // tester clock, 50 MHz
  input  logic       rst_n,     // asynchronous reset, active low
  input  logic       tm,        // tester mode
  input  logic       cmp,       // 1 when |VOD| is above 350 mV, from the tester (asynchronous)
  input  logic       sleep,     // sleep request in normal mode
  input  logic [3:0] trim_in,   // code stored by the host, used in normal mode
  output logic       pd,        // to the PD level shifter, 1 = sleep
  output logic       done,
  output logic [3:0] trim_out   // the code that drives the DACs (TRIM level shifters)
);

  // A step lasts the settle count plus the two synchroniser stages.
  localparam int STEP_CYCLES = SETTLE_CYCLES + 2;
  localparam int COUNT_BITS = $clog2(STEP_CYCLES);
  localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(STEP_CYCLES - 1);

  // CLOCK GATE
  // CLK is stopped by an AND with TM, since the clock gate's own clock inverters switch with TM low
  // and draw crowbar current on a host's slow edges. TM is on the NMOS next to the AND's inner node,
  // which then stays high, so CLK moves no node of the logic in normal mode.
  // TM falling while CLK is high cuts that high phase short as mode_rst_n clears every flop.
  // TM rising while CLK is high can give a short first pulse. It can only act on reset_sync, since
  // search_rst_n holds every other flop in reset, and reset_sync[1] then holds 0 with 0 on its D.
  // reset_sync[0] may be set by the pulse or go metastable, and has a whole period to settle, so
  // the search starts on the first or the second edge after TM rises.
  logic tester_clk;
  logic gated_clk;

  sg13g2_and2_1 clock_stop (.X(tester_clk), .A(tm), .B(clk));
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(tester_clk), .GATE(tm));

  // SEARCH RESET
  // Leaving tester mode clears the search at once, while its release waits two clock edges so that
  // a search never starts on a metastable reset.
  logic       mode_rst_n;
  logic [1:0] reset_sync;
  logic       search_rst_n;

  assign mode_rst_n = rst_n & tm;

  always_ff @(posedge gated_clk or negedge mode_rst_n)
    if (!mode_rst_n) reset_sync <= '0;
    else             reset_sync <= {reset_sync[0], 1'b1};

  assign search_rst_n = reset_sync[1];

  // CMP SYNCHRONISER
  logic [1:0] cmp_sync;

  always_ff @(posedge gated_clk or negedge search_rst_n)
    if (!search_rst_n) cmp_sync <= '0;
    else               cmp_sync <= {cmp_sync[0], cmp};

  // BINARY SEARCH
  logic [3:0]            code;
  logic [1:0]            trial_bit;
  logic [COUNT_BITS-1:0] count;
  logic                  finished;

  always_ff @(posedge gated_clk or negedge search_rst_n)
    if (!search_rst_n) begin
      code      <= 4'b1000;
      trial_bit <= 2'd3;
      count     <= '0;
      finished  <= 1'b0;
    end else if (!finished) begin
      if (count == LAST_COUNT) begin
        count           <= '0;
        code[trial_bit] <= ~cmp_sync[1];
        if (trial_bit == 2'd0) begin
          finished <= 1'b1;
        end else begin
          code[trial_bit - 2'd1] <= 1'b1;
          trial_bit              <= trial_bit - 2'd1;
        end
      end else begin
        count <= count + 1'b1;
      end
    end

  // OUTPUTS
  assign pd       = sleep & ~tm;
  assign done     = finished & tm;
  assign trim_out = tm ? code : trim_in;

endmodule
