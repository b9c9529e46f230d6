// Lock testbench with the logic
`timescale 1ps/1fs

`ifndef PLL_CORE
`define PLL_CORE dut.core
`endif
`ifndef PLL_LOGIC
`define PLL_LOGIC dut.logic_block
`endif

module lock_tb;
  import pll_model_params::*;

  localparam real HALF_PS = 2000.0;
  localparam int CTRL = 4'h0;
  localparam int DIV = 4'h1;
  localparam int GAIN = 4'h6;
  // enable, trim_enable and gain_manual
  localparam int CTRL_GAIN_MANUAL = 16'h0031;

  logic ref_in;
  logic rst_n;
  logic psel;
  logic penable;
  logic pwrite;
  logic [3:0] paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic pready;
  logic pslverr;
  logic lock;
  logic err;
  logic clk_out;
  int swallow;
  real timeout_ns;
  real after_ns;
  real released;

  pll_top dut (.ref_in, .clk_out, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
               .lock, .err);

  pll_checks checks (.ref_in, .fdiv(`PLL_CORE.fdiv), .lock, .status(`PLL_LOGIC.status), .trim(`PLL_CORE.trim),
                     .cmp_clk(`PLL_CORE.cmp_clk), .cmp_swap(`PLL_CORE.cmp_swap),
                     .cmp_out(`PLL_CORE.cmp_out), .vctrl(`PLL_CORE.vctrl));

  // 250 MHz reference
  initial ref_in = 1'b0;
  always #(HALF_PS) ref_in = ~ref_in;

  // Drive the register port on falling edges, so that the logic samples settled inputs.
  task automatic write(input int address, input int data);
    @(negedge ref_in);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address[3:0];
    pwdata = data[15:0];
    penable = 1'b0;
    @(negedge ref_in);
    penable = 1'b1;
    do @(posedge ref_in); while (!pready);
    if (pslverr) $display("write of 0x%04h to 0x%0h refused", data, address);
    @(negedge ref_in);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("swallow=%d", swallow)) swallow = 2;
    if (!$value$plusargs("timeout_ns=%f", timeout_ns)) timeout_ns = 10000.0;
    if (!$value$plusargs("after_ns=%f", after_ns)) after_ns = 2000.0;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;

    // release reset, then set the gain and the divide
    repeat (8) @(negedge ref_in);
    rst_n = 1'b1;
    released = $realtime;
    write(CTRL, CTRL_GAIN_MANUAL);
    write(GAIN, gain_code(swallow));
    write(DIV, swallow);
    $display("N = %0d: gain code %0d written at %.1f ns", 14 + swallow, gain_code(swallow),
             ($realtime - released) * 1.0e-3);

    // wait for lock
    fork
      wait (lock);
      #(timeout_ns * 1.0e3);
    join_any
    disable fork;
    if (lock) begin
      $display("N = %0d: lock after %.1f ns, range %0d band %0d, vctrl %.4f V", 14 + swallow,
               ($realtime - released) * 1.0e-3, `PLL_CORE.range_code, `PLL_CORE.band, `PLL_CORE.vctrl);
      $display("locked = 1");
      $display("lock_ns = %.1f", ($realtime - released) * 1.0e-3);
    end else begin
      $display("N = %0d: no lock within %.0f ns", 14 + swallow, timeout_ns);
      $display("locked = 0");
    end

    // run on through the trim
    #(after_ns * 1.0e3);
    $display("N = %0d: lock %0b, status 0x%02h, trim 0x%03h at %.1f ns", 14 + swallow, lock,
             `PLL_LOGIC.status, `PLL_CORE.trim, ($realtime - released) * 1.0e-3);
    checks.report();
    $display("MODEL DONE");
    $finish;
  end
endmodule
