// Secant quotient against the full divide
`timescale 1ps/1fs

module secant_quotient_tb;

  logic clk = 0;
  logic rst_n = 0;
  logic [11:0] count = '0;
  int checked = 0;
  int mismatches = 0;
  int expected;
  int result;

  pll_bandcal dut (
    .clk(clk), .rst_n(rst_n), .begin_search(1'b0), .search(1'b0), .swallow(3'd2),
    .preset_settled(1'b0), .range_code(), .band(), .finished(), .failed(),
    .count_start(), .count_window(), .count_valid(1'b0), .count_timeout(1'b0), .count(count)
  );

  // compare every numerator and divisor, with the full quotient held at 32
  initial begin
    for (int numerator = -2047; numerator <= 2047; numerator++)
      for (int denominator = -127; denominator <= 127; denominator++) begin
        if (denominator == 0)
          continue;
        expected = int'(12'(numerator)) / int'(8'(denominator));
        expected = expected > 32 ? 32 : expected < -32 ? -32 : expected;
        result = dut.secant_quotient(12'(numerator), 8'(denominator));
        checked++;
        if (result != expected) begin
          mismatches++;
          if (mismatches <= 5)
            $display("mismatch %0d / %0d: %0d against %0d", numerator, denominator, result, expected);
        end
      end
    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
