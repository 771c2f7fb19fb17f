// Self-checking testbench: the control logic with its loop closed through the real-number model.
`timescale 1ps / 1fs

module model_tb;
  import model_params::*;

  localparam real US = 1e6;    // ps in a microsecond

  // SETTINGS
  string case_name;
  real   fref_hz, period_ps;
  int    n_int, n_frac;
  bit    reachable, n_given;

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "model_tb: +case is needed");
    if (!$value$plusargs("fref_hz=%f", fref_hz))
      fref_hz = FREF_HZ;
    if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("n_frac=%d", n_frac)) begin
      n_int = 25;
      n_frac = 314573;
    end
    n_given = $test$plusargs("n_int=");
    period_ps = 1e12 / fref_hz;
    reachable = !(case_name == "unreachable" || case_name == "out_of_reach");
  end

  function automatic real n_value();
    return n_int + n_frac / 1048576.0;
  endfunction

  // REFERENCE
  // Rising edges stay on the period grid; a dropout removes those that fall inside it.
  logic clk_ref;
  real  gap_end, last_ref, first_after_gap;
  int   ref_edges;

  initial begin
    clk_ref = 1'b0;
    gap_end = 0.0;
    last_ref = 0.0;
    ref_edges = 0;
    #1;
    forever begin
      #(period_ps / 2);
      clk_ref = 1'b0;
      #(period_ps / 2);
      if ($realtime >= gap_end) begin
        if (gap_end > 0.0 && first_after_gap == 0.0)
          first_after_gap = $realtime;
        clk_ref = 1'b1;
        last_ref = $realtime;
        ref_edges = ref_edges + 1;
      end
    end
  end

  // no rising edge for duration after the present one
  task automatic drop_reference(input real duration_ps);
    first_after_gap = 0.0;
    gap_end = $realtime + duration_ps + 1.0;
  endtask

  // DEVICE AND MODEL
  logic        rst_n, reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        lock, fail, en_bias, en_reg, hold, preset, mmd_rst, pext, inwin, clk_div, up, dn;
  logic [3:0]  bank, p;
  logic [1:0]  trim;
  real         vtune, freq;

  sscg_ctrl dut (
    .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .lock(lock), .fail(fail), .en_bias(en_bias), .en_reg(en_reg), .bank(bank), .hold(hold),
    .preset(preset), .mmd_rst(mmd_rst), .trim(trim), .p(p), .pext(pext), .inwin(inwin)
  );

  loop_model loop (
    .clk_ref(clk_ref), .en_bias(en_bias), .en_reg(en_reg), .bank(bank), .hold(hold), .preset(preset),
    .mmd_rst(mmd_rst), .trim(trim), .p(p), .pext(pext), .preload(1'b0), .vpreload(0.0),
    .clk_div(clk_div), .inwin(inwin), .vtune(vtune), .freq(freq), .up(up), .dn(dn)
  );

  // RESULTS
  int failures, checks;

  task automatic check(input string name, input bit pass, input string detail);
    checks = checks + 1;
    if (!pass)
      failures = failures + 1;
    $display("check %s %s %s", name, pass ? "PASS" : "FAIL", detail);
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s = %.6g", name, value);
  endtask

  // REGISTER BUS
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 4'h8;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = 4'h8;
  endtask

  task automatic write_n(input int integer_part, input int fraction);
    write_reg(4'h1, fraction[15:0]);
    write_reg(4'h2, {7'd0, integer_part[4:0], fraction[19:16]});
    n_int = integer_part;
    n_frac = fraction;
    window_restart();
  endtask

  // CHECKS IN EVERY CASE
  real release_time;    // reset release

  // lock while hold is high (design review R6)
  int lock_under_hold;

  always @(lock, hold) begin
    #0;
    if (lock === 1'b1 && hold === 1'b1)
      lock_under_hold = lock_under_hold + 1;
  end

  // Mean divider ratio over the last 512 divided cycles, for the depth of the spread
  localparam int WINDOW = 512;
  int  ratio_ring [WINDOW];
  int  ratio_fill, ratio_index, ratio_sum;
  real window_min;

  function automatic void window_restart();
    ratio_fill = 0;
    ratio_index = 0;
    ratio_sum = 0;
  endfunction

  always @(negedge clk_div) begin
    int ratio;
    ratio = pext ? 8 + p[2:0] : 16 + p;
    if (ratio_fill == WINDOW)
      ratio_sum = ratio_sum - ratio_ring[ratio_index];
    else
      ratio_fill = ratio_fill + 1;
    ratio_ring[ratio_index] = ratio;
    ratio_sum = ratio_sum + ratio;
    ratio_index = (ratio_index + 1) % WINDOW;
    if (ratio_fill == WINDOW && hold === 1'b0 && ratio_sum / real'(WINDOW) < window_min)
      window_min = ratio_sum / real'(WINDOW);
  end

  always @(negedge hold)
    window_restart();

  // SPREAD RULES
  // The offset is N less the modulator's input, in units of 2^-20. From a closure after a search
  // (preset falling) until lock the modulator must run at N with the spread stopped. With the loop
  // closed the offset moves by at most one step a divided cycle, and the spread stops only with the
  // offset at zero, one step or less after the cycle before.
  int  spread_early, spread_jumps, spread_stops, spread_stops_off_top, offset_now, offset_before;
  int  jump_worst;
  bit  closed_unlocked, offset_known, running_before;

  function automatic int step_bound();
    // one step of a 0.5 % triangle at 31.5 kHz, with a third to spare for rounding
    return $rtoi(1.3 * 2.0 * 0.005 * n_value() * 1048576.0 / (FREF_HZ / 31.5e3)) + 4;
  endfunction

  always @(negedge preset)
    if (rst_n === 1'b1)
      closed_unlocked = 1'b1;

  always @(posedge lock)
    closed_unlocked = 1'b0;

  // sampled half a divided cycle after the edge that moves them
  always @(negedge clk_div) begin
    int jump;
    offset_now = n_int * 1048576 + n_frac - {dut.modulator.n_int, dut.modulator.n_frac};
    if (closed_unlocked && (offset_now != 0 || dut.spread_running))
      spread_early = spread_early + 1;
    if (hold !== 1'b0 || rst_n !== 1'b1)
      offset_known = 1'b0;
    else begin
      if (offset_known) begin
        jump = offset_now > offset_before ? offset_now - offset_before : offset_before - offset_now;
        if (jump > jump_worst)
          jump_worst = jump;
        if (jump > step_bound())
          spread_jumps = spread_jumps + 1;
        if (running_before && !dut.spread_running) begin
          spread_stops = spread_stops + 1;
          if (offset_now != 0 || offset_before > step_bound())
            spread_stops_off_top = spread_stops_off_top + 1;
        end
      end
      offset_known = 1'b1;
      offset_before = offset_now;
    end
    running_before = dut.spread_running;
  end

  // clk_div stops while mmd_rst is high and returns one ratio after release (design review R3)
  int  realign_errors, realigns;
  real realign_worst;

  always @(posedge clk_div)
    if (mmd_rst === 1'b1)
      realign_errors = realign_errors + 1;

  always @(negedge mmd_rst) begin
    real start, frequency, elapsed, expected;
    int ratio;
    if ($realtime > 0 && loop.vreg_ready === 1'b1) begin
      start = $realtime;
      frequency = freq;
      ratio = pext ? 8 + p[2:0] : 16 + p;
      @(posedge clk_div);
      realigns = realigns + 1;
      elapsed = ($realtime - start) / PS_PER_S - MMD_DELAY_S;
      expected = ratio / frequency;
      // the count starts on the first oscillator edge after release
      if (elapsed < expected - 0.05 / frequency || elapsed > expected + 1.05 / frequency)
        realign_errors = realign_errors + 1;
      if (elapsed - expected > realign_worst)
        realign_worst = elapsed - expected;
    end
  end

  // Every search count lies within the reach of the model divider (design review R14). Counts of
  // clk_div over any 256 reference cycles with hold high and the oscillator running must lie
  // between what ratios 31 and 16 give at the lowest and highest frequency of the window.
  localparam int COUNT_WINDOW = 256;
  int  div_edges;
  int  edge_history [COUNT_WINDOW + 1];
  real frequency_history [COUNT_WINDOW + 1];
  int  clean_cycles, search_counts, count_errors;
  real f_low, f_high;

  always @(posedge clk_div)
    div_edges = div_edges + 1;

  always @(posedge clk_ref) begin
    int slot, oldest, count, lowest, highest;
    real evicted;
    slot = ref_edges % (COUNT_WINDOW + 1);
    oldest = (ref_edges + 1) % (COUNT_WINDOW + 1);
    evicted = frequency_history[slot];
    edge_history[slot] = div_edges;
    frequency_history[slot] = freq;

    // extremes of the window, scanned again only when the sample that left was one of them
    if (evicted <= f_low || evicted >= f_high) begin
      f_low = 1e30;
      f_high = 0.0;
      for (int i = 0; i <= COUNT_WINDOW; i++) begin
        if (frequency_history[i] < f_low) f_low = frequency_history[i];
        if (frequency_history[i] > f_high) f_high = frequency_history[i];
      end
    end else begin
      if (freq < f_low) f_low = freq;
      if (freq > f_high) f_high = freq;
    end

    if (hold === 1'b1 && mmd_rst === 1'b0 && loop.vreg_ready === 1'b1)
      clean_cycles = clean_cycles + 1;
    else
      clean_cycles = 0;
    if (clean_cycles > COUNT_WINDOW) begin
      count = div_edges - edge_history[oldest];
      lowest = $floor(f_low * COUNT_WINDOW / fref_hz / 31.0) - 1;
      highest = $ceil(f_high * COUNT_WINDOW / fref_hz / 16.0) + 1;
      search_counts = search_counts + 1;
      if (count < lowest || count > highest || count == 0)
        count_errors = count_errors + 1;
    end
  end

  // trim in force follows the table by band
  int trim_errors;

  always @(posedge clk_ref)
    if (lock === 1'b1 && trim !== 2'(trim_table(bank)))
      trim_errors = trim_errors + 1;

  // vtune stays inside the pump's range while locked on a reachable reference
  real vtune_low, vtune_high;
  int  range_errors;

  always @(posedge clk_ref)
    if (lock === 1'b1) begin
      if (vtune < vtune_low) vtune_low = vtune;
      if (vtune > vtune_high) vtune_high = vtune;
      if (reachable && (vtune < 0.4 || vtune > 1.4))
        range_errors = range_errors + 1;
    end

  // The lock detector against its rule: inwin is taken on each reference edge, lock rises on the
  // edge after the 32nd consecutive sample inside and falls on the edge after the 4th outside, and
  // a sample taken with hold or preset high reads outside and clears the count.
  logic expected_locked, expected_sample;
  int   expected_in, expected_out, lock_mismatches, lock_compared;

  always @(posedge clk_ref) begin
    if (rst_n === 1'b1 && $realtime - release_time > 4 * period_ps) begin
      lock_compared = lock_compared + 1;
      if (lock !== (expected_locked && !hold && !preset))
        lock_mismatches = lock_mismatches + 1;
    end
    if (rst_n !== 1'b1 || hold === 1'b1 || preset === 1'b1) begin
      expected_locked = 1'b0;
      expected_in = 0;
      expected_out = 0;
    end else if (!expected_locked) begin
      expected_out = 0;
      if (!expected_sample)
        expected_in = 0;
      else if (expected_in == 31) begin
        expected_locked = 1'b1;
        expected_in = 0;
      end else
        expected_in = expected_in + 1;
    end else begin
      expected_in = 0;
      if (expected_sample)
        expected_out = 0;
      else if (expected_out == 3) begin
        expected_locked = 1'b0;
        expected_out = 0;
      end else
        expected_out = expected_out + 1;
    end
    expected_sample = inwin === 1'b1 && hold !== 1'b1 && preset !== 1'b1 && rst_n === 1'b1;
  end

  // The search keeps the band whose vmid frequency is nearest the search target, N times 0.9975
  // of the reference, to within one count (N fref / 256) of the best.
  bit  override_set;
  int  band_errors, searches;
  real band_worst;

  always @(negedge preset) begin
    real target, error, best, count;
    if (rst_n === 1'b1 && !override_set) begin
      target = n_value() * 0.9975 * fref_hz;
      count = n_value() * 0.9975 * fref_hz / 256.0;
      best = 1e30;
      for (int code = 0; code < 16; code++) begin
        error = loop.vco.tuning(code, VMID_V) - target;
        if (error < 0.0) error = -error;
        if (error < best) best = error;
      end
      error = loop.vco.tuning(bank, VMID_V) - target;
      if (error < 0.0) error = -error;
      searches = searches + 1;
      if (error > best + 1.1 * count)
        band_errors = band_errors + 1;
      if ((error - best) / count > band_worst)
        band_worst = (error - best) / count;
    end
  end

  // lock drops and fail rises, counted for the case checks
  int lock_drops, lock_rises;

  always @(negedge lock) lock_drops = lock_drops + 1;
  always @(posedge lock) lock_rises = lock_rises + 1;

  initial begin
    lock_under_hold = 0;
    spread_early = 0;
    spread_jumps = 0;
    spread_stops = 0;
    spread_stops_off_top = 0;
    jump_worst = 0;
    closed_unlocked = 1'b0;
    offset_known = 1'b0;
    running_before = 1'b0;
    window_min = 1e9;
    realign_errors = 0;
    realigns = 0;
    realign_worst = 0.0;
    div_edges = 0;
    clean_cycles = 0;
    f_low = 0.0;
    f_high = 0.0;
    for (int i = 0; i <= COUNT_WINDOW; i++)
      frequency_history[i] = 0.0;
    search_counts = 0;
    count_errors = 0;
    trim_errors = 0;
    vtune_low = 10.0;
    vtune_high = -10.0;
    range_errors = 0;
    lock_drops = 0;
    lock_rises = 0;
    expected_locked = 1'b0;
    expected_sample = 1'b0;
    expected_in = 0;
    expected_out = 0;
    lock_mismatches = 0;
    lock_compared = 0;
    override_set = 1'b0;
    band_errors = 0;
    searches = 0;
    band_worst = -1e9;
    failures = 0;
    checks = 0;
    window_restart();
  end

  task automatic review_checks();
    string text;
    check("lock_never_under_hold", lock_under_hold == 0, $sformatf("%0d times", lock_under_hold));
    check("spread_off_until_lock", spread_early == 0,
          $sformatf("%0d divided cycles with an offset or the spread running between closure and lock", spread_early));
    check("spread_steps", spread_jumps == 0,
          $sformatf("%0d offset moves of more than %0d with the loop closed, largest %0d (2^-20 units)", spread_jumps,
                    step_bound(), jump_worst));
    check("spread_stops_at_top", spread_stops_off_top == 0,
          $sformatf("%0d of %0d stops away from the top of the triangle", spread_stops_off_top, spread_stops));
    check("realign_one_ratio", realign_errors == 0,
          $sformatf("%0d errors over %0d releases, latest %.1f ps after one ratio", realign_errors, realigns,
                    realign_worst * 1e12));
    check("search_counts_in_reach", count_errors == 0,
          $sformatf("%0d of %0d windows outside", count_errors, search_counts));
    check("lock_count_rule", lock_mismatches == 0,
          $sformatf("%0d of %0d reference edges where lock differs from the 32 in, 4 out rule", lock_mismatches,
                    lock_compared));
    check("band_nearest", band_errors == 0,
          $sformatf("%0d of %0d searches kept a band more than a count further than the nearest (worst %.2f counts)",
                    band_errors, searches, searches > 0 ? band_worst : 0.0));
    check("trim_by_band", trim_errors == 0, $sformatf("%0d locked cycles with another trim", trim_errors));
    if (reachable)
      check("vtune_in_range", range_errors == 0,
            $sformatf("%0d locked cycles outside 0.4-1.4 V, %.3f to %.3f V", range_errors, vtune_low, vtune_high));
  endtask

  // SEQUENCES
  task automatic power_up();
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'h8;
    reg_wdata = '0;
    #(200e-9 * PS_PER_S);
    @(negedge clk_ref);
    rst_n = 1'b1;
    release_time = $realtime;
    // the logic's own reset is released two reference edges later
    repeat (4) @(posedge clk_ref);
  endtask

  task automatic wait_lock(input real timeout_us, output real taken_us);
    real start;
    start = $realtime;
    taken_us = -1.0;
    fork : waiting
      begin
        wait (lock === 1'b1);
        taken_us = ($realtime - start) / US;
      end
      #(timeout_us * US);
    join_any
    disable waiting;
  endtask

  task automatic wait_fail(input real timeout_us, output real taken_us);
    real start;
    start = $realtime;
    taken_us = -1.0;
    fork : waiting
      begin
        wait (fail === 1'b1);
        taken_us = ($realtime - start) / US;
      end
      #(timeout_us * US);
    join_any
    disable waiting;
  endtask

  // lock held and fail low for a while
  task automatic stay_locked(input string name, input real duration_us);
    int drops;
    drops = lock_drops;
    #(duration_us * US);
    check(name, lock_drops == drops && lock === 1'b1 && fail === 1'b0,
          $sformatf("%0d lock drops over %.1f us, lock %b, fail %b", lock_drops - drops, duration_us, lock, fail));
  endtask

  task automatic start_locked(input string name, output real taken_us);
    power_up();
    wait_lock(25.0, taken_us);
    check(name, taken_us >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after reset release, fail %b", taken_us, fail));
  endtask

  task automatic spread(input bit on);
    logic [15:0] control;
    write_reg(4'h0, {15'd0, on});
    read_reg(4'h0, control);
    if (control[0] !== on)
      check("spread_written", 1'b0, $sformatf("CTRL reads %h", control));
  endtask

  // CASES
  // A late lock is still timed, up to 60 us, so that the figure shows how late it came.
  task automatic cold_start();
    real taken;
    logic [15:0] status;
    power_up();
    if (n_given)
      write_n(n_int, n_frac);
    wait_lock(60.0, taken);
    taken = lock === 1'b1 ? ($realtime - release_time) / US : -1.0;
    check("lock_within_25us", taken >= 0.0 && taken <= 25.0 && fail === 1'b0,
          $sformatf("lock %.3f us after reset release at N %.4f, fail %b", taken, n_value(), fail));
    figure("lock_time_us", taken);
    figure("band", bank);
    stay_locked("lock_holds", 5.0);
    read_reg(4'h8, status);
    check("status_read", status[0] === 1'b1 && status[1] === 1'b0 && status[5:2] === bank,
          $sformatf("STATUS %h, bank %0d", status, bank));
  endtask

  // the search target just above one band's vmid frequency, where only the fifth count finds it
  task automatic near_band();
    real taken;
    power_up();
    write_n(n_int, n_frac);
    wait_lock(25.0, taken);
    taken = lock === 1'b1 ? ($realtime - release_time) / US : -1.0;
    check("lock_within_25us", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after reset release", taken));
    figure("band", bank);
    stay_locked("lock_holds", 3.0);
  endtask

  task automatic spread_on();
    real taken;
    power_up();
    spread(1'b1);
    wait_lock(25.0, taken);
    check("lock_within_25us", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after reset release", taken));
    window_min = 1e9;
    stay_locked("lock_holds_with_spread", 40.0);
    check("spread_reaches_depth", window_min < n_value() * (1 - 0.004),
          $sformatf("lowest mean ratio %.4f against N %.4f", window_min, n_value()));
  endtask

  task automatic spread_off_at_bottom();
    real taken, started;
    int drops, stops;
    start_locked("lock_within_25us", taken);
    spread(1'b1);
    started = $realtime;
    // The write comes on the way down, 0.45 % below N, so a spread that stops at the next turning
    // point (the bottom) differs from one that runs on to the top. The window mean lags the
    // triangle by 256 cycles and would place the write just after the bottom.
    while (offset_now < $rtoi(0.0045 * n_value() * 1048576.0) && $realtime - started < 40.0 * US)
      @(negedge clk_div);
    check("bottom_reached", offset_now >= $rtoi(0.0045 * n_value() * 1048576.0),
          $sformatf("deepest offset %0d of 2^-20", offset_now));
    drops = lock_drops;
    stops = spread_stops;
    spread(1'b0);
    stay_locked("lock_holds_after_spread_off", 40.0);
    check("spread_stopped", ratio_sum / real'(WINDOW) > n_value() - 0.012,
          $sformatf("mean ratio %.4f at the end", ratio_sum / real'(WINDOW)));
    check("spread_stopped_once", spread_stops == stops + 1 && offset_now == 0 && dut.spread_running === 1'b0,
          $sformatf("%0d stops, offset %0d at the end", spread_stops - stops, offset_now));
  endtask

  // level of vtune once the filter's charge has spread over every capacitor
  function automatic real settled_level();
    return (LPF_C1_F * loop.lpf.x[0] + LPF_C2_F * loop.lpf.x[1] + (LPF_C3_F + VTUNE_LOAD_F) * loop.lpf.x[2])
         / (LPF_C1_F + LPF_C2_F + LPF_C3_F + VTUNE_LOAD_F);
  endfunction

  // Eight dropouts, each at another point of the modulator's sequence, so that the divided edge
  // falls on either side of the last reference edge. Every figure is the worst of the eight.
  localparam int DROPOUTS = 8;

  task automatic dropout_locked();
    real taken, last_edge, hold_rise, v_before, v_worst, level_before, move;
    real hold_worst, peak_worst, back_worst, move_worst, relock_worst;
    logic [3:0] band_before;
    int presets, lock_in_gap, late, moved, slow;
    start_locked("lock_within_25us", taken);
    band_before = bank;
    presets = 0;
    lock_in_gap = 0;
    late = 0;
    moved = 0;
    slow = 0;
    hold_worst = 0.0;
    peak_worst = 0.0;
    back_worst = 0.0;
    move_worst = 0.0;
    relock_worst = 0.0;
    for (int trial = 0; trial < DROPOUTS; trial++) begin
      #((2.0 + 0.37 * trial) * US);
      @(posedge clk_ref);
      last_edge = $realtime;
      v_before = vtune;
      level_before = settled_level();
      drop_reference(200e-9 * PS_PER_S);
      hold_rise = -1.0;
      v_worst = 0.0;
      fork
        begin
          wait (hold === 1'b1);
          hold_rise = $realtime;
        end
        begin
          while (first_after_gap == 0.0) begin
            #1000;
            if (vtune - v_before > v_worst) v_worst = vtune - v_before;
            if (v_before - vtune > v_worst) v_worst = v_before - vtune;
            if ($realtime - last_edge > 50e-9 * PS_PER_S && lock !== 1'b0)
              lock_in_gap = lock_in_gap + 1;
          end
        end
      join
      if (hold_rise < 0.0 || hold_rise - last_edge > 50e-9 * PS_PER_S)
        late = late + 1;
      if (hold_rise - last_edge > hold_worst)
        hold_worst = hold_rise - last_edge;
      if (v_worst > peak_worst)
        peak_worst = v_worst;
      if (vtune - v_before > back_worst || v_before - vtune > back_worst)
        back_worst = vtune > v_before ? vtune - v_before : v_before - vtune;

      // The dn pulse before hold lands on C2 and C3 first and spreads into C1 within a few
      // hundred nanoseconds. The move that stays is the level the filter settles to with the
      // pump off.
      move = settled_level() - level_before;
      if (move < 0.0)
        move = -move;
      if (move >= 0.030)
        moved = moved + 1;
      if (move > move_worst)
        move_worst = move;

      fork : relocking
        begin
          while (1) begin
            @(posedge preset or bank);
            presets = presets + 1;
          end
        end
        wait_lock(3.0, taken);
      join_any
      disable relocking;
      taken = lock === 1'b1 ? ($realtime - first_after_gap) / US : -1.0;
      if (taken < 0.0 || taken > 3.0)
        slow = slow + 1;
      if (taken < 0.0 || taken > relock_worst)
        relock_worst = taken < 0.0 ? 1e3 : taken;
    end

    check("hold_within_50ns", late == 0,
          $sformatf("%0d of %0d dropouts late, hold at most %.1f ns after the last reference edge", late, DROPOUTS,
                    hold_worst / 1e3));
    check("lock_low_in_gap", lock_in_gap == 0,
          $sformatf("%0d samples of lock high from 50 ns after the last edge", lock_in_gap));
    figure("vtune_peak_mv", peak_worst * 1e3);
    figure("vtune_edge_back_mv", back_worst * 1e3);
    figure("vtune_move_mv", move_worst * 1e3);
    check("vtune_held", moved == 0,
          $sformatf("settled vtune moved at most %.2f mV (%.2f mV at the first edge back, %.1f mV at most in the gap)",
                    move_worst * 1e3, back_worst * 1e3, peak_worst * 1e3));
    figure("relock_us", relock_worst);
    check("relock_within_3us", slow == 0,
          $sformatf("%0d of %0d relocks late, lock at most %.3f us after the first edge back", slow, DROPOUTS,
                    relock_worst));
    check("no_new_search", presets == 0 && bank === band_before,
          $sformatf("%0d preset or band changes, band %0d then %0d", presets, band_before, bank));
    stay_locked("lock_holds_after_relock", 5.0);
  endtask

  task automatic dropout_searching();
    real taken;
    logic [15:0] status;
    bit restarted;
    power_up();
    do begin
      @(posedge clk_ref);
      read_reg(4'h8, status);
    end while (status[9:6] !== 4'd3);
    // inside the count of the second search step
    repeat (24 + 256 + 24 + 100) @(posedge clk_ref);
    drop_reference(200e-9 * PS_PER_S);
    wait (first_after_gap > 0.0);
    restarted = 1'b0;
    fork : searching
      begin
        wait (bank === 4'b1000 && preset === 1'b1);
        restarted = 1'b1;
        forever #(1.0 * US);
      end
      wait_lock(25.0, taken);
    join_any
    disable searching;
    check("search_restarted", restarted, "band code 1000 again after the reference returned");
    check("lock_after_gap", taken >= 0.0 && fail === 1'b0,
          $sformatf("lock %.3f us after the reference returned, fail %b", taken, fail));
    stay_locked("lock_holds", 5.0);
  endtask

  task automatic unreachable(input string name, input real timeout_us);
    real taken;
    power_up();
    wait_fail(timeout_us, taken);
    check(name, taken >= 0.0, $sformatf("fail %.3f us after reset release", taken));
    #(2.0 * US);
    check("fail_stays", fail === 1'b1, $sformatf("fail %b at the end", fail));
    figure("fail_flag", fail === 1'b1 ? 1.0 : 0.0);
  endtask

  task automatic spread_after_search();
    real taken;
    start_locked("lock_within_25us", taken);
    #(2.0 * US);
    spread(1'b1);
    window_min = 1e9;
    stay_locked("lock_holds_with_spread", 40.0);
    check("spread_reaches_depth", window_min < n_value() * (1 - 0.004),
          $sformatf("lowest mean ratio %.4f against N %.4f", window_min, n_value()));
  endtask

  task automatic n_steps();
    real taken, written;
    int fails;
    power_up();
    write_n(24, 838861);
    wait_lock(25.0, taken);
    check("lock_at_24.8", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after reset release", taken));
    #(2.0 * US);
    for (int step = 0; step < 2; step++) begin
      written = $realtime;
      fails = 0;
      if (step == 0) write_n(25, 838861);
      else write_n(24, 838861);
      while (lock === 1'b1 && $realtime - written < 1.0 * US)
        @(posedge clk_ref);
      fork : stepping
        begin
          while (1) begin
            @(posedge fail);
            fails = fails + 1;
          end
        end
        wait_lock(25.0, taken);
      join_any
      disable stepping;
      taken = lock === 1'b1 ? ($realtime - written) / US : -1.0;
      check(step == 0 ? "lock_after_write_25.8" : "lock_after_write_24.8", taken >= 0.0 && fails == 0 && fail === 1'b0,
            $sformatf("lock %.3f us after the write, fail rose %0d times", taken, fails));
      stay_locked(step == 0 ? "lock_holds_at_25.8" : "lock_holds_at_24.8", 3.0);
    end
  endtask

  task automatic band_boundary();
    real taken;
    power_up();
    write_n(n_int, n_frac);
    spread(1'b1);
    wait_lock(25.0, taken);
    check("lock_within_25us", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after reset release", taken));
    figure("band", bank);
    window_min = 1e9;
    stay_locked("lock_holds_with_spread", 35.0);
    check("spread_reaches_depth", window_min < n_value() * (1 - 0.004), $sformatf("lowest mean ratio %.4f", window_min));
    figure("vtune_min_v", vtune_low);
    figure("vtune_max_v", vtune_high);
  endtask

  // The loop first locks at vmid in the band, so C1 sits at vmid as after a full search. The
  // band is then held by the override and N moved so that the loop closes 30 MHz below the target.
  task automatic acquisition_far();
    real taken, closed, written;
    int code, first_int, first_frac, target_int, target_frac;
    if (!$value$plusargs("override=%d", code) || !$value$plusargs("n0_int=%d", first_int)
        || !$value$plusargs("n0_frac=%d", first_frac))
      $fatal(1, "model_tb: the acquisition case needs +override, +n0_int and +n0_frac");
    target_int = n_int;
    target_frac = n_frac;
    power_up();
    write_n(first_int, first_frac);
    wait_lock(25.0, taken);
    check("lock_at_vmid", taken >= 0.0 && bank === 4'(code),
          $sformatf("lock %.3f us after reset release in band %0d, vtune %.3f V", taken, bank, vtune));
    override_set = 1'b1;
    write_reg(4'h0, {10'd0, 4'(code), 1'b1, 1'b0});
    while (lock === 1'b1) @(posedge clk_ref);
    wait_lock(25.0, taken);
    check("lock_with_override", taken >= 0.0, $sformatf("lock %.3f us after the override", taken));

    written = $realtime;
    write_n(target_int, target_frac);
    while (preset !== 1'b1) @(posedge clk_ref);
    while (preset === 1'b1) @(posedge clk_ref);
    closed = $realtime;
    figure("offset_mhz", (n_value() * fref_hz - loop.vco.tuning(bank, VMID_V)) / 1e6);
    figure("c1_at_closure_v", loop.lpf.x[0]);
    wait_lock(25.0, taken);
    taken = lock === 1'b1 ? ($realtime - written) / US : -1.0;
    check("band_forced", bank === 4'(code), $sformatf("band %0d against override %0d", bank, code));
    check("lock_within_25us", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after the write of N, fail %b", taken, fail));
    figure("acquire_us", lock === 1'b1 ? ($realtime - closed) / US : -1.0);
    stay_locked("lock_holds", 3.0);
  endtask

  task automatic refused_write();
    real taken;
    logic [15:0] status, n_high, n_low;
    logic [3:0] band_before;
    int drops;
    start_locked("lock_within_25us", taken);
    band_before = bank;
    drops = lock_drops;
    write_reg(4'h1, 16'd0);
    write_reg(4'h2, {7'd0, 5'd26, 4'd0});
    read_reg(4'h8, status);
    read_reg(4'h2, n_high);
    read_reg(4'h1, n_low);
    check("n_out_of_range_refused", status[10] === 1'b1 && n_high[8:4] === 5'd25 && {n_high[3:0], n_low} === 20'd314573,
          $sformatf("STATUS %h, N_HI %h, N_LO %h", status, n_high, n_low));
    write_reg(4'h8, 16'h0400);
    write_reg(4'h7, 16'h1234);
    read_reg(4'h8, status);
    check("unknown_address_refused", status[10] === 1'b1, $sformatf("STATUS %h", status));
    write_reg(4'h8, 16'h0400);
    read_reg(4'h8, status);
    check("refused_cleared", status[10] === 1'b0, $sformatf("STATUS %h", status));
    #(1.0 * US);
    check("nothing_changed", lock_drops == drops && bank === band_before && hold === 1'b0 && lock === 1'b1,
          $sformatf("%0d lock drops, band %0d then %0d", lock_drops - drops, band_before, bank));
  endtask

  task automatic override();
    real taken, written;
    logic [3:0] code;
    start_locked("lock_within_25us", taken);
    code = bank == 4'd15 ? bank - 4'd1 : bank + 4'd1;
    #(1.0 * US);
    written = $realtime;
    override_set = 1'b1;
    write_reg(4'h0, {10'd0, code, 1'b1, 1'b0});
    while (lock === 1'b1 && $realtime - written < 1.0 * US)
      @(posedge clk_ref);
    wait_lock(25.0, taken);
    taken = lock === 1'b1 ? ($realtime - written) / US : -1.0;
    check("override_band", bank === code, $sformatf("band %0d against override %0d", bank, code));
    check("lock_after_override", taken >= 0.0 && fail === 1'b0, $sformatf("lock %.3f us after the write", taken));
    stay_locked("lock_holds", 3.0);
  endtask

  // the override written before the search, with the filter still discharged from power-up
  task automatic override_cold();
    real taken;
    int code, first_int, first_frac;
    if (!$value$plusargs("override=%d", code) || !$value$plusargs("n0_int=%d", first_int)
        || !$value$plusargs("n0_frac=%d", first_frac))
      $fatal(1, "model_tb: the override_cold case needs +override, +n0_int and +n0_frac");
    power_up();
    override_set = 1'b1;
    write_n(first_int, first_frac);
    write_reg(4'h0, {10'd0, 4'(code), 1'b1, 1'b0});
    while (preset === 1'b1) @(posedge clk_ref);
    figure("c1_at_closure_v", loop.lpf.x[0]);
    wait_lock(25.0, taken);
    taken = lock === 1'b1 ? ($realtime - release_time) / US : -1.0;
    check("override_band", bank === 4'(code), $sformatf("band %0d against override %0d", bank, code));
    check("lock_within_25us", taken >= 0.0 && fail === 1'b0,
          $sformatf("lock %.3f us after reset release, fail %b", taken, fail));
    stay_locked("lock_holds", 3.0);
  endtask

  task automatic long_lock();
    real taken;
    int drops, holds, cycles;
    logic [15:0] status;
    check("divider_delay_nonzero", MMD_DELAY_S > 0.0, $sformatf("%.3g s", MMD_DELAY_S));
    start_locked("lock_within_25us", taken);
    drops = lock_drops;
    holds = 0;
    cycles = ref_edges;
    fork : locked_run
      begin
        while (1) begin
          @(posedge hold);
          holds = holds + 1;
        end
      end
      wait (ref_edges - cycles >= 100000);
    join_any
    disable locked_run;
    read_reg(4'h8, status);
    check("no_reference_loss", holds == 0 && status[11] === 1'b0 && lock_drops == drops && fail === 1'b0,
          $sformatf("%0d hold rises, %0d lock drops over %0d reference cycles", holds, lock_drops - drops,
                    ref_edges - cycles));
  endtask

  // RUN
  initial begin
    real limit_us;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'h8;
    reg_wdata = '0;
    first_after_gap = 0.0;
    #2;
    $display("case %s", case_name);
    if (case_name == "cold_start" || case_name == "cold_start_low" || case_name == "cold_start_high"
        || case_name == "cold_start_settled" || case_name == "cold_start_low_settled"
        || case_name == "cold_start_high_settled")
      cold_start();
    else if (case_name == "near_band") near_band();
    else if (case_name == "spread_on") spread_on();
    else if (case_name == "spread_off") spread_off_at_bottom();
    else if (case_name == "dropout_locked") dropout_locked();
    else if (case_name == "dropout_search") dropout_searching();
    else if (case_name == "unreachable") unreachable("fail_raised", 60.0);
    else if (case_name == "out_of_reach") unreachable("fail_raised", 100.0);
    else if (case_name == "spread_after") spread_after_search();
    else if (case_name == "n_steps") n_steps();
    else if (case_name == "band_boundary") band_boundary();
    else if (case_name == "acquisition") acquisition_far();
    else if (case_name == "refused_write") refused_write();
    else if (case_name == "override") override();
    else if (case_name == "override_cold") override_cold();
    else if (case_name == "long_lock") long_lock();
    else $fatal(1, "model_tb: no case %s", case_name);
    review_checks();
    $display("end %s failures=%0d checks=%0d", case_name, failures, checks);
    $finish;
  end

  // a case that stops making progress ends here
  initial begin
    #(1200.0 * US);
    check("case_finished", 1'b0, "the case ran past its time limit");
    $display("end %s failures=%0d checks=%0d", case_name, failures, checks);
    $finish;
  end

endmodule
