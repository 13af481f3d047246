// Reset test of enarep_ctrl, for the RTL and for a gate netlist on the kit's cell models.
`timescale 1ns / 1ps
module reset_test;

  // PINS
  logic       clk, rst_n, tm, cmp, sleep;
  logic [3:0] trim_in;
  logic       pd, done;
  logic [3:0] trim_out;

  enarep_ctrl dut (.*);

  // SAMPLING
  // Every output bit is looked at every 5 ns from the first assertion of reset on.
  int unknown_outputs;
  int samples;
  bit checking;

  initial begin
    unknown_outputs = 0;
    samples = 0;
    checking = 1'b0;
    forever begin
      #5;
      if (checking) begin
        samples++;
        foreach (trim_out[index])
          if ($isunknown(trim_out[index])) unknown_outputs++;
        if ($isunknown(pd)) unknown_outputs++;
        if ($isunknown(done)) unknown_outputs++;
      end
    end
  end

  // CLOCK
  initial begin
    #1;
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // LEVELS
  // Every input starts unknown. Reset is asserted first, then each combination of the other
  // inputs is held through a reset and long enough after it for a whole search.
  initial begin
    #1;
    rst_n = 1'b0;
    checking = 1'b1;
    for (int levels = 0; levels < 128; levels++) begin
      {tm, sleep, cmp, trim_in} = levels[6:0];
      rst_n = 1'b0;
      #45;
      rst_n = 1'b1;
      #1000;
    end

    // Levels changed while out of reset
    for (int levels = 0; levels < 128; levels++) begin
      {trim_in, cmp, sleep, tm} = levels[6:0];
      #137;
    end

    $display("reset test: %0d samples of 6 output bits", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of reset_test");
    $finish;
  end

endmodule
