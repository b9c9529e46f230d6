// Synthesizer core model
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
  logic running;
  logic ring_clk;
  logic up;
  logic dn;
  logic closed;
  real frequency;
  real current;
  real level;
  real tau;
  real cpout;
  real vctrl;
  real duty;
  real detected;
  int  tap_edges;

  pll_bias bias (.bias_en, .running);

  pll_ring ring (.running, .range_code, .band, .swallow, .vctrl, .clk(ring_clk), .frequency);

  pll_divider divider (.clk(ring_clk), .div_rst_n, .swallow, .fdiv);

  pll_detector detector (.ref_in, .fdiv, .pfd_en, .up, .dn, .phase_ok);

  pll_pump pump (.up, .dn, .gain, .swallow, .cpout, .current);

  pll_preset presetter (.running, .preset, .preset_n, .preset_drive, .closed, .level, .tau);

  pll_filter filter (.current, .closed, .level, .tau, .sample(ring_clk), .cpout, .vctrl);

  pll_outbuf outbuf (.clk(ring_clk), .frequency, .trim, .clk_out, .duty);

  pll_dutydet dutydet (.duty, .sample(cmp_clk), .level(detected));

  pll_comparator comparator (.level(detected), .cmp_clk, .cmp_swap, .cmp_out);

  // Divide the ring by 16 for the watchdog's tap. The bias pull-up (boost) is taken into the
  // fixed bias start time, so the model leaves it unused.
  initial begin
    tap_slow = 1'b0;
    tap_edges = 0;
  end

  always @(posedge ring_clk) begin
    tap_edges = (tap_edges + 1) % 8;
    if (tap_edges == 0) tap_slow = !tap_slow;
  end
endmodule
