// Band, lock and trim assertions
`timescale 1ps/1fs

module pll_checks (
    input logic       ref_in,
    input logic       fdiv,
    input logic       lock,
    input logic [7:0] status,
    input logic [8:0] trim,
    input logic       cmp_clk,
    input logic       cmp_swap,
    input logic       cmp_out,
    input real        vctrl
);
  localparam real PERIOD_S = 4.0e-9;
  localparam real WINDOW_S = 200.0e-12;
  localparam real VCTRL_LOW_V = 0.30;
  localparam real VCTRL_HIGH_V = 0.50;
  localparam int MISSES = 4;
  localparam int SPAN = 32;
  localparam int REVERSALS = 4;
  // The lock detector drops lock a few cycles after the miss that ends it, through its
  // synchroniser, so lock may stay high for this many reference cycles.
  localparam int LOCK_LATENCY = 4;

  int failures;
  real ref_rise;
  real fdiv_rise;
  real error;
  logic [SPAN-1:0] missed;
  int late;
  int reversals[0:1];
  logic falling[0:1];
  logic seen[0:1];
  logic last_slot;
  logic slot_known;
  int value;

  function automatic int ones(input logic [SPAN-1:0] bits);
    ones = 0;
    for (int i = 0; i < SPAN; i++) ones += bits[i];
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("ASSERTION %s at %0.3f ns", message, $realtime * 1.0e-3);
  endtask

  task report;
    $display("assertion_failures = %0d", failures);
  endtask

  initial begin
    failures = 0;
    missed = '0;
    late = 0;
    fdiv_rise = -1.0;
    slot_known = 1'b0;
    last_slot = 1'b0;
    for (int i = 0; i < 2; i++) begin
      reversals[i] = 0;
      seen[i] = 1'b0;
    end
  end

  // phase error of each reference edge, judged half a period later
  always @(posedge fdiv) fdiv_rise = $realtime * 1.0e-12;

  always @(posedge ref_in) begin
    ref_rise = $realtime * 1.0e-12;
    #(PERIOD_S / 2.0 * 1.0e12 - 1.0);
    error = fdiv_rise - ref_rise;
    missed = {missed[SPAN-2:0], !(fdiv_rise > ref_rise - PERIOD_S / 2.0 && error < WINDOW_S && error > -WINDOW_S)};

    // check lock against the misses
    if (lock && ones(missed) >= MISSES) begin
      late++;
      if (late == LOCK_LATENCY) fail($sformatf("lock held with %0d misses in %0d cycles", ones(missed), SPAN));
    end else late = 0;
  end

  // check the band at the rise of lock
  always @(posedge lock) begin
    if (!(vctrl >= VCTRL_LOW_V && vctrl <= VCTRL_HIGH_V))
      fail($sformatf("band: vctrl %.4f V at lock, outside %.2f to %.2f V", vctrl, VCTRL_LOW_V, VCTRL_HIGH_V));
  end

  // Count each code's reversals from the comparator's decisions, because the last step of
  // each code is never applied at the pins. A code is applied for two comparator cycles and
  // stepped on the last decision, which is the one at hand when the swap changes.
  task automatic close_window(input logic decision, input logic slot);
    logic high;
    high = decision ^ slot;
    if (seen[slot] && high != falling[slot]) reversals[slot]++;
    falling[slot] = high;
    seen[slot] = 1'b1;
  endtask

  always @(posedge cmp_clk) begin
    if ($isunknown(trim) || $isunknown(cmp_swap)) fail("trim: code or swap unknown");
    else begin
      value = trim[8] ? trim[7:0] : -trim[7:0];
      if (value < -255 || value > 255) fail($sformatf("trim: code %0d outside -255 to 255", value));
    end
    if (lock && !status[6] && slot_known && cmp_swap != last_slot) close_window(cmp_out, last_slot);
    last_slot = cmp_swap;
    slot_known = lock && !status[6];
  end

  always @(posedge status[6]) begin
    if (slot_known) close_window(cmp_out, last_slot);
    slot_known = 1'b0;
    if (reversals[0] < REVERSALS || reversals[1] < REVERSALS)
      fail($sformatf("trim: trim_done after %0d and %0d reversals", reversals[0], reversals[1]));
  end

  // start the count again with each trim
  always @(negedge status[6] or negedge lock) begin
    slot_known = 1'b0;
    for (int i = 0; i < 2; i++) begin
      reversals[i] = 0;
      seen[i] = 1'b0;
    end
  end
endmodule
