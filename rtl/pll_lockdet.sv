// Lock and loss-of-lock detector
`timescale 1ps/1fs

module pll_lockdet (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        running,
  input  logic        phase_ok,
  input  logic [5:0]  lock_count,
  input  logic [3:0]  miss_limit,
  output logic        lock,
  output logic        lol_set,

  // frequency counter
  output logic        count_start,
  input  logic        count_valid,
  input  logic        count_timeout,
  input  logic [11:0] count
);

  // The frequency window is 128 cycles, and one count either way is allowed.
  localparam logic [11:0] COUNT_LOW = 12'd127;
  localparam logic [11:0] COUNT_HIGH = 12'd129;

  logic        in_phase;
  logic [6:0]  good;
  logic [31:0] history;
  logic [5:0]  misses;
  logic [5:0]  misses_next;
  logic        counting;
  logic        window_locked;
  logic        slipped;
  logic        off_frequency;

  pll_sync phase_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(phase_ok),
    .q(in_phase)
  );

  // count misses over the last 32 cycles
  assign misses_next = misses + {5'd0, !in_phase} - {5'd0, history[31]};
  assign slipped = misses_next >= {2'd0, miss_limit};

  assign off_frequency = count_timeout || (count_valid && (count < COUNT_LOW || count > COUNT_HIGH));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lol_set <= 1'b0;
      good <= '0;
      history <= '0;
      misses <= '0;
      counting <= 1'b0;
      window_locked <= 1'b0;
      count_start <= 1'b0;
    end else if (!running) begin
      lock <= 1'b0;
      lol_set <= 1'b0;
      good <= '0;
      history <= '0;
      misses <= '0;
      counting <= 1'b0;
      window_locked <= 1'b0;
      count_start <= 1'b0;
    end else begin
      lol_set <= 1'b0;
      count_start <= 1'b0;
      history <= {history[30:0], !in_phase};
      misses <= misses_next;

      // run frequency windows back to back
      if (!counting) begin
        count_start <= 1'b1;
        counting <= 1'b1;
        window_locked <= lock;
      end else if (count_valid || count_timeout)
        counting <= 1'b0;

      // declare lock, or drop it and flag the loss
      if (lock && (slipped || (window_locked && off_frequency))) begin
        lock <= 1'b0;
        lol_set <= 1'b1;
        good <= '0;
      end else if (!in_phase)
        good <= '0;
      else begin
        if (good != '1)
          good <= good + 7'd1;
        if (good + 7'd1 >= {1'b0, lock_count})
          lock <= 1'b1;
      end
    end

endmodule
