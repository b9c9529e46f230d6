// Core stand-in for lint and synthesis of pll_top
`timescale 1ps/1fs

module pll_core (
  input  logic       ref_in,
  output logic       clk_out,
  input  logic       bias_en,
  input  logic       pfd_en,
  input  logic       preset,
  input  logic       preset_n,
  input  logic       preset_drive,
  input  logic       boost,
  input  logic       div_rst_n,
  input  logic [1:0] range_code,
  input  logic [4:0] band,
  input  logic [3:0] gain,
  input  logic [2:0] swallow,
  input  logic [8:0] trim,
  input  logic       cmp_clk,
  input  logic       cmp_swap,
  output logic       fdiv,
  output logic       phase_ok,
  output logic       cmp_out,
  output logic       tap_slow
);

  // Pass the reference through, so that every logic input is driven.
  assign clk_out = ref_in;
  assign fdiv = ref_in && div_rst_n;
  assign phase_ok = pfd_en;
  assign cmp_out = cmp_swap;
  assign tap_slow = ref_in;

endmodule
