// Chopped comparator
`timescale 1ps/1fs

module pll_comparator
  import pll_model_params::*;
(
    input  real  level,
    input  logic cmp_clk,
    input  logic cmp_swap,
    output logic cmp_out
);
  // The decision is out well inside the 1 ns that the logic allows.
  localparam real DECISION_S = 500.0e-12;

  real offset;
  real difference;

  // read the knob
  initial begin
    if ($value$plusargs("cmp_offset_mv=%f", offset)) offset = offset * 1.0e-3;
    else offset = 0.0;
    cmp_out = 1'b0;
  end

  // The input is read a picosecond after the clock edge, once the detector has advanced
  // to that edge in its own process.
  always @(posedge cmp_clk) begin
    #1;
    difference = (cmp_swap ? VDD_V / 2.0 - level : level - VDD_V / 2.0) + offset;
    #(DECISION_S * 1.0e12 - 1.0);
    cmp_out = difference > 0.0;
  end
endmodule
