// Output buffer and duty trim
`timescale 1ps/1fs

module pll_outbuf (
    input  logic       clk,
    input  real        frequency,
    input  logic [8:0] trim,
    output logic       clk_out,
    output real        duty
);
  // A code moves the pin's edge by 0.5 ps, inside the plan's 0.7 ps at ss.
  localparam real TRIM_STEP_S = 0.5e-12;

  real input_duty;
  real shift;

  // read the knob
  initial begin
    if ($value$plusargs("duty_pct=%f", input_duty)) input_duty = input_duty / 100.0;
    else input_duty = 0.5;
    clk_out = 1'b0;
    duty = input_duty;
  end

  // trim[8] set raises the duty
  always @(trim or frequency) begin
    shift = (trim[8] ? 1.0 : -1.0) * trim[7:0] * TRIM_STEP_S * frequency;
    duty = input_duty + shift;
    if (duty < 0.05) duty = 0.05;
    if (duty > 0.95) duty = 0.95;
  end

  always @(posedge clk) begin
    clk_out = 1'b1;
    #(duty / frequency * 1.0e12);
    clk_out = 1'b0;
  end
endmodule
