// Logic cases around the core model
`timescale 1ps/1fs

module cases_tb;
  import pll_model_params::*;

  `include "pll_seeds.svh"

  localparam real HALF_PS = 2000.0;
  localparam real PERIOD_S = 4.0e-9;

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] DIV = 4'h1;
  localparam logic [3:0] BAND = 4'h2;
  localparam logic [3:0] TRIM = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;

  // enable and trim_enable, as out of reset
  localparam logic [15:0] CTRL_RUN = 16'h0011;
  localparam logic [15:0] CTRL_RECAL = 16'h0013;
  localparam logic [15:0] CTRL_BAND_MANUAL = 16'h0015;

  localparam int LOCK = 0;
  localparam int LOL = 1;
  localparam int ERR_BAND = 2;
  localparam int ERR_TRIM = 3;
  localparam int ERR_REF = 4;
  localparam int CAL_DONE = 5;
  localparam int TRIM_DONE = 6;
  localparam int ERR_DIV = 7;
  localparam logic [7:0] ERR_BITS = 8'h9c;

  localparam real LOCK_LIMIT_NS = 3000.0;
  localparam real VCTRL_LOW_V = 0.30;
  localparam real VCTRL_HIGH_V = 0.50;
  localparam real COMPLIANCE_HIGH_V = 0.55;
  localparam real PUMP_LIMIT_V = 0.58;
  localparam real SLIP_SHORT = 0.98;
  localparam real DUTY_LOW = 0.49;
  localparam real DUTY_HIGH = 0.51;

  // The watchdog must hold the detector in reset within three fdiv cycles of the last
  // reference edge, counted from the fdiv edge compared with it, and the pump may sink for
  // no longer than that.
  localparam int WATCHDOG_LIMIT = 3;

  // The pump sinks until the watchdog trips, and the charge then shares out over the filter's
  // slow mode (8.8 ns at tt). The hold is judged from 150 ns on, where that sharing is done.
  localparam real HOLD_SETTLE_NS = 150.0;
  localparam real HOLD_SPAN_NS = 400.0;
  localparam real HOLD_TOLERANCE_V = 1.0e-3;

  // Every preset drives the filter for 128 reference cycles, and the bias pull-up runs for
  // the first 64 of them.
  localparam int DRIVE_CYCLES = 128;
  localparam int BOOST_CYCLES = 64;

  // The band sweep runs the search from reset at 51 ring scales from 0.90 to 1.10.
  localparam int SWEEP_POINTS = 51;
  localparam real SWEEP_LOW = 0.90;
  localparam real SWEEP_HIGH = 1.10;
  localparam real SEARCH_LIMIT_NS = 3000.0;

  // Lock rises on the reference edge three cycles after the last of its 32 clean detector
  // samples, because phase_ok passes the detector's own register and a two-flop synchroniser.
  localparam int LOCK_COUNT = 32;
  localparam int LOCK_DELAY = 3;

  logic        ref_in;
  logic        ref_run;
  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [3:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        lock;
  logic        err;
  logic        clk_out;

  string scenario;
  int    cases;
  int    failures;
  int    assertions_at_start;
  string reason;
  real   released;

  int    lock_rises;
  int    preset_rises;
  int    preset_falls;
  int    phase_ok_rises;
  real   lock_rise_ns;
  real   vctrl_at_lock;
  real   vctrl_peak;
  real   last_ref_rise;
  real   last_fdiv_rise;
  logic [63:0] phase_history;
  int    early_locks;
  int    early_locks_at_start;
  int    drive_cycles;
  int    boost_cycles;
  int    drive_phases;
  int    boost_faults;
  string boost_fault;

  pll_top dut (.ref_in, .clk_out, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
               .lock, .err);

  pll_checks checks (.ref_in, .fdiv(dut.fdiv), .lock, .status(dut.status), .trim(dut.trim), .cmp_clk(dut.cmp_clk),
                     .cmp_swap(dut.cmp_swap), .cmp_out(dut.cmp_out), .vctrl(dut.core.vctrl));

  // 250 MHz reference that can be held low
  initial begin
    ref_in = 1'b0;
    ref_run = 1'b1;
    forever begin
      #(HALF_PS);
      if (ref_run || ref_in)
        ref_in = ~ref_in;
    end
  end

  // watch the core and the pins
  always @(posedge ref_in) last_ref_rise = $realtime;
  always @(posedge dut.fdiv) last_fdiv_rise = $realtime;

  always @(posedge lock) begin
    lock_rises++;
    lock_rise_ns = $realtime * 1.0e-3;
    vctrl_at_lock = dut.core.vctrl;
  end

  // Sample each comparison half a cycle after its reference edge, and check the lock rule.
  always @(negedge ref_in) phase_history = {phase_history[62:0], dut.phase_ok === 1'b1};

  always @(posedge lock)
    if (!(&phase_history[LOCK_DELAY + LOCK_COUNT - 2:LOCK_DELAY - 1])) begin
      early_locks++;
      $display("lock rose at %.1f ns without %0d clean cycles before it", $realtime * 1.0e-3, LOCK_COUNT);
    end

  // Check bias_boost against each drive phase, sampled half a cycle after the logic's edge.
  task automatic boost_miss(input string text);
    boost_faults++;
    if (boost_fault == "") boost_fault = $sformatf("%s at %.1f ns", text, $realtime * 1.0e-3);
  endtask

  always @(negedge ref_in) begin
    if (!dut.logic_block.rst_ref_n) begin
      drive_cycles = 0;
      boost_cycles = 0;
    end else if (dut.preset_drive) begin
      drive_cycles++;
      if (dut.bias_boost) boost_cycles++;
      if (dut.bias_boost != (drive_cycles <= BOOST_CYCLES))
        boost_miss($sformatf("bias_boost %0b in drive cycle %0d", dut.bias_boost, drive_cycles));
    end else begin
      if (dut.bias_boost) boost_miss("bias_boost high without the drive phase");
      if (drive_cycles != 0) begin
        drive_phases++;
        if (drive_cycles != DRIVE_CYCLES || boost_cycles != BOOST_CYCLES)
          boost_miss($sformatf("a drive phase of %0d cycles with %0d boosted", drive_cycles, boost_cycles));
      end
      drive_cycles = 0;
      boost_cycles = 0;
    end
  end

  always @(posedge dut.preset) preset_rises++;
  always @(negedge dut.preset) preset_falls++;
  always @(posedge dut.phase_ok) phase_ok_rises++;
  always @(posedge ref_in) if (dut.core.vctrl > vctrl_peak) vctrl_peak = dut.core.vctrl;

  // register port, driven on falling edges
  task automatic write(input logic [3:0] address, input logic [15:0] data, output logic refused);
    @(negedge ref_in);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    penable = 1'b0;
    @(negedge ref_in);
    penable = 1'b1;
    do @(posedge ref_in); while (!pready);
    refused = pslverr;
    @(negedge ref_in);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_in);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    penable = 1'b0;
    @(negedge ref_in);
    penable = 1'b1;
    do @(posedge ref_in); while (!pready);
    data = prdata;
    @(negedge ref_in);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic put(input logic [3:0] address, input logic [15:0] data);
    logic refused;
    write(address, data, refused);
    if (refused) miss($sformatf("write of 0x%04h to 0x%0h refused", data, address));
  endtask

  // case bookkeeping
  task automatic start_case(input string name);
    assertions_at_start = checks.failures;
    early_locks_at_start = early_locks;
    reason = "";
    $display("case %s at %.1f ns", name, $realtime * 1.0e-3);
  endtask

  task automatic miss(input string text);
    if (reason == "") reason = text;
    else reason = {reason, "; ", text};
  endtask

  task automatic end_case(input string name);
    if (checks.failures != assertions_at_start)
      miss($sformatf("%0d assertions", checks.failures - assertions_at_start));
    if (early_locks != early_locks_at_start) miss("lock rose before 32 clean cycles");
    cases++;
    if (reason == "")
      $display("CASE %s PASS", name);
    else begin
      failures++;
      $display("CASE %s FAIL %s", name, reason);
    end
  endtask

  // Waits with a limit. Each one returns 1 ps after the event, so that the watchers of the same
  // edge have run when the case reads them.
  task automatic wait_lock(input real limit_ns, output logic seen);
    fork
      wait (lock);
      #(limit_ns * 1.0e3);
    join_any
    disable fork;
    #1;
    seen = lock;
  endtask

  task automatic wait_unlock(input real limit_ns, output logic seen);
    fork
      wait (!lock);
      #(limit_ns * 1.0e3);
    join_any
    disable fork;
    #1;
    seen = !lock;
  endtask

  // Filter level once the charge has shared out over the three capacitors, from the charge mode.
  function automatic real shared_level();
    return filter_mode(2, 0) * dut.core.filter.mode[0];
  endfunction

  // down current of the pump at the code in use
  function automatic real pump_down();
    return pump_down_a(dut.swallow) * (8.0 + dut.gain) / (8.0 + pump_code(dut.swallow));
  endfunction

  // checks shared by the cases
  task automatic check_locked_status(input string where);
    logic [15:0] value;
    read(STATUS, value);
    if (!value[CAL_DONE]) miss($sformatf("cal_done clear %s", where));
    if (value[LOL]) miss($sformatf("lol set %s", where));
    if ((value[7:0] & ERR_BITS) != 0) miss($sformatf("STATUS 0x%02h has an error bit %s", value[7:0], where));
    if (err) miss($sformatf("err pin high %s", where));
  endtask

  task automatic check_vctrl_at_lock();
    if (vctrl_at_lock < VCTRL_LOW_V || vctrl_at_lock > VCTRL_HIGH_V)
      miss($sformatf("vctrl %.4f V at lock", vctrl_at_lock));
  endtask

  task automatic report_lock(input string name, input real since);
    $display("%s: lock after %.1f ns, range %0d band %0d, vctrl %.4f V", name, lock_rise_ns - since * 1.0e-3,
             dut.range_code, dut.band, vctrl_at_lock);
  endtask

  // average duty at the pin over 64 periods
  task automatic pin_duty(output real duty);
    real rise;
    real high;
    real total;
    high = 0.0;
    total = 0.0;
    @(posedge clk_out);
    repeat (64) begin
      rise = $realtime;
      @(negedge clk_out);
      high += $realtime - rise;
      @(posedge clk_out);
      total += $realtime - rise;
    end
    duty = high / total;
  endtask

  task automatic release_reset();
    rst_n = 1'b0;
    repeat (8) @(negedge ref_in);
    rst_n = 1'b1;
    released = $realtime;
  endtask

  // lock from reset or after a restart
  task automatic lock_case(input string name, input real since);
    logic seen;
    start_case(name);
    wait_lock(LOCK_LIMIT_NS - ($realtime - since) * 1.0e-3, seen);
    if (!seen) miss($sformatf("no lock within %.0f ns", LOCK_LIMIT_NS));
    else begin
      report_lock(name, since);
      if (lock_rise_ns < since * 1.0e-3 || lock_rise_ns - since * 1.0e-3 > LOCK_LIMIT_NS)
        miss($sformatf("lock rose at %.1f ns", lock_rise_ns));
      check_vctrl_at_lock();
      check_locked_status("at lock");
    end
    end_case(name);
  endtask

  // restart while locked, by a recal bit or a legal divide
  task automatic restart_case(input string name, input logic [3:0] address, input logic [15:0] data,
                              output real written);
    logic seen;
    logic [15:0] value;
    int presets;
    int lock_count;
    start_case(name);
    if (!lock) miss("not locked at the start");
    presets = preset_rises;
    lock_count = lock_rises;
    put(address, data);
    written = $realtime;
    wait_unlock(50.0, seen);
    if (!seen) miss("lock held after the write");
    read(STATUS, value);
    if (value[CAL_DONE]) miss("cal_done held after the write");
    if (preset_rises == presets) miss("preset not closed again");
    if (address == CTRL) begin
      read(CTRL, value);
      if (value != CTRL_RUN) miss($sformatf("CTRL reads 0x%04h after the recal", value));
    end else begin
      read(DIV, value);
      if (value != data) miss($sformatf("DIV reads 0x%04h after writing 0x%04h", value, data));
    end
    wait_lock(LOCK_LIMIT_NS - ($realtime - written) * 1.0e-3, seen);
    if (!seen) miss("no lock after the restart");
    else begin
      report_lock(name, written);
      check_locked_status("after the restart");
    end
    if (lock_rises != lock_count + 1) miss($sformatf("lock rose %0d times", lock_rises - lock_count));
    end_case(name);
  endtask

  // refused divide word while locked
  task automatic refused_case(input logic [2:0] word);
    string name;
    logic refused;
    logic [15:0] original;
    logic [15:0] value;
    int presets;
    int lock_count;
    name = $sformatf("div_refused_s%0d", word);
    start_case(name);
    if (!lock) miss("not locked at the start");
    read(DIV, original);
    presets = preset_rises;
    lock_count = lock_rises;
    write(DIV, {13'd0, word}, refused);
    if (!refused) miss("no pslverr");
    read(STATUS, value);
    if (!value[ERR_DIV]) miss("err_div clear");
    if (!err) miss("err pin low");
    read(DIV, value);
    if (value != original) miss($sformatf("DIV moved from 0x%04h to 0x%04h", original, value));

    // watch for a restart, then clear the flag
    #(200.0 * 1.0e3);
    if (preset_rises != presets) miss("preset closed");
    if (!lock || lock_rises != lock_count) miss("lock dropped");
    put(STATUS, 16'h0080);
    read(STATUS, value);
    if (value[ERR_DIV]) miss("err_div not cleared");
    end_case(name);
  endtask

  // trim from lock, and the duty at the pin
  task automatic trim_case(input string name, input real limit_ns);
    logic seen;
    logic [15:0] value;
    real duty;
    start_case(name);
    if (!lock) miss("not locked at the start");
    fork
      wait (dut.status[TRIM_DONE] || dut.status[ERR_TRIM]);
      #(limit_ns * 1.0e3);
    join_any
    disable fork;
    read(STATUS, value);
    if (!value[TRIM_DONE]) miss($sformatf("no trim_done within %.0f ns", limit_ns));
    if (value[ERR_TRIM]) miss("err_trim set");
    if (!value[LOCK]) miss("lock lost during the trim");
    read(TRIM, value);
    pin_duty(duty);
    $display("%s: trim 0x%03h, duty at the pin %.3f %%, model duty %.3f %% at %.1f ns", name, value[8:0],
             100.0 * duty, 100.0 * dut.core.duty, $realtime * 1.0e-3);
    if (value[TRIM_DONE] && (duty < DUTY_LOW || duty > DUTY_HIGH))
      miss($sformatf("duty %.3f %% at the pin", 100.0 * duty));
    end_case(name);
  endtask

  // main sequence at the typical ring
  task automatic run_main();
    real written;
    logic [15:0] value;
    logic seen;
    int fdiv_edges;
    real hold_v;
    real stop_v;
    real drop_limit_v;
    real offset;
    string name;

    release_reset();
    lock_case("lock_n16", released);

    if (!$value$plusargs("cmp_offset_mv=%f", offset)) offset = 0.0;
    trim_case($sformatf("trim_offset_%0.1fmv", offset), 8000.0);

    for (int word = 5; word <= 7; word++) refused_case(3'(word));

    restart_case("recal_ctrl", CTRL, CTRL_RECAL, written);
    restart_case("recal_div", DIV, 16'h0004, written);
    lock_case("lock_n18", written);
    put(DIV, 16'h0000);
    written = $realtime;
    wait_unlock(50.0, seen);
    lock_case("lock_n14", written);

    // stop the reference after a falling edge, while locked
    name = "ref_stop";
    start_case(name);
    if (!lock) miss("not locked at the start");
    @(negedge ref_in);
    ref_run = 1'b0;
    stop_v = shared_level();
    drop_limit_v = WATCHDOG_LIMIT * PERIOD_S * pump_down() * filter_mode(2, 0) * filter_input(0);
    fdiv_edges = 0;
    fork
      wait (!dut.pfd_en);
      forever @(posedge dut.fdiv) if ($realtime > last_ref_rise + HALF_PS) fdiv_edges++;
      #100000;
    join_any
    disable fork;
    #1;
    if (dut.pfd_en) miss("pfd_en high 100 ns after the last reference edge");
    else if (fdiv_edges > WATCHDOG_LIMIT) miss($sformatf("detector held after %0d fdiv cycles", fdiv_edges));
    $display("%s: detector held after %0d fdiv cycles, %.2f ns after the last reference edge, err %0b, lock %0b",
             name, fdiv_edges, ($realtime - last_ref_rise) * 1.0e-3, err, lock);
    if (!err) miss("err pin low with the reference stopped");
    if (lock) miss("lock high with the reference stopped");
    #(HOLD_SETTLE_NS * 1.0e3);
    hold_v = dut.core.vctrl;
    $display("%s: vctrl %.4f V at the last reference edge, %.4f V held, a drop of %.2f mV against %.2f mV for %0d fdiv cycles of the pump's down current",
             name, stop_v, hold_v, 1.0e3 * (stop_v - hold_v), 1.0e3 * drop_limit_v, WATCHDOG_LIMIT);
    if (stop_v - hold_v > drop_limit_v) miss($sformatf("vctrl dropped %.2f mV", 1.0e3 * (stop_v - hold_v)));
    #(HOLD_SPAN_NS * 1.0e3);
    $display("%s: vctrl %.4f V at lock, %.4f V held, %.4f V %.0f ns later", name, vctrl_at_lock, hold_v,
             dut.core.vctrl, HOLD_SPAN_NS);
    if (dut.core.vctrl - hold_v > HOLD_TOLERANCE_V || hold_v - dut.core.vctrl > HOLD_TOLERANCE_V)
      miss($sformatf("vctrl moved %.2f mV while held", 1.0e3 * (dut.core.vctrl - hold_v)));
    if (lock || dut.pfd_en || ref_in) miss("lock, pfd_en or the reference changed while stopped");

    // restart the reference and relock
    ref_run = 1'b1;
    written = $realtime;
    wait_lock(LOCK_LIMIT_NS, seen);
    if (!seen) miss("no lock after the reference returned");
    else report_lock(name, written);
    read(STATUS, value);
    if (!value[ERR_REF]) miss("err_ref clear after the reference returned");
    put(STATUS, 16'h0010);
    read(STATUS, value);
    if (value[ERR_REF] || err) miss("err_ref not cleared");
    end_case(name);

    // every preset of the run above: reset, CTRL.recal, the two divide writes and ref_stop
    start_case("bias_boost");
    $display("bias_boost: %0d drive phases, %0d faults %s", drive_phases, boost_faults, boost_fault);
    if (drive_phases < 5) miss($sformatf("only %0d drive phases", drive_phases));
    if (boost_faults != 0) miss(boost_fault);
    end_case("bias_boost");
  endtask

  // Lock ahead of a trim case. A miss here fails that case, while the band at lock is left
  // to the lock cases, so that one band fault is not counted again by every trim case.
  task automatic lock_setup(input real since, output logic seen);
    wait_lock(LOCK_LIMIT_NS - ($realtime - since) * 1.0e-3, seen);
    if (seen) report_lock("setup", since);
    else $display("setup: no lock within %.0f ns", LOCK_LIMIT_NS);
  endtask

  // trim alone at another offset and duty
  task automatic run_trim();
    real offset;
    logic seen;
    release_reset();
    lock_setup(released, seen);
    if (!$value$plusargs("cmp_offset_mv=%f", offset)) offset = 0.0;
    trim_case($sformatf("trim_offset_%0.1fmv", offset), 8000.0);
  endtask

  // calibration that must fail, by a slow ring or a stopped divider
  task automatic run_search_fails(input string name, input real run_ns);
    logic [15:0] value;
    real scale;
    real target;
    start_case(name);
    if (name == "ring_slow") begin
      if (!$value$plusargs("ring_scale=%f", scale)) scale = 1.0;
      target = (14 + 2) * FREF_HZ;
      $display("%s: range 3 band 31 is %.2f %% off N fref at vmid and %.2f %% at %.2f V", name,
               100.0 * (scale * dut.core.ring.law(3, 31, VMID_V) / target - 1.0),
               100.0 * (scale * dut.core.ring.law(3, 31, COMPLIANCE_HIGH_V) / target - 1.0), COMPLIANCE_HIGH_V);
      if (scale * dut.core.ring.law(3, 31, VMID_V) >= target) miss("ring_scale leaves range 3 band 31 above N fref");
    end
    release_reset();
    #(run_ns * 1.0e3);
    read(STATUS, value);
    $display("%s: STATUS 0x%02h, range %0d band %0d, preset %0b, vctrl %.4f V, last fdiv edge at %.1f ns", name,
             value[7:0], dut.range_code, dut.band, dut.preset, dut.core.vctrl, last_fdiv_rise * 1.0e-3);
    if (!value[ERR_BAND]) miss("err_band clear");
    if (value[CAL_DONE]) miss("cal_done set");
    if (lock_rises != 0) miss($sformatf("lock rose at %.1f ns with vctrl %.4f V", lock_rise_ns, vctrl_at_lock));
    if (!dut.preset || preset_falls != 0) miss("preset opened");
    if (dut.pfd_en) miss("pfd_en high");
    if (!err) miss("err pin low");
    end_case(name);
  endtask

  // Find the band pair of range 1 around N fref at vmid, and where the target sits between them.
  function automatic int band_below(input real scale, input real target);
    band_below = 0;
    for (int band = 0; band < 31; band++)
      if (scale * dut.core.ring.law(1, band, VMID_V) <= target) band_below = band;
  endfunction

  task automatic probe_midway();
    real target;
    int band;
    target = (14 + 2) * FREF_HZ;
    band = band_below(1.0, target);
    $display("midway_scale = %.6f", 2.0 * target / (dut.core.ring.law(1, band, VMID_V)
                                                     + dut.core.ring.law(1, band + 1, VMID_V)));
  endtask

  task automatic run_midway();
    real scale;
    real target;
    real low;
    real high;
    int band;
    logic seen;
    if (!$value$plusargs("ring_scale=%f", scale)) scale = 1.0;
    target = (14 + 2) * FREF_HZ;
    band = band_below(scale, target);
    low = scale * dut.core.ring.law(1, band, VMID_V);
    high = scale * dut.core.ring.law(1, band + 1, VMID_V);
    start_case("midway");
    $display("midway: N fref %.4f of the way from band %0d to band %0d at vmid", (target - low) / (high - low),
             band, band + 1);
    if ((target - low) / (high - low) < 0.4 || (target - low) / (high - low) > 0.6)
      miss("ring_scale does not put N fref midway between two bands");
    release_reset();
    wait_lock(LOCK_LIMIT_NS, seen);
    if (!seen) miss($sformatf("no lock within %.0f ns", LOCK_LIMIT_NS));
    else begin
      report_lock("midway", released);
      check_vctrl_at_lock();
      check_locked_status("at lock");
    end
    end_case("midway");
  endtask

  // Band of a range whose frequency at vmid lies nearest N fref at a ring scale.
  function automatic int nearest_band(input int code, input real scale, input real target);
    real best;
    nearest_band = 0;
    best = 1.0e30;
    for (int band = 0; band < 32; band++)
      if ((scale * dut.core.ring.law(code, band, VMID_V) - target) ** 2 < best) begin
        best = (scale * dut.core.ring.law(code, band, VMID_V) - target) ** 2;
        nearest_band = band;
      end
  endfunction

  // Place N fref a fraction of a spacing above a band of range 1 by the ring scale, which the
  // ring reads on each half period, and check that the search ends on the nearer band.
  task automatic run_refine();
    string name;
    int low;
    int expected;
    real fraction;
    real target;
    real scale;
    logic seen;
    logic [6:0] seed;
    if (!$value$plusargs("case=%s", name)) name = "refine";
    if (!$value$plusargs("refine_band=%d", low)) low = 0;
    if (!$value$plusargs("refine_fraction=%f", fraction)) fraction = 0.0;
    seed = seed_code(3'd2);
    target = (14 + 2) * FREF_HZ;
    scale = target / ((1.0 - fraction) * dut.core.ring.law(1, low, VMID_V) + fraction * dut.core.ring.law(1, low + 1, VMID_V));
    expected = fraction < 0.5 ? low : low + 1;
    #1 dut.core.ring.scale = scale;
    start_case(name);
    $display("%s: ring scale %.6f puts N fref %.2f of a spacing above band %0d, the seed is band %0d", name, scale,
             fraction, low, seed[4:0]);
    if (low < 0 || low > 30 || (fraction > 0.3 && fraction < 0.7) || fraction < 0.0 || fraction > 1.0)
      miss("the case does not put N fref near one band of a pair");
    if (expected - int'(seed[4:0]) < 2 && int'(seed[4:0]) - expected < 2)
      miss("the nearer band is less than two bands from the seed");
    if (nearest_band(1, scale, target) != expected) miss("the ring law does not put the nearer band where the case expects");
    release_reset();
    wait_lock(LOCK_LIMIT_NS, seen);
    if (!seen) miss($sformatf("no lock within %.0f ns", LOCK_LIMIT_NS));
    else begin
      report_lock(name, released);
      check_vctrl_at_lock();
      check_locked_status("at lock");
    end
    if (dut.range_code != 2'd1 || dut.band != 5'(expected))
      miss($sformatf("range %0d band %0d picked, the nearest is range 1 band %0d", dut.range_code, dut.band, expected));
    end_case(name);
  endtask

  // Run the search from reset over a sweep of ring scales, and count the scales where it ends
  // on a band other than the nearest one of the range it picked. A count of the final window
  // can be one off, which is 0.2 of a band spacing, so where N fref lies within 0.1 of a spacing
  // of the midpoint between two bands, either band is taken as picked right and the scale is
  // counted apart.
  task automatic run_sweep();
    real scale;
    real target;
    real low;
    real high;
    real fraction;
    int expected;
    int below;
    int wrong;
    int midway;
    logic ended;
    logic even;
    string first;
    target = (14 + 2) * FREF_HZ;
    wrong = 0;
    midway = 0;
    first = "";
    start_case("band_sweep");
    #1;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      scale = SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * point / (SWEEP_POINTS - 1);
      dut.core.ring.scale = scale;
      release_reset();
      fork
        wait (dut.status[CAL_DONE] || dut.status[ERR_BAND]);
        #(SEARCH_LIMIT_NS * 1.0e3);
      join_any
      disable fork;
      #1;
      ended = dut.status[CAL_DONE];
      expected = nearest_band(dut.range_code, scale, target);
      below = 0;
      for (int band = 0; band < 31; band++)
        if (scale * dut.core.ring.law(dut.range_code, band, VMID_V) <= target) below = band;
      low = scale * dut.core.ring.law(dut.range_code, below, VMID_V);
      high = scale * dut.core.ring.law(dut.range_code, below + 1, VMID_V);
      fraction = (target - low) / (high - low);
      even = fraction > 0.4 && fraction < 0.6 && (dut.band == 5'(below) || dut.band == 5'(below + 1));
      $display("band_sweep: scale %.3f, range %0d band %0d, nearest band %0d, N fref %.3f of a spacing above band %0d, search %0s at %.1f ns",
               scale, dut.range_code, dut.band, expected, fraction, below, ended ? "done" : "not done",
               ($realtime - released) * 1.0e-3);
      if (ended && dut.band != 5'(expected) && even) midway++;
      else if (!ended || dut.band != 5'(expected)) begin
        wrong++;
        if (first == "") first = $sformatf("scale %.3f ends on band %0d against %0d", scale, dut.band, expected);
      end
    end
    $display("band_sweep: %0d of %0d scales off the nearest band, %0d more within 0.1 of a spacing of the midpoint",
             wrong, SWEEP_POINTS, midway);
    if (wrong != 0) miss($sformatf("%0d of %0d scales off the nearest band, first %s", wrong, SWEEP_POINTS, first));
    end_case("band_sweep");
  endtask

  // The band is the nearest one of range 1 that stays 2 % short of N fref where the up
  // current has fallen to zero, as a loop one band off at the window's edge would.
  task automatic run_slip(input real run_ns);
    real target;
    int band;
    int rises_at_start;
    target = (14 + 2) * FREF_HZ;
    band = 0;
    for (int code = 0; code < 32; code++)
      if (dut.core.ring.law(1, code, PUMP_LIMIT_V) < SLIP_SHORT * target) band = code;
    start_case("slip");
    $display("slip: band %0d is %.2f %% off N fref at vmid and %.2f %% at %.2f V", band,
             100.0 * (dut.core.ring.law(1, band, VMID_V) / target - 1.0),
             100.0 * (dut.core.ring.law(1, band, PUMP_LIMIT_V) / target - 1.0), PUMP_LIMIT_V);
    release_reset();
    put(BAND, {9'd0, 2'd1, 5'(band)});
    put(CTRL, CTRL_BAND_MANUAL);

    // let the loop run, then count the detector's in-phase samples
    #(500.0 * 1.0e3);
    rises_at_start = phase_ok_rises;
    #((run_ns - 500.0) * 1.0e3);
    $display("slip: %0d lock rises, %0d phase_ok rises, vctrl peak %.4f V, now %.4f V", lock_rises,
             phase_ok_rises - rises_at_start, vctrl_peak, dut.core.vctrl);
    if (lock_rises != 0) miss($sformatf("lock rose at %.1f ns with vctrl %.4f V", lock_rise_ns, vctrl_at_lock));
    if (phase_ok_rises == rises_at_start) miss("phase_ok never high");
    if (dut.band != 5'(band) || dut.range_code != 2'd1) miss("band not held");
    end_case("slip");
  endtask

  // trim that runs into a code end
  task automatic run_code_end(input real limit_ns);
    logic [15:0] value;
    real written;
    real duty;
    logic seen;
    release_reset();
    put(DIV, 16'h0000);
    written = $realtime;
    lock_setup(written, seen);
    start_case("trim_code_end");
    if (!seen) miss("not locked at the start");
    fork
      wait (dut.status[TRIM_DONE] || dut.status[ERR_TRIM]);
      #(limit_ns * 1.0e3);
    join_any
    disable fork;
    read(STATUS, value);
    if (!value[ERR_TRIM]) miss($sformatf("no err_trim within %.0f ns", limit_ns));
    if (value[TRIM_DONE]) miss("trim_done set");
    read(TRIM, value);
    pin_duty(duty);
    $display("trim_code_end: trim 0x%03h, duty at the pin %.3f %% at %.1f ns", value[8:0], 100.0 * duty,
             $realtime * 1.0e-3);
    if (value[7:0] != 8'd255) miss($sformatf("trim 0x%03h is not at a code end", value[8:0]));
    end_case("trim_code_end");
  endtask

  initial begin
    real run_ns;
    cases = 0;
    failures = 0;
    lock_rises = 0;
    preset_rises = 0;
    preset_falls = 0;
    phase_ok_rises = 0;
    phase_history = '0;
    early_locks = 0;
    drive_cycles = 0;
    boost_cycles = 0;
    drive_phases = 0;
    boost_faults = 0;
    boost_fault = "";
    vctrl_peak = 0.0;
    last_ref_rise = 0.0;
    last_fdiv_rise = 0.0;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "main";
    if (!$value$plusargs("run_ns=%f", run_ns)) run_ns = 4000.0;
    $display("logic cases, scenario %s", scenario);

    if (scenario == "main") run_main();
    else if (scenario == "trim") run_trim();
    else if (scenario == "ring_slow" || scenario == "fdiv_stop") run_search_fails(scenario, run_ns);
    else if (scenario == "probe") probe_midway();
    else if (scenario == "midway") run_midway();
    else if (scenario == "slip") run_slip(run_ns);
    else if (scenario == "code_end") run_code_end(run_ns);
    else if (scenario == "refine") run_refine();
    else if (scenario == "sweep") run_sweep();
    else $display("unknown scenario %s", scenario);

    checks.report();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
