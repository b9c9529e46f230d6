// Model parts testbench
`timescale 1ps/1fs

module parts_tb;
  import pll_model_params::*;

  real current;
  real switched;
  real level;
  real tau;
  real cpout;
  real vctrl;
  real ring_vctrl;
  real frequency;
  real at_ns;
  real first;
  real last;
  logic closed;
  logic sample;
  logic ring_clk;
  logic running;
  logic [1:0] range_code;
  logic [4:0] band;
  int code;
  int count;
  logic preset_closed;
  real driven_level;
  real driven_tau;
  real tied_level;
  real tied_tau;

  pll_filter filter (.current, .closed, .level, .tau, .sample, .cpout, .vctrl);

  pll_preset driven (.running(1'b1), .preset(1'b1), .preset_n(1'b0), .preset_drive(1'b1), .closed(preset_closed),
                     .level(driven_level), .tau(driven_tau));

  pll_preset tied (.running(1'b1), .preset(1'b1), .preset_n(1'b0), .preset_drive(1'b0), .closed(),
                   .level(tied_level), .tau(tied_tau));

  pll_ring ring (.running, .range_code, .band, .swallow(3'd2), .vctrl(ring_vctrl), .clk(ring_clk), .frequency);

  // read the case
  initial begin
    current = 0.0;
    if (!$value$plusargs("at_ns=%f", at_ns)) at_ns = 10.0;
    if (!$value$plusargs("vctrl=%f", ring_vctrl)) ring_vctrl = VMID_V;
    if (!$value$plusargs("range=%d", code)) code = 1;
    range_code = code[1:0];
    if (!$value$plusargs("band=%d", code)) code = 16;
    band = code[4:0];
    closed = 1'b0;
    level = PRESET_V;
    tau = 1.0e-9;
    sample = 1'b0;
    running = 1'b1;

    // switch the current on after time zero, so that the filter sees the change
    if (!$value$plusargs("current_ua=%f", switched)) switched = 0.0;
    #0.5 current = switched * 1.0e-6;
  end

  // Step the filter at a few odd times, and print a femtosecond after the last, once the
  // filter has advanced.
  initial begin
    #1234.5 sample = ~sample;
    #(at_ns * 1.0e3 - 1234.5) sample = ~sample;
    #0.001;
    $display("preset_drive_v = %.9e", driven_level);
    $display("preset_tied_v = %.9e", tied_level);
    $display("preset_drive_tau_s = %.9e", driven_tau);
    $display("preset_tied_tau_s = %.9e", tied_tau);
    $display("filter_cpout_v = %.9e", cpout);
    $display("filter_vctrl_v = %.9e", vctrl);
  end

  // time 200 ring cycles after the first 10
  initial count = 0;
  always @(posedge ring_clk) begin
    count = count + 1;
    if (count == 10) first = $realtime;
    if (count == 210) begin
      last = $realtime;
      $display("ring_hz = %.9e", 200.0 / ((last - first) * 1.0e-12));
    end
  end

  initial begin
    #(at_ns * 1.0e3 + 200.0e3);
    $display("MODEL DONE");
    $finish;
  end
endmodule
