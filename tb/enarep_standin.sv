// Stand-in for the enarep model while the real-number model is not yet in the project.
`timescale 1ns / 1ps
module enarep (
  input  real        inp,
  input  real        inn,
  input  real        ibias,
  output real        oap,
  output real        oan,
  output real        obp,
  output real        obn,
  output real        idd,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tm,
  input  logic       cmp,
  input  logic       sleep,
  input  logic [3:0] trim_in,
  output logic       done,
  output logic [3:0] trim_out
);

  logic pd;

  enarep_ctrl ctrl (.clk, .rst_n, .tm, .cmp, .sleep, .trim_in, .pd, .done, .trim_out);

  // DRIVER
  // |VOD| = I_u (19 + code) (100 ohm || 20 kohm) with I_u = 130 uA at 20 uA of bias, settling
  // with a 15 ns time constant.
  real vod = 0.0;
  real target;

  always #1 begin
    target = pd ? 0.0 : (ibias / 20e-6) * 130e-6 * (19 + trim_out) * 99.5;
    if (inp < inn) target = -target;
    vod = target + (vod - target) * $exp(-1.0 / 15.0);
    oap = 1.2 + vod / 2.0;
    oan = 1.2 - vod / 2.0;
    obp = oap;
    obn = oan;
    idd = pd ? 0.0 : 11e-3;
  end

endmodule
