// Reference watchdog
`timescale 1ps/1fs

module pll_refwatch (
  // reference domain
  input  logic clk_ref,
  input  logic rst_ref_n,

  // divider sampler, reset while the detector is held
  input  logic fdiv,
  input  logic rst_fdiv_n,

  // tap sampler, reset by rst_n alone
  input  logic tap_slow,
  input  logic rst_n,

  output logic lost
);

  // The tap sampler waits 16 tap cycles for the reference domain to echo its request. A
  // round trip takes three reference cycles and three tap cycles at most.
  localparam logic [4:0] ECHO_LAST = 5'd16;

  // Four echoes in a row clear the tap sampler's flag, long after the reference domain has
  // seen it through its synchroniser.
  localparam logic [2:0] RETURN_COUNT = 3'd4;

  logic [2:0] ref_edges;
  logic [2:0] edges_next;
  logic [2:0] ref_count;
  logic       ref_fall;
  logic       echo;

  logic [3:0] sample;
  logic [3:0] held;
  logic       filled;
  logic       lost_fdiv;

  logic       rst_tap_n;
  logic       request;
  logic       echo_tap;
  logic [4:0] waited;
  logic [2:0] returns;
  logic       lost_tap;

  // count rising reference edges in Gray code, so that one bit changes on each
  assign edges_next = ref_edges + 3'd1;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_edges <= '0;
      ref_count <= '0;
    end else begin
      ref_edges <= edges_next;
      ref_count <= edges_next ^ (edges_next >> 1);
    end

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      ref_fall <= 1'b0;
    else
      ref_fall <= !ref_fall;

  // The divider sampler sees both reference edges, so that every fdiv cycle from 2 to 30 ns
  // holds at least one clean change and never a full turn of the 16 edge states. It samples
  // on the falling fdiv edge and compares on the rising one, which gives the sampling flop
  // half a cycle to resolve and trips within three fdiv cycles of the last reference edge.
  always_ff @(negedge fdiv or negedge rst_fdiv_n)
    if (!rst_fdiv_n)
      sample <= '0;
    else
      sample <= {ref_count, ref_fall};

  always_ff @(posedge fdiv or negedge rst_fdiv_n)
    if (!rst_fdiv_n) begin
      held <= '0;
      filled <= 1'b0;
      lost_fdiv <= 1'b0;
    end else begin
      held <= sample;
      filled <= 1'b1;
      if (filled && sample == held)
        lost_fdiv <= 1'b1;
    end

  // The tap sampler runs a request and echo through the reference domain, which cannot
  // alias at any tap frequency, and it runs whenever the ring does.
  pll_sync echo_sync (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .d(request),
    .q(echo)
  );

  pll_sync tap_reset (
    .clk(tap_slow),
    .rst_n(rst_n),
    .d(1'b1),
    .q(rst_tap_n)
  );

  pll_sync echo_back (
    .clk(tap_slow),
    .rst_n(rst_tap_n),
    .d(echo),
    .q(echo_tap)
  );

  always_ff @(posedge tap_slow or negedge rst_tap_n)
    if (!rst_tap_n) begin
      request <= 1'b0;
      waited <= '0;
      returns <= '0;
      lost_tap <= 1'b0;
    end else if (echo_tap == request) begin
      request <= !request;
      waited <= '0;
      if (returns != RETURN_COUNT)
        returns <= returns + 3'd1;
      else
        lost_tap <= 1'b0;
    end else if (waited == ECHO_LAST) begin
      lost_tap <= 1'b1;
      returns <= '0;
    end else
      waited <= waited + 5'd1;

  assign lost = lost_fdiv || lost_tap;

endmodule
