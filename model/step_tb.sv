// Phase-step testbench of the core
`timescale 1ps/1fs

module step_tb;
  import pll_model_params::*;

  logic ref_in;
  logic clk_out;
  logic pfd_en;
  logic preset;
  logic preset_n;
  logic div_rst_n;
  logic fdiv;
  logic phase_ok;
  logic cmp_out;
  logic [1:0] range_code;
  logic [4:0] band;
  logic [3:0] gain;
  logic [2:0] swallow;
  int code;
  real release_ns;
  real first_ns;
  real stop_ns;
  real skew_ns;

  pll_core core (.ref_in, .clk_out, .bias_en(1'b1), .pfd_en, .preset, .preset_n, .preset_drive(1'b0), .boost(1'b0), .div_rst_n, .range_code,
                 .band, .gain, .swallow, .trim(9'h100), .cmp_clk(1'b0), .cmp_swap(1'b0), .fdiv, .phase_ok,
                 .cmp_out, .tap_slow());

  // read the case
  initial begin
    if (!$value$plusargs("swallow=%d", code)) code = 2;
    swallow = code[2:0];
    if (!$value$plusargs("range=%d", code)) code = 1;
    range_code = code[1:0];
    if (!$value$plusargs("band=%d", code)) code = 16;
    band = code[4:0];
    if (!$value$plusargs("gain=%d", code)) code = 8;
    gain = code[3:0];
    if (!$value$plusargs("release_ns=%f", release_ns)) release_ns = 3.5;
    if (!$value$plusargs("first_ns=%f", first_ns)) first_ns = 4.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 1000.0;
    if (!$value$plusargs("skew_ns=%f", skew_ns)) skew_ns = 0.0;
    core.detector.skew_s = skew_ns * 1.0e-9;
    ref_in = 1'b0;
    pfd_en = 1'b0;
    preset = 1'b1;
    preset_n = 1'b0;

    // load S into the divider before the first ring edge
    div_rst_n = 1'b0;
    #1 div_rst_n = 1'b1;
  end

  // reference from its first rising edge on
  initial begin
    #(first_ns * 1.0e3);
    forever begin
      ref_in = 1'b1;
      #2000.0 ref_in = 1'b0;
      #2000.0;
    end
  end

  // open the preset and start the detector
  initial begin
    #(release_ns * 1.0e3);
    pfd_en = 1'b1;
    preset = 1'b0;
    preset_n = 1'b1;
  end

  // print the edges that the phase error is taken from
  always @(posedge ref_in) if (pfd_en) $display("ref %.6e", $realtime * 1.0e-12);
  always @(posedge fdiv) if (pfd_en) $display("fdiv %.6e", $realtime * 1.0e-12);

  initial begin
    #(stop_ns * 1.0e3);
    $display("MODEL DONE");
    $finish;
  end
endmodule
