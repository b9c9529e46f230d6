// Divider frequency counter
`timescale 1ps/1fs

module pll_freqcnt (
  // reference domain
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        start,
  input  logic        abort,
  input  logic [8:0]  window,
  output logic        valid,
  output logic        timeout,
  output logic [11:0] count,

  // divider domain
  input  logic        fdiv,
  input  logic        rst_fdiv_n
);

  localparam logic [5:0] DONE_WAIT = 6'd63;
  localparam logic [4:0] REST = 5'd15;

  typedef enum logic [1:0] {IDLE, WINDOW, WAIT} state_t;

  state_t      state;
  logic        request;
  logic        pending;
  logic [8:0]  timer;
  logic [4:0]  rest;
  logic        done_low_seen;
  logic        done_ref;

  logic        request_fdiv;
  logic        request_last;
  logic        done;
  logic [11:0] fdiv_count;

  // run the window and the handshake
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= IDLE;
      request <= 1'b0;
      pending <= 1'b0;
      timer <= '0;
      rest <= REST;
      done_low_seen <= 1'b0;
      valid <= 1'b0;
      timeout <= 1'b0;
      count <= '0;
    end else begin
      valid <= 1'b0;
      timeout <= 1'b0;
      if (rest != '0)
        rest <= rest - 5'd1;

      if (abort) begin
        // After an abort the request stays low long enough for the divider
        // domain to see it fall, so the next window cannot merge with this one.
        state <= IDLE;
        request <= 1'b0;
        pending <= start;
        rest <= REST;
      end else begin
        if (start)
          pending <= 1'b1;

        case (state)
          IDLE:
            if ((pending || start) && rest == '0) begin
              pending <= 1'b0;
              request <= 1'b1;
              timer <= window - 9'd1;
              done_low_seen <= 1'b0;
              state <= WINDOW;
            end

          WINDOW: begin
            if (!done_ref)
              done_low_seen <= 1'b1;
            if (timer == '0) begin
              request <= 1'b0;
              timer <= {3'd0, DONE_WAIT};
              state <= WAIT;
            end else
              timer <= timer - 9'd1;
          end

          WAIT:
            // Take the count only once done has been seen low in this round,
            // because a stopped divider leaves the previous done high.
            if (done_ref && done_low_seen) begin
              count <= fdiv_count;
              valid <= 1'b1;
              state <= IDLE;
            end else if (timer == '0) begin
              timeout <= 1'b1;
              state <= IDLE;
            end else begin
              if (!done_ref)
                done_low_seen <= 1'b1;
              timer <= timer - 9'd1;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

  pll_sync done_sync (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .d(done),
    .q(done_ref)
  );

  pll_sync request_sync (
    .clk(fdiv),
    .rst_n(rst_fdiv_n),
    .d(request),
    .q(request_fdiv)
  );

  // count divider edges while the request is high
  always_ff @(posedge fdiv or negedge rst_fdiv_n)
    if (!rst_fdiv_n) begin
      request_last <= 1'b0;
      done <= 1'b0;
      fdiv_count <= '0;
    end else begin
      request_last <= request_fdiv;
      if (request_fdiv && !request_last) begin
        fdiv_count <= 12'd1;
        done <= 1'b0;
      end else if (request_fdiv) begin
        if (fdiv_count != '1)
          fdiv_count <= fdiv_count + 12'd1;
      end else if (request_last)
        done <= 1'b1;
    end

endmodule
