// Ring oscillator
`timescale 1ps/1fs

module pll_ring
  import pll_model_params::*;
(
    input  logic       running,
    input  logic [1:0] range_code,
    input  logic [4:0] band,
    input  logic [2:0] swallow,
    input  real        vctrl,
    output logic       clk,
    output real        frequency
);
  real scale;
  real hold_s;
  real now_s;
  real next_s;
  real rate;

  // Stage current of the fitted law, quadratic in vctrl over the fitted span and linear beyond.
  function automatic real stage_current(input int code, input real v);
    real clamped;
    real slope_low;
    real slope_high;
    clamped = (v < RING_LOW_V ? RING_LOW_V : (v > RING_HIGH_V ? RING_HIGH_V : v)) - VMID_V;
    slope_low = ring_slope(code) + 2.0 * RING_CURVE * (RING_LOW_V - VMID_V);
    slope_high = ring_slope(code) + 2.0 * RING_CURVE * (RING_HIGH_V - VMID_V);
    return ring_current(code) + ring_slope(code) * clamped + RING_CURVE * clamped * clamped
        + slope_low * (v < RING_LOW_V ? v - RING_LOW_V : 0.0)
        + slope_high * (v > RING_HIGH_V ? v - RING_HIGH_V : 0.0);
  endfunction

  // f = 1 / (t0 + (1 + kappa band) / I(range, vctrl))
  function automatic real law(input int code, input int bank, input real v);
    real current;
    current = stage_current(code, v);
    if (current <= 0.0) return RING_FLOOR_HZ;
    return 1.0 / (RING_DELAY_S + (1.0 + RING_LOAD * bank) / current);
  endfunction

  // read the knobs
  initial begin
    if (!$value$plusargs("ring_scale=%f", scale)) scale = 1.0;
    if ($value$plusargs("ring_hold_ns=%f", hold_s)) hold_s = hold_s * 1.0e-9;
    else hold_s = 0.0;
    // Start high in the hold, so that the ring's N-th rising edge falls at 1/fref.
    clk = hold_s > 0.0;
    frequency = 0.0;
  end

  // The hold runs the ring at exactly N fref on a grid from time zero, so that the divider's
  // edges fall at whole reference periods plus its delay until the hold ends.
  always begin
    wait (running);
    now_s = $realtime * 1.0e-12;
    if (now_s < hold_s) begin
      rate = 2.0 * (14 + swallow) * FREF_HZ;
      frequency = rate / 2.0;
      next_s = ($floor(now_s * rate + 1.0e-3) + 1.0) / rate;
      #((next_s - now_s) * 1.0e12);
    end else begin
      frequency = scale * law(range_code, band, vctrl);
      if (frequency < RING_FLOOR_HZ) frequency = RING_FLOOR_HZ;
      #(0.5e12 / frequency);
    end
    clk = running ? ~clk : 1'b0;
  end
endmodule
