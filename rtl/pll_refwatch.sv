// Reference watchdog
`timescale 1ps/1fs

module pll_refwatch (
  input  logic fdiv,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic lost
);

  // The toggle changes every two reference cycles, so in lock a change is seen
  // at most three fdiv cycles apart even when fdiv samples it on its edges.
  localparam logic [2:0] QUIET_LAST = 3'd7;

  logic       toggle;
  logic       toggle_last;
  logic [2:0] quiet;

  pll_sync toggle_sync (
    .clk(fdiv),
    .rst_n(rst_n),
    .d(ref_toggle),
    .q(toggle)
  );

  // Lost stays set until the divider domain is reset, which the sequencer does
  // on its restart after the reference returns.
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      quiet <= '0;
      lost <= 1'b0;
    end else begin
      toggle_last <= toggle;
      if (toggle != toggle_last)
        quiet <= '0;
      else if (quiet == QUIET_LAST)
        lost <= 1'b1;
      else
        quiet <= quiet + 3'd1;
    end

endmodule
