// Chopped duty trim
`timescale 1ps/1fs

module pll_dutytrim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       clear,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       cmp_swap,
  output logic [8:0] trim,
  output logic       done,
  output logic       err_set
);

  localparam logic signed [9:0] CODE_MAX = 10'sd255;
  localparam logic [2:0] REVERSALS = 3'd4;

  logic [1:0]        phase;
  logic              decision;
  logic              decided;
  logic              second;
  logic              halted;
  logic signed [9:0] code [2];
  logic              falling [2];
  logic              stepped [2];
  logic [2:0]        reversals [2];
  logic signed [9:0] applied;

  logic              slot;
  logic              duty_high;
  logic signed [9:0] stepped_code;
  logic              reversed;

  // divide the reference by 4 for the comparator clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= '0;
    else
      phase <= phase + 2'd1;

  assign cmp_clk = phase[1];

  // Sample the decision 8 ns after the rising comparator clock, inside its valid window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decision <= 1'b0;
      decided <= 1'b0;
    end else begin
      decided <= phase == 2'd3;
      if (phase == 2'd3)
        decision <= cmp_out;
    end

  // step the code of the current slot
  assign slot = cmp_swap;
  assign duty_high = decision ^ cmp_swap;
  assign stepped_code = duty_high ? code[slot] - 10'sd1 : code[slot] + 10'sd1;
  assign reversed = stepped[slot] && falling[slot] != duty_high;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmp_swap <= 1'b0;
      second <= 1'b0;
      halted <= 1'b0;
      done <= 1'b0;
      err_set <= 1'b0;
      applied <= '0;
      for (int i = 0; i < 2; i++) begin
        code[i] <= '0;
        falling[i] <= 1'b0;
        stepped[i] <= 1'b0;
        reversals[i] <= '0;
      end
    end else begin
      err_set <= 1'b0;

      if (clear) begin
        cmp_swap <= 1'b0;
        second <= 1'b0;
        halted <= 1'b0;
        done <= 1'b0;
        applied <= '0;
        for (int i = 0; i < 2; i++) begin
          code[i] <= '0;
          falling[i] <= 1'b0;
          stepped[i] <= 1'b0;
          reversals[i] <= '0;
        end

      // The first decision after a code change is dropped so the duty detector settles.
      end else if (enable && !halted && decided) begin
        second <= !second;
        if (second) begin
          code[slot] <= stepped_code;
          falling[slot] <= duty_high;
          stepped[slot] <= 1'b1;
          if (reversed && reversals[slot] != REVERSALS)
            reversals[slot] <= reversals[slot] + 3'd1;

          if (stepped_code == CODE_MAX || stepped_code == -CODE_MAX) begin
            err_set <= 1'b1;
            halted <= 1'b1;
            applied <= stepped_code;
          end else if (reversals[!slot] == REVERSALS
                       && (reversals[slot] == REVERSALS || (reversed && reversals[slot] == REVERSALS - 3'd1))) begin
            // load the mean of both codes
            applied <= 10'((11'(stepped_code) + 11'(code[!slot])) >>> 1);
            done <= 1'b1;
            halted <= 1'b1;
            cmp_swap <= 1'b0;
          end else begin
            cmp_swap <= !cmp_swap;
            applied <= code[!slot];
          end
        end
      end
    end

  // convert to sign and magnitude, where a high sign raises the duty
  assign trim = applied > 0 ? {1'b1, applied[7:0]} : {1'b0, 8'(-applied)};

endmodule
