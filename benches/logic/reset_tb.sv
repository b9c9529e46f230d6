// Logic reset test
`timescale 1ps/1fs

module reset_tb;

  localparam int WIDTH = 60;

  logic        clk_ref;
  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [3:0]  paddr;
  logic [15:0] pwdata;
  logic        fdiv;
  logic        phase_ok;
  logic        cmp_out;
  logic        tap_slow;

  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        lock;
  logic        err;
  logic [7:0]  status;
  logic        bias_en;
  logic        pfd_en;
  logic        preset;
  logic        preset_n;
  logic        preset_drive;
  logic        bias_boost;
  logic        div_rst_n;
  logic [1:0]  range_code;
  logic [4:0]  band;
  logic [3:0]  gain;
  logic [2:0]  swallow;
  logic [8:0]  trim;
  logic        cmp_clk;
  logic        cmp_swap;

  logic             running;
  logic             tap_running;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown;
  string            names [WIDTH];
  string            phase_of [WIDTH];
  int               total;

  pll_logic dut (.*);

  assign outputs = {prdata, pready, pslverr, lock, err, status, bias_en, pfd_en, preset, preset_n,
                    preset_drive, bias_boost, div_rst_n, range_code, band, gain, swallow, trim, cmp_clk, cmp_swap};

  // name every output bit, most significant first as in the vector
  task automatic name_bits(inout int index, input string name, input int width);
    for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
      if (width == 1)
        names[index] = name;
      else
        names[index] = $sformatf("%s[%0d]", name, bit_index);
      index--;
    end
  endtask

  initial begin
    int index;
    index = WIDTH - 1;
    name_bits(index, "prdata", 16);
    name_bits(index, "pready", 1);
    name_bits(index, "pslverr", 1);
    name_bits(index, "lock", 1);
    name_bits(index, "err", 1);
    name_bits(index, "status", 8);
    name_bits(index, "bias_en", 1);
    name_bits(index, "pfd_en", 1);
    name_bits(index, "preset", 1);
    name_bits(index, "preset_n", 1);
    name_bits(index, "preset_drive", 1);
    name_bits(index, "bias_boost", 1);
    name_bits(index, "div_rst_n", 1);
    name_bits(index, "range_code", 2);
    name_bits(index, "band", 5);
    name_bits(index, "gain", 4);
    name_bits(index, "swallow", 3);
    name_bits(index, "trim", 9);
    name_bits(index, "cmp_clk", 1);
    name_bits(index, "cmp_swap", 1);
  end

  // clocks run only when asked
  initial begin
    clk_ref = 1'b0;
    forever begin
      #2000;
      if (running)
        clk_ref = !clk_ref;
    end
  end

  initial begin
    fdiv = 1'b0;
    #700;
    forever begin
      #1900;
      if (running)
        fdiv = !fdiv;
    end
  end

  // The ring's tap runs with the other clocks, or alone with the reference missing.
  initial begin
    tap_slow = 1'b0;
    #300;
    forever begin
      #2100;
      if (running || tap_running)
        tap_slow = !tap_slow;
    end
  end

  // look at every output with the register port on every address
  task automatic check(input string phase);
    int found;
    found = 0;
    for (int address = 0; address < 16; address++) begin
      psel = 1'b1;
      paddr = 4'(address);
      #1000;
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if ($isunknown(outputs[bit_index])) begin
          found++;
          if (!unknown[bit_index]) begin
            unknown[bit_index] = 1'b1;
            phase_of[bit_index] = phase;
          end
        end
    end
    psel = 1'b0;
    paddr = 4'd0;
    $display("%s: %0d unknown output bits over 16 addresses", phase, found);
  endtask

  initial begin
    unknown = '0;
    running = 1'b0;
    tap_running = 1'b0;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = 4'd0;
    pwdata = 16'd0;
    phase_ok = 1'b0;
    cmp_out = 1'b0;
    $display("reset test of pll_logic");

    // clocks held low, then high, then running, all in reset
    #10000;
    check("reset, clocks held low");
    clk_ref = 1'b1;
    fdiv = 1'b1;
    phase_ok = 1'b1;
    cmp_out = 1'b1;
    #10000;
    check("reset, clocks held high");
    running = 1'b1;
    #200000;
    check("reset, clocks running");

    // release and run through the start-up sequence
    @(negedge clk_ref);
    rst_n = 1'b1;
    #40000;
    check("released, 10 cycles");
    #2000000;
    check("released, 510 cycles");

    // release with the clocks held
    running = 1'b0;
    #10000;
    check("released, clocks held");

    // Power on again with no reference and the divider held, where only the ring's tap
    // runs. The watchdog must raise err.
    rst_n = 1'b0;
    clk_ref = 1'b0;
    fdiv = 1'b0;
    #10000;
    tap_running = 1'b1;
    #20000;
    rst_n = 1'b1;
    #1000000;
    check("no reference, 1 us after release");
    $display("no reference: err %b, div_rst_n %b, pfd_en %b, lock %b", err, div_rst_n, pfd_en, lock);
    $display("err_without_reference = %0d", err === 1'b1);

    total = 0;
    for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--)
      if (unknown[bit_index]) begin
        total++;
        $display("unknown: %s (first in %s)", names[bit_index], phase_of[bit_index]);
      end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
