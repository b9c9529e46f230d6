// Start-up sequencer
`timescale 1ps/1fs

module pll_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic restart,
  input  logic band_manual,
  input  logic search_finished,
  input  logic search_failed,
  output logic preset,
  output logic preset_n,
  output logic preset_drive,
  output logic preset_settled,
  output logic bias_boost,
  output logic pfd_en,
  output logic div_rst_n,
  output logic search,
  output logic begin_search,
  output logic running,
  output logic cal_done,
  output logic abort
);

  // The preset buffer drives the filter for the first 128 cycles of a preset, which covers a
  // bias that starts late at power-on, and the pull-up of the bias lines runs for the first 64.
  localparam logic [7:0] BOOST_LAST = 8'd63;
  localparam logic [7:0] DRIVE_LAST = 8'd127;

  // No count is taken while the buffer drives, because its offset (53 to 60 mV at seed 1) is
  // worth a band or more. The search starts as the filter is tied to vmid, and the range window
  // runs while the tie settles. The band windows wait 80 cycles, which bring a 60 mV offset
  // within 5 mV of vmid, because the tie settles with 129 ns in the core (tt, seed 1).
  localparam logic [7:0] TIE_SETTLED = 8'd207;

  // The divider leaves reset 8 cycles before the first count, so its output runs by then.
  localparam logic [7:0] DIVIDER_START = 8'd120;

  typedef enum logic [2:0] {OFF, SETTLE, SEARCH, RUN, HALT} state_t;

  state_t     state;
  state_t     next;
  logic       enable_last;
  logic [7:0] preset_timer;
  logic       preset_start;

  always_comb begin
    next = state;
    if (!enable)
      next = OFF;
    else if (restart || !enable_last)
      next = SETTLE;
    else
      case (state)
        SETTLE:
          if (preset_timer == DRIVE_LAST && band_manual)
            next = RUN;
          else if (preset_timer == DRIVE_LAST)
            next = SEARCH;
        SEARCH:
          if (search_failed)
            next = HALT;
          else if (search_finished)
            next = RUN;
        default:
          next = state;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SETTLE;
      enable_last <= 1'b1;
      begin_search <= 1'b0;
      abort <= 1'b0;
    end else begin
      enable_last <= enable;
      state <= next;
      begin_search <= next == SEARCH && state != SEARCH;
      abort <= (next == SETTLE && (state != SETTLE || restart)) || (next == OFF && state != OFF);
    end

  // drive the core controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset <= 1'b1;
      preset_n <= 1'b0;
      pfd_en <= 1'b0;
      div_rst_n <= 1'b0;
      search <= 1'b0;
      running <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      preset <= next != RUN;
      preset_n <= next == RUN;
      pfd_en <= next == RUN;
      div_rst_n <= next == SEARCH || next == RUN || next == HALT
                   || (next == SETTLE && !preset_start && preset_timer >= DIVIDER_START - 8'd1);
      search <= next == SEARCH;
      running <= next == RUN;
      cal_done <= next == RUN;
    end

  // time the preset's two phases
  assign preset_start = next == SETTLE && (state != SETTLE || restart);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset_timer <= '0;
      preset_drive <= 1'b1;
      preset_settled <= 1'b0;
      bias_boost <= 1'b1;
    end else begin
      if (next == RUN || preset_start)
        preset_timer <= '0;
      else if (preset_timer != '1)
        preset_timer <= preset_timer + 8'd1;
      preset_drive <= next != RUN && (preset_start || preset_timer < DRIVE_LAST);
      preset_settled <= next != RUN && !preset_start && preset_timer >= TIE_SETTLED;
      bias_boost <= next != RUN && (preset_start || preset_timer < BOOST_LAST);
    end

endmodule
