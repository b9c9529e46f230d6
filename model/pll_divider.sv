// Feedback divider
`timescale 1ps/1fs

module pll_divider
  import pll_model_params::*;
(
    input  logic       clk,
    input  logic       div_rst_n,
    input  logic [2:0] swallow,
    output logic       fdiv
);
  int count;
  int modulus;
  logic early;
  logic stopped;
  real stop_s;

  // read the knob
  initial begin
    if ($value$plusargs("fdiv_stop_ns=%f", stop_s)) stop_s = stop_s * 1.0e-9;
    else stop_s = -1.0;
    stopped = 1'b0;
    early = 1'b0;
    count = 0;
    modulus = 14;
    if (stop_s >= 0.0) begin
      #(stop_s * 1.0e12);
      stopped = 1'b1;
    end
  end

  // count N = 14 + S ring edges, S loaded at the end of each cycle
  always @(posedge clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      count = 0;
      modulus = 14 + swallow;
      early = 1'b0;
    end else begin
      count = count + 1;
      if (count == modulus) begin
        count = 0;
        modulus = 14 + swallow;
        early = 1'b1;
      end else if (count == modulus / 2) early = 1'b0;
    end
  end

  assign #(DIVIDER_DELAY_S * 1.0e12) fdiv = early && div_rst_n && !stopped;
endmodule
