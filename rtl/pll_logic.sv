// Synthesizer logic
`timescale 1ps/1fs

module pll_logic (
  input  logic        clk_ref,
  input  logic        rst_n,

  // register port
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        lock,
  output logic        err,
  output logic [7:0]  status,

  // core controls
  output logic        bias_en,
  output logic        pfd_en,
  output logic        preset,
  output logic        preset_n,
  output logic        preset_drive,
  output logic        bias_boost,
  output logic        div_rst_n,
  output logic [1:0]  range_code,
  output logic [4:0]  band,
  output logic [3:0]  gain,
  output logic [2:0]  swallow,
  output logic [8:0]  trim,
  output logic        cmp_clk,
  output logic        cmp_swap,

  // core feedback
  input  logic        fdiv,
  input  logic        phase_ok,
  input  logic        cmp_out,
  input  logic        tap_slow
);

  // The pump runs at code 8 until a gain calibration exists.
  localparam logic [3:0] GAIN_DEFAULT = 4'd8;

  logic        rst_ref_n;
  logic        rst_fdiv_n;
  logic        fdiv_reset;
  logic        rst_watch_n;
  logic        watch_reset;

  logic        enable;
  logic        restart_write;
  logic        band_manual;
  logic        trim_manual;
  logic        trim_enable;
  logic        gain_manual;
  logic [6:0]  band_override;
  logic [8:0]  trim_override;
  logic [5:0]  lock_count;
  logic [3:0]  miss_limit;
  logic [3:0]  gain_override;

  logic        restart;
  logic        pfd_run;
  logic        search;
  logic        begin_search;
  logic        running;
  logic        cal_done;
  logic        abort;
  logic        preset_settled;

  logic [1:0]  cal_range;
  logic [4:0]  cal_band;
  logic        search_finished;
  logic        search_failed;

  logic        lock_ref;
  logic        lol_set;
  logic        trim_done;
  logic        err_trim_set;
  logic [8:0]  trim_code;
  logic        err_flags;

  logic        lost;
  logic        lost_ref;
  logic        lost_ref_last;
  logic        err_ref_set;

  logic        search_count_start;
  logic [8:0]  search_window;
  logic        lock_count_start;
  logic        count_valid;
  logic        count_timeout;
  logic [11:0] count;

  // synchronise the resets
  pll_sync ref_reset (
    .clk(clk_ref),
    .rst_n(rst_n),
    .d(1'b1),
    .q(rst_ref_n)
  );

  // The counter's divider domain is also reset while the swallow counter is held,
  // which clears it on every restart.
  assign fdiv_reset = rst_n && div_rst_n;

  pll_sync fdiv_reset_sync (
    .clk(fdiv),
    .rst_n(fdiv_reset),
    .d(1'b1),
    .q(rst_fdiv_n)
  );

  // registers
  pll_regs regs (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .enable(enable),
    .restart(restart_write),
    .band_manual(band_manual),
    .trim_manual(trim_manual),
    .trim_enable(trim_enable),
    .gain_manual(gain_manual),
    .swallow(swallow),
    .band_override(band_override),
    .trim_override(trim_override),
    .lock_count(lock_count),
    .miss_limit(miss_limit),
    .gain_override(gain_override),
    .band_in_use({range_code, band}),
    .trim_in_use(trim),
    .gain_in_use(gain),
    .lock(lock_ref && running && !lost_ref),
    .cal_done(cal_done),
    .trim_done(trim_done),
    .lol_set(lol_set),
    .err_band_set(search_failed),
    .err_trim_set(err_trim_set),
    .err_ref_set(err_ref_set),
    .status(status),
    .err(err_flags)
  );

  // restart on a write or when the reference comes back
  pll_sync lost_sync (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .d(lost),
    .q(lost_ref)
  );

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      lost_ref_last <= 1'b0;
      err_ref_set <= 1'b0;
    end else begin
      lost_ref_last <= lost_ref;
      err_ref_set <= lost_ref && !lost_ref_last;
    end

  assign restart = restart_write || err_ref_set;

  // sequence
  pll_seq seq (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .enable(enable),
    .restart(restart),
    .band_manual(band_manual),
    .search_finished(search_finished),
    .search_failed(search_failed),
    .preset(preset),
    .preset_n(preset_n),
    .preset_drive(preset_drive),
    .preset_settled(preset_settled),
    .bias_boost(bias_boost),
    .pfd_en(pfd_run),
    .div_rst_n(div_rst_n),
    .search(search),
    .begin_search(begin_search),
    .running(running),
    .cal_done(cal_done),
    .abort(abort)
  );

  // band search
  pll_bandcal bandcal (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .begin_search(begin_search),
    .search(search),
    .swallow(swallow),
    .preset_settled(preset_settled),
    .range_code(cal_range),
    .band(cal_band),
    .finished(search_finished),
    .failed(search_failed),
    .count_start(search_count_start),
    .count_window(search_window),
    .count_valid(count_valid),
    .count_timeout(count_timeout),
    .count(count)
  );

  // shared frequency counter
  pll_freqcnt freqcnt (
    .clk_ref(clk_ref),
    .rst_ref_n(rst_ref_n),
    .start(search ? search_count_start : lock_count_start),
    .abort(abort),
    .window(search ? search_window : 9'd128),
    .valid(count_valid),
    .timeout(count_timeout),
    .count(count),
    .fdiv(fdiv),
    .rst_fdiv_n(rst_fdiv_n)
  );

  // lock detector
  pll_lockdet lockdet (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .running(running),
    .phase_ok(phase_ok),
    .lock_count(lock_count),
    .miss_limit(miss_limit),
    .lock(lock_ref),
    .lol_set(lol_set),
    .count_start(lock_count_start),
    .count_valid(count_valid),
    .count_timeout(count_timeout),
    .count(count)
  );

  // The watchdog's divider sampler runs only while the detector does, because fdiv may run
  // far from the reference during the search. Its tap sampler is reset by rst_n alone.
  assign watch_reset = rst_n && pfd_run;

  pll_sync watch_reset_sync (
    .clk(fdiv),
    .rst_n(watch_reset),
    .d(1'b1),
    .q(rst_watch_n)
  );

  // reference watchdog
  pll_refwatch refwatch (
    .clk_ref(clk_ref),
    .rst_ref_n(rst_ref_n),
    .fdiv(fdiv),
    .rst_fdiv_n(rst_watch_n),
    .tap_slow(tap_slow),
    .rst_n(rst_n),
    .lost(lost)
  );

  // duty trim
  pll_dutytrim dutytrim (
    .clk(clk_ref),
    .rst_n(rst_ref_n),
    .enable(lock_ref && trim_enable && !trim_manual),
    .clear(abort),
    .cmp_out(cmp_out),
    .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap),
    .trim(trim_code),
    .done(trim_done),
    .err_set(err_trim_set)
  );

  // select the values in use
  assign {range_code, band} = band_manual ? band_override : {cal_range, cal_band};
  assign trim = trim_manual ? trim_override : trim_code;
  assign gain = gain_manual ? gain_override : GAIN_DEFAULT;
  assign bias_en = 1'b1;

  // Lock and the detector enable drop on the watchdog alone, because the
  // reference-domain flops stop with the reference. Lock is also gated by the
  // run state, which falls on the same edge as the detector's own enable, so that
  // the divider sampler clearing with it cannot show a stale lock for a cycle.
  assign lock = lock_ref && running && !lost;
  assign pfd_en = pfd_run && !lost;
  assign err = err_flags || lost;

endmodule
