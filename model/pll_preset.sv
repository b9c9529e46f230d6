// Filter preset
`timescale 1ps/1fs

module pll_preset
  import pll_model_params::*;
(
    input  logic running,
    input  logic preset,
    input  logic preset_n,
    input  logic preset_drive,
    output logic closed,
    output real  level,
    output real  tau
);
  // While preset_drive is high the buffer sources and sinks at least 100 uA through the
  // switches, taken as a 20 ns time constant on C2, and it holds the core's level with drive
  // high, offset included. Afterwards the filter is tied to vmid, which the settling deck
  // shows settling with 129 ns from the drive level (tt, seed 1).
  localparam real DRIVE_TAU_S = 20.0e-9;
  localparam real TIE_TAU_S = 130.0e-9;

  always_comb begin
    level = preset_drive ? DRIVE_V : PRESET_V;
    tau = preset_drive ? DRIVE_TAU_S : TIE_TAU_S;
  end

  assign closed = running && preset && !preset_n;
endmodule
