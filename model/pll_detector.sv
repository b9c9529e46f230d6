// Phase-frequency detector
`timescale 1ps/1fs

module pll_detector (
    input  logic ref_in,
    input  logic fdiv,
    input  logic pfd_en,
    output logic up,
    output logic dn,
    output logic phase_ok
);
  // The pump bench reads a reset overlap of 30 to 39 ps at tt. The samplers' delay puts
  // the window between the detector bench's in-phase 100 ps and out-of-phase 300 ps.
  localparam real OVERLAP_S = 35.0e-12;
  localparam real WINDOW_S = 200.0e-12;

  real dn_rise;
  logic early;

  // Input skew of the transistor detector and pump at its zero-charge point. A positive
  // skew delays fdiv and a negative one the reference. Only the phase-step testbench sets
  // it, from the loop bench's transistor cycles.
  real skew_s;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    phase_ok = 1'b0;
    dn_rise = 0.0;
    skew_s = 0.0;
  end

  // set on each input's rising edge
  always @(posedge ref_in) begin
    if (skew_s < 0.0) #(-skew_s * 1.0e12);
    if (pfd_en) up = 1'b1;
  end

  always @(posedge fdiv) begin
    if (skew_s > 0.0) #(skew_s * 1.0e12);
    if (pfd_en) begin
      dn = 1'b1;
      dn_rise = $realtime;
    end
  end

  // clear both after the reset delay
  always @(up or dn) begin
    if (up && dn) begin
      #(OVERLAP_S * 1.0e12);
      up = 1'b0;
      dn = 1'b0;
    end
  end

  always @(negedge pfd_en) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Sample the comparison one window after the reference edge. UP still high means a late
  // divider edge, and DN older than the window at the reference edge an early one.
  always @(posedge ref_in) begin
    early = dn && ($realtime - dn_rise) * 1.0e-12 > WINDOW_S;
    #(WINDOW_S * 1.0e12);
    phase_ok = pfd_en && !up && !early;
  end
endmodule
