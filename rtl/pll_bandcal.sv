// Range and band search
`timescale 1ps/1fs

module pll_bandcal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        begin_search,
  input  logic        search,
  input  logic [2:0]  swallow,
  input  logic        preset_settled,
  output logic [1:0]  range_code,
  output logic [4:0]  band,
  output logic        finished,
  output logic        failed,

  // frequency counter
  output logic        count_start,
  output logic [8:0]  count_window,
  input  logic        count_valid,
  input  logic        count_timeout,
  input  logic [11:0] count
);

  `include "pll_seeds.svh"

  // Short windows read 3.1 % of the ring frequency a count.
  localparam int SHORT_WINDOW = 32;

  // The final window reads 0.39 % a count.
  localparam int FINAL_WINDOW = 256;

  // Band 31 of range 1 is 1.285 times the lowest seed band (18), so a count of 23
  // or less (target over 1.33 times the ring, with one count of doubt) is out of range.
  localparam int RANGE_UP_COUNT = 23;

  // Band 0 of range 1 is 0.589 of the highest seed band (31), so a count of 56 or
  // more (target under 0.582 of the ring, with one count of doubt) is out of range.
  localparam int RANGE_DOWN_COUNT = 56;

  // Seed bands lie 1.73 to 2.02 % apart, so a short count is worth 1.55 to 1.81
  // bands. The jump takes 3/2 to stop short of the target rather than pass it.
  localparam int JUMP_NUMERATOR = 3;
  localparam int JUMP_DENOMINATOR = 2;

  // The band spacing in counts differs from the seeds' at the other corners (0.4 counts a
  // band at ff against 0.6 at tt), so the first step window after the jump may re-jump
  // once along the line through its count and the range window's, when it is 2 or more
  // counts off.
  localparam int SECANT_COUNTS = 2;

  // A band spacing is 4.4 to 5.2 counts of the final window, so half is over 2.
  localparam int FINAL_TOLERANCE = 2;

  // A short count one off at an end band is within the count's doubt, so the final window
  // judges that band rather than a range change, which costs a range window and a search.
  localparam int END_DOUBT = 1;

  // A zero count of a short window still leaves the ring up to 1.7 bands off at tt, so the
  // final window moves the band by its error at 4.8 counts a band (5/24 of a band a count),
  // rounded, rather than by one band.
  localparam int FINAL_NUMERATOR = 10;
  localparam int FINAL_ROUNDING = 24;
  localparam int FINAL_DENOMINATOR = 48;

  // Quotient of the secant, truncated toward zero as by '/', with its size held at 32. A
  // move of 32 bands or more clamps to the same end of the bank, and the six quotient bits
  // take half the depth of a full 12 by 8 bit divide, which missed the reference period
  // at the slow corner.
  function automatic int secant_quotient(logic signed [11:0] numerator, logic signed [7:0] denominator);
    logic [10:0] remainder;
    logic [6:0]  divisor;
    logic [5:0]  quotient;
    remainder = numerator < 0 ? 11'(-numerator) : 11'(numerator);
    divisor = denominator < 0 ? 7'(-denominator) : 7'(denominator);
    quotient = '0;
    if ({1'b0, remainder} >= {divisor, 5'd0})
      quotient = 6'd32;
    else
      for (int bit_index = 4; bit_index >= 0; bit_index--)
        if ({1'b0, remainder} >= ({5'd0, divisor} << bit_index)) begin
          remainder = remainder - 11'({5'd0, divisor} << bit_index);
          quotient[bit_index] = 1'b1;
        end
    return (numerator < 0) != (denominator < 0) ? -int'(quotient) : int'(quotient);
  endfunction

  typedef enum logic [1:0] {IDLE, RANGE, STEP, FINAL} phase_t;
  typedef enum logic [1:0] {NONE, UP, DOWN} direction_t;

  phase_t     phase;
  direction_t range_direction;
  direction_t step_direction;
  logic [4:0] last_band;
  logic signed [12:0] last_error;

  int         error;
  int         error_size;
  int         last_error_size;
  int         final_error;
  int         final_move;
  int         final_band;
  int         jump;
  int         jumped;
  int         band_change;
  int         error_change;
  int         secant_move;
  int         secant_band;
  logic       secant_ready;
  logic       secant_fits;
  logic signed [11:0] secant_numerator;
  logic signed [7:0]  secant_denominator;
  direction_t direction;
  logic       range_start;
  logic       band_pending;
  logic [6:0] seed;

  always_comb begin
    seed = seed_code(swallow);
    error = int'(count) - SHORT_WINDOW;
    final_error = int'(count) - FINAL_WINDOW;
    direction = error < 0 ? UP : DOWN;
    error_size = error < 0 ? -error : error;
    last_error_size = last_error < 0 ? -int'(last_error) : int'(last_error);

    // move by the final window's error, within the bank
    final_move = final_error < -FINAL_TOLERANCE || final_error > FINAL_TOLERANCE
                 ? ((final_error < 0 ? -final_error : final_error) * FINAL_NUMERATOR + FINAL_ROUNDING)
                   / FINAL_DENOMINATOR : 0;
    final_band = final_error < 0 ? int'(band) + final_move : int'(band) - final_move;
    if (final_band < 0)
      final_band = 0;
    else if (final_band > 31)
      final_band = 31;

    // jump toward the target and clamp to the bank
    jump = (error_size * JUMP_NUMERATOR) / JUMP_DENOMINATOR;
    jumped = error < 0 ? int'(band) + jump : int'(band) - jump;
    if (jumped < 0)
      jumped = 0;
    else if (jumped > 31)
      jumped = 31;

    // Re-jump along the secant when the count rises with the band between the two points.
    // The divide is kept to 12 by 8 bits, so counts further off step instead.
    band_change = int'(band) - int'(last_band);
    error_change = error - int'(last_error);
    secant_fits = band_change != 0 && error_change != 0 && ((band_change > 0) == (error_change > 0))
                  && error_size <= 63 && error_change <= 127 && error_change >= -127;
    secant_numerator = secant_fits ? 12'(-error * band_change) : 12'sd0;
    secant_denominator = secant_fits ? 8'(error_change) : 8'sd1;
    secant_move = secant_quotient(secant_numerator, secant_denominator);
    secant_band = int'(band) + secant_move;
    if (secant_band < 0)
      secant_band = 0;
    else if (secant_band > 31)
      secant_band = 31;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      range_code <= 2'd0;
      band <= 5'd0;
      range_direction <= NONE;
      step_direction <= NONE;
      last_band <= 5'd0;
      last_error <= '0;
      finished <= 1'b0;
      failed <= 1'b0;
      range_start <= 1'b0;
      count_window <= 9'(SHORT_WINDOW);
      band_pending <= 1'b0;
      secant_ready <= 1'b0;
    end else begin
      finished <= 1'b0;
      failed <= 1'b0;
      range_start <= 1'b0;

      // a band window starts once the tie holds vmid
      if (band_pending && preset_settled)
        band_pending <= 1'b0;

      if (!search) begin
        phase <= IDLE;
        band_pending <= 1'b0;
      end

      else if (begin_search) begin
        // start from the seed
        {range_code, band} <= seed;
        range_direction <= NONE;
        secant_ready <= 1'b0;
        phase <= RANGE;
        count_window <= 9'(SHORT_WINDOW);
        band_pending <= 1'b0;
        range_start <= 1'b1;

      end else if (phase != IDLE && count_timeout) begin
        failed <= 1'b1;
        phase <= IDLE;

      end else if (phase != IDLE && count_valid)
        case (phase)
          RANGE:
            if (error <= RANGE_UP_COUNT - SHORT_WINDOW && range_code != 2'd3 && range_direction != DOWN) begin
              range_code <= range_code + 2'd1;
              range_direction <= UP;
              range_start <= 1'b1;
            end else if (error >= RANGE_DOWN_COUNT - SHORT_WINDOW && range_code != 2'd0 && range_direction != UP) begin
              range_code <= range_code - 2'd1;
              range_direction <= DOWN;
              range_start <= 1'b1;
            end else if (error == 0) begin
              phase <= FINAL;
              count_window <= 9'(FINAL_WINDOW);
              band_pending <= 1'b1;
            end else begin
              band <= 5'(jumped);
              last_band <= band;
              last_error <= 13'(error);
              secant_ready <= 1'b1;
              step_direction <= NONE;
              phase <= STEP;
              band_pending <= 1'b1;
            end

          STEP:
            if (error == 0) begin
              phase <= FINAL;
              count_window <= 9'(FINAL_WINDOW);
              band_pending <= 1'b1;
            end else if (step_direction != NONE && direction != step_direction) begin
              // bracketed, so keep the nearer band
              if (error_size > last_error_size)
                band <= last_band;
              phase <= FINAL;
              count_window <= 9'(FINAL_WINDOW);
              band_pending <= 1'b1;
            end else if (secant_ready && error_size >= SECANT_COUNTS && secant_fits
                         && (secant_move >= 2 || secant_move <= -2) && secant_band != int'(band)) begin
              // re-jump once, then step one band at a time
              secant_ready <= 1'b0;
              step_direction <= NONE;
              last_band <= band;
              last_error <= 13'(error);
              band <= 5'(secant_band);
              band_pending <= 1'b1;
            end else begin
              secant_ready <= 1'b0;
              step_direction <= direction;
              last_band <= band;
              last_error <= 13'(error);
              if (direction == UP && band == 5'd31) begin
                if (range_code == 2'd3) begin
                  failed <= 1'b1;
                  phase <= IDLE;
                end else if (range_direction == DOWN || error_size <= END_DOUBT) begin
                  phase <= FINAL;
                  count_window <= 9'(FINAL_WINDOW);
                  band_pending <= 1'b1;
                end else begin
                  range_code <= range_code + 2'd1;
                  range_direction <= UP;
                  phase <= RANGE;
                  range_start <= 1'b1;
                end
              end else if (direction == DOWN && band == 5'd0) begin
                if (range_code == 2'd0) begin
                  failed <= 1'b1;
                  phase <= IDLE;
                end else if (range_direction == UP || error_size <= END_DOUBT) begin
                  phase <= FINAL;
                  count_window <= 9'(FINAL_WINDOW);
                  band_pending <= 1'b1;
                end else begin
                  range_code <= range_code - 2'd1;
                  range_direction <= DOWN;
                  phase <= RANGE;
                  range_start <= 1'b1;
                end
              end else begin
                band <= direction == UP ? band + 5'd1 : band - 5'd1;
                band_pending <= 1'b1;
              end
            end

          FINAL: begin
            count_window <= 9'(SHORT_WINDOW);
            phase <= IDLE;

            // an end of the bank still off by more than half a spacing fails the search
            if (final_error > FINAL_TOLERANCE && band == 5'd0 && range_code == 2'd0)
              failed <= 1'b1;
            else if (final_error < -FINAL_TOLERANCE && band == 5'd31 && range_code == 2'd3)
              failed <= 1'b1;
            else begin
              band <= 5'(final_band);
              finished <= 1'b1;
            end
          end

          default:
            phase <= IDLE;
        endcase
    end

  // Range windows start at once, because a range decision tolerates the tie's settling.
  assign count_start = range_start || (band_pending && preset_settled);

endmodule
