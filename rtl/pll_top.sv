// Synthesizer IP
`timescale 1ps/1fs

module pll_top (
  input  logic        ref_in,
  output logic        clk_out,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        lock,
  output logic        err
);

  logic       bias_en;
  logic       pfd_en;
  logic       preset;
  logic       preset_n;
  logic       preset_drive;
  logic       bias_boost;
  logic       div_rst_n;
  logic [1:0] range_code;
  logic [4:0] band;
  logic [3:0] gain;
  logic [2:0] swallow;
  logic [8:0] trim;
  logic       cmp_clk;
  logic       cmp_swap;
  logic       fdiv;
  logic       phase_ok;
  logic       cmp_out;
  logic       tap_slow;
  logic [7:0] status;

  pll_logic logic_block (
    .clk_ref(ref_in),
    .rst_n(rst_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .lock(lock),
    .err(err),
    .status(status),
    .bias_en(bias_en),
    .pfd_en(pfd_en),
    .preset(preset),
    .preset_n(preset_n),
    .preset_drive(preset_drive),
    .bias_boost(bias_boost),
    .div_rst_n(div_rst_n),
    .range_code(range_code),
    .band(band),
    .gain(gain),
    .swallow(swallow),
    .trim(trim),
    .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap),
    .fdiv(fdiv),
    .phase_ok(phase_ok),
    .cmp_out(cmp_out),
    .tap_slow(tap_slow)
  );

  pll_core core (
    .ref_in(ref_in),
    .clk_out(clk_out),
    .bias_en(bias_en),
    .pfd_en(pfd_en),
    .preset(preset),
    .preset_n(preset_n),
    .preset_drive(preset_drive),
    .boost(bias_boost),
    .div_rst_n(div_rst_n),
    .range_code(range_code),
    .band(band),
    .gain(gain),
    .swallow(swallow),
    .trim(trim),
    .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap),
    .fdiv(fdiv),
    .phase_ok(phase_ok),
    .cmp_out(cmp_out),
    .tap_slow(tap_slow)
  );

endmodule
