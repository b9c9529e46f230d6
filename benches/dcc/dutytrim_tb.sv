// Duty trim against a decision table
`timescale 1ps/1fs

module dutytrim_tb;

  localparam int CODES = 511;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_out;
  logic       cmp_clk;
  logic       cmp_swap;
  logic [8:0] trim;
  logic       done;
  logic       err_set;
  logic       err = 1'b0;

  // one line a code from -255 up: the output at swap 1, then at swap 0
  logic [1:0] table_bits [CODES];
  string      table_path;
  int         cycle_limit;
  int         cycles = 0;
  int         applied;

  pll_dutytrim dut (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .clear(1'b0), .cmp_out(cmp_out),
    .cmp_clk(cmp_clk), .cmp_swap(cmp_swap), .trim(trim), .done(done), .err_set(err_set)
  );

  always #2000 clk = !clk;

  // read the comparator's output at the applied code
  assign applied = trim[8] ? int'(trim[7:0]) : -int'(trim[7:0]);
  assign cmp_out = table_bits[applied + 255][cmp_swap];

  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (err_set)
      err <= 1'b1;
  end

  initial begin
    if (!$value$plusargs("table=%s", table_path)) begin
      $display("dutytrim_tb: no +table given");
      $fatal(1);
    end
    if (!$value$plusargs("cycles=%d", cycle_limit))
      cycle_limit = 20000;
    for (int index = 0; index < CODES; index++)
      table_bits[index] = 2'bxx;
    $readmemb(table_path, table_bits);
    for (int index = 0; index < CODES; index++)
      if ($isunknown(table_bits[index])) begin
        $display("dutytrim_tb: table line %0d is missing or unknown", index + 1);
        $fatal(1);
      end

    // release reset and wait for done or an error, up to the cycle limit
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    wait (done || err || cycles >= cycle_limit);
    @(posedge clk);
    $display("cycles = %0d", cycles);
    $display("finished = %0d", done || err);
    $display("done = %0d", done);
    $display("err = %0d", err);
    $display("trim = %0d", applied);
    $display("code_unswapped = %0d", dut.code[0]);
    $display("code_swapped = %0d", dut.code[1]);
    $finish;
  end

endmodule
