// Duty detector
`timescale 1ps/1fs

module pll_dutydet
  import pll_model_params::*;
(
    input  real  duty,
    input  logic sample,
    output real  level
);
  // two equal RC poles on vdd x duty
  localparam real POLE_S = 2.0e-9;

  real first;
  real last;
  real held;
  real step_s;
  real decay;
  real moved;

  initial begin
    first = VDD_V / 2.0;
    level = VDD_V / 2.0;
    held = 0.5;
    last = 0.0;
  end

  // Advance exactly for a constant input over the interval: x1 relaxes with one pole, and
  // x2 with the pair of equal poles.
  always @(duty or sample) begin
    step_s = ($realtime - last) * 1.0e-12;
    decay = $exp(-step_s / POLE_S);
    moved = (first - VDD_V * held) * (step_s / POLE_S) * decay;
    level = VDD_V * held + (level - VDD_V * held) * decay + moved;
    first = VDD_V * held + (first - VDD_V * held) * decay;
    held = duty;
    last = $realtime;
  end
endmodule
