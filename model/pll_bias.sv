// Bias start-up
`timescale 1ps/1fs

module pll_bias (
    input  logic bias_en,
    output logic running
);
  // The bias bench starts from zero current in 80 to 113 ns over the corners, so every
  // block waits a fixed 150 ns after bias_en.
  localparam real START_S = 150.0e-9;

  real start_s;

  // read the knob
  initial begin
    if ($value$plusargs("bias_start_ns=%f", start_s)) start_s = start_s * 1.0e-9;
    else start_s = START_S;
    running = 1'b0;
  end

  always @(bias_en) begin
    if (!bias_en) running = 1'b0;
    else begin
      #(start_s * 1.0e12);
      running = bias_en;
    end
  end
endmodule
