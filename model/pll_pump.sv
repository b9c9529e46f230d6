// Charge pump
`timescale 1ps/1fs

module pll_pump
  import pll_model_params::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] gain,
    input  logic [2:0] swallow,
    input  real        cpout,
    output real        current
);
  // The sources hold their current over the pump's compliance of 0.25 to 0.55 V and fall to
  // zero 30 mV beyond it. These are the plan's budget values, because the pump bench reads
  // the currents only at 0.30, 0.40 and 0.50 V.
  localparam real LOW_V = 0.25;
  localparam real HIGH_V = 0.55;
  localparam real TAPER_V = 0.03;

  real scale;
  real up_share;
  real down_share;

  function automatic real share(input real headroom);
    share = headroom >= TAPER_V ? 1.0 : (headroom <= 0.0 ? 0.0 : headroom / TAPER_V);
  endfunction

  // Icp = Icopy (8 + g)/16, scaled from the code the currents were measured at
  always @(up or dn or gain or swallow or cpout) begin
    scale = (8.0 + gain) / (8.0 + pump_code(swallow));
    up_share = share(HIGH_V + TAPER_V - cpout);
    down_share = share(cpout - (LOW_V - TAPER_V));
    current = scale * ((up ? up_share * pump_up_a(swallow) : 0.0)
                       - (dn ? down_share * pump_down_a(swallow) : 0.0));
  end
endmodule
