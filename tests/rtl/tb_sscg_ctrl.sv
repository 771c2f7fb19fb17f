// Self-checking testbench of the control logic around an ideal loop and a divider that stops in reset.
`timescale 1ps / 1ps

module tb_sscg_ctrl;

  localparam real REF_PERIOD = 10000.0;
  localparam real WINDOW     = 1150.0;    // lock window, ps
  localparam int  TIMEOUT    = 1000;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        reg_we  = 1'b0;
  logic [3:0]  reg_addr  = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  logic        inwin   = 1'b0;
  wire  [15:0] reg_rdata;
  wire         lock, fail, en_bias, en_reg, hold, preset, mmd_rst, pext;
  wire  [3:0]  bank, p;
  wire  [1:0]  trim;

  sscg_ctrl dut (.*);

  int errors = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // REFERENCE
  // The clock stops low during a gap and restarts on the same 5 ns grid.
  logic ref_running = 1'b1;
  real  last_ref_edge = 0.0;

  always #5000 if (ref_running) clk_ref = !clk_ref;

  always @(posedge clk_ref) last_ref_edge = $realtime;

  task automatic gap(input real length);
    @(negedge clk_ref);
    ref_running = 1'b0;
    #(length - 5000.0);
    ref_running = 1'b1;
  endtask

  // OSCILLATOR AND DIVIDER
  // Band b runs at vmid at band_top - 12 MHz * b and reaches reach MHz either side. With the
  // loop closed the oscillator sits at N times the reference where it can reach, which is
  // what an ideal loop does; with hold and preset it is at vmid, with hold alone it is frozen.
  real band_top  = 2620.0;
  real band_step = 12.0;  // MHz between neighbouring bands
  real reach    = 40.0;
  real f_vco    = 2620.0;
  bit  pulled   = 0;      // closed and within reach
  bit  force_out = 0;     // lock window reads outside whatever the edges do
  real div_error;         // signed, divided edge after the nearest reference edge

  function automatic real band_mhz(input logic [3:0] code);
    return band_top - band_step * code;
  endfunction

  function automatic logic [24:0] modulator_input();
    return {dut.modulator.n_int, dut.modulator.n_frac};
  endfunction

  function automatic real n_now();
    return modulator_input() / 1048576.0;
  endfunction

  // spread offset below the N in force and the triangle's depth, in units of 2^-24
  function automatic int offset();
    return {dut.word_n, 4'd0} - dut.profile.level;
  endfunction

  function automatic int depth();
    return dut.profile.step_taken * dut.SPREAD_HALF;
  endfunction

  always @(*) begin
    if (hold && preset)
      f_vco = band_mhz(bank);
    else if (!hold) begin
      f_vco  = 100.0 * n_now();
      pulled = 1;
      if (f_vco > band_mhz(bank) + reach) begin
        f_vco  = band_mhz(bank) + reach;
        pulled = 0;
      end
      if (f_vco < band_mhz(bank) - reach) begin
        f_vco  = band_mhz(bank) - reach;
        pulled = 0;
      end
    end
    if (hold)
      pulled = 0;
  end

  // The divider reads the code just after its own edge and stops while mmd_rst is high. Its
  // output is high for 8 oscillator cycles, the last cell's modulus pulse.
  // Within reach a tenth of the last phase error is taken off each period, which centres
  // the divided edge on the reference as the pump would.
  initial begin
    int  ratio;
    real remaining, whole, chunk;
    bit  aborted;

    wait (en_reg === 1'b1);
    forever begin
      if (mmd_rst === 1'b1) begin
        clk_div = 1'b0;
        wait (mmd_rst === 1'b0);
      end
      #1;
      ratio     = pext ? 8 + p[2:0] : 16 + p;
      whole     = ratio * 1.0e6 / f_vco - 1.0 - (pulled ? 0.1 * div_error : 0.0);
      remaining = whole;
      aborted   = 0;
      while (remaining > 0.0 && !aborted) begin
        chunk = (remaining < 500.0) ? remaining : 500.0;
        #(chunk);
        remaining -= chunk;
        if (whole - remaining >= 8.0e6 / f_vco)
          clk_div = 1'b0;
        if (mmd_rst === 1'b1)
          aborted = 1;
      end
      if (!aborted)
        clk_div = 1'b1;
    end
  end

  // LOCK WINDOW
  always @(posedge clk_div) begin
    div_error = $realtime - last_ref_edge;
    if (div_error > REF_PERIOD / 2.0)
      div_error = div_error - REF_PERIOD;
    inwin <= !force_out && ref_running && (div_error < WINDOW) && (div_error > -WINDOW);
  end

  // REGISTER ACCESS
  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_addr  = 4'h8;
  endtask

  task automatic write_n(input real n);
    int n_int, n_frac;
    n_int  = $floor(n);
    n_frac = $rtoi((n - n_int) * 1048576.0 + 0.5);
    write(4'h1, n_frac[15:0]);
    write(4'h2, {7'd0, n_int[4:0], n_frac[19:16]});
  endtask

  function automatic logic [15:0] status();
    return dut.read_status;
  endfunction

  function automatic bit refused_read();
    logic [15:0] word;
    word = dut.read_status;
    return word[10];
  endfunction

  // CHECKS THAT HOLD THROUGHOUT
  // lock never high with hold, mmd_rst one or two reference cycles, no unknown output
  real mmd_rst_rise;
  int  realigns = 0;
  int  counts = 0;
  int  searches = 0;
  int  loss_events = 0;

  always @(lock or hold) #0 check(!(lock === 1'b1 && hold === 1'b1), "lock high while hold is high");

  always @(posedge mmd_rst) begin
    mmd_rst_rise = $realtime;
    realigns++;
  end

  always @(negedge mmd_rst) if (realigns > 0) begin
    check($realtime - mmd_rst_rise > 0.9 * REF_PERIOD && $realtime - mmd_rst_rise < 2.1 * REF_PERIOD,
          $sformatf("mmd_rst pulse of %.1f ns", ($realtime - mmd_rst_rise) / 1000.0));
  end

  always @(posedge dut.counting) counts++;
  always @(posedge dut.lost_div) begin
    loss_events++;
    $display("reference loss flagged at %0t ps", $time);
  end
  always @(dut.state) if (dut.state == dut.SEARCH) searches++;

  always @(posedge clk_ref) if (rst_n)
    // Icarus reads $isunknown of a concatenation as unknown, so the bits are reduced instead
    check((^{reg_rdata, lock, fail, en_bias, en_reg, bank, hold, preset, mmd_rst, trim, p, pext}) !== 1'bx,
          $sformatf("unknown output: rdata %h lock %b fail %b bias %b reg %b bank %b hold %b preset %b mmd_rst %b trim %b p %b pext %b", reg_rdata, lock, fail, en_bias, en_reg, bank, hold, preset, mmd_rst, trim, p, pext));

  // The offset moves by at most one step a divided cycle while the loop is closed
  int  last_offset = 0;
  int  largest_jump = 0;

  always @(posedge clk_div) begin
    #2;
    if (!hold && (offset() - last_offset > largest_jump || last_offset - offset() > largest_jump))
      largest_jump = (offset() > last_offset) ? offset() - last_offset : last_offset - offset();
    last_offset = offset();
  end

  // SEQUENCES
  task automatic start(input real n);
    #1 rst_n = 1'b0;
    #(REF_PERIOD * 3);
    check(en_bias === 1'b0 && en_reg === 1'b0 && hold === 1'b1 && preset === 1'b1 && lock === 1'b0
          && mmd_rst === 1'b0 && fail === 1'b0, "outputs in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;
    if (n != 25.3) begin
      write_n(n);
    end
  endtask

  task automatic wait_lock(input int limit_us, output real at);
    real begun;
    begun = $realtime;
    at = -1.0;
    while ($realtime - begun < limit_us * 1.0e6) begin
      @(posedge clk_ref);
      if (lock === 1'b1) begin
        at = $realtime;
        return;
      end
    end
  endtask

  // nearest band to the search target by the model's own table
  function automatic int best_band(input real n);
    real target, best;
    int  code;
    target = 100.0 * n * 0.9975;
    best = 1.0e9;
    code = 0;
    for (int b = 0; b < 16; b++)
      if ((band_mhz(b) - target) ** 2 < best) begin
        best = (band_mhz(b) - target) ** 2;
        code = b;
      end
    return code;
  endfunction

  // the search count resolves about 10 MHz, so a neighbour within a count is also right
  task automatic check_band(input real n);
    real target;
    target = 100.0 * n * 0.9975;
    check($abs(band_mhz(bank) - target) <= $abs(band_mhz(best_band(n)) - target) + 10.0,
          $sformatf("band %0d chosen for N %.3f, nearest is %0d", bank, n, best_band(n)));
  endtask

  real bias_rise, reg_rise;

  always @(posedge en_bias) bias_rise = $realtime;
  always @(posedge en_reg) reg_rise = $realtime;

  // The search aims at N x 0.9975 with the spread on or off, and counts with the modulator at N
  always @(posedge dut.counting) begin
    #1;
    check(modulator_input() == dut.n_value && !dut.spread_running,
          $sformatf("modulator input %0d during a count, expected N", modulator_input()));
  end

  task automatic cold_start(input real n, output real lock_at);
    real released;
    start(n);
    released = $realtime;
    wait (en_reg === 1'b1);
    check($rtoi((reg_rise - bias_rise) / REF_PERIOD + 0.5) == 150,
          $sformatf("en_reg %.1f cycles after en_bias", (reg_rise - bias_rise) / REF_PERIOD));
    wait_lock(30, lock_at);
    check(lock_at > 0.0, "no lock within 30 us of the release");
    if (lock_at > 0.0)
      $display("N %.3f: band %0d, lock %.2f us after the release", n, bank, (lock_at - released) / 1.0e6);
    check(counts == 5, $sformatf("%0d counts in the search, expected 5", counts));
    check(realigns == 1, $sformatf("%0d realignments at closure, expected 1", realigns));
    check_band(n);
    check(fail === 1'b0, "fail after a cold start");
    check(offset() == 0, "offset not zero in lock with spread off");
  endtask

  // CASES
  initial begin
    string name;
    real   lock_at, relock_at, gap_end, last_edge, period_start, closed_at;
    int    tops, cycles, seen_bank, seen_offset, state_before, deepest, spread_early;
    bit    searched;

    if (!$value$plusargs("case=%s", name))
      name = "cold";

      if (name == "cold") begin
        cold_start(25.3, lock_at);
        repeat (2) @(posedge clk_ref);
        #1;
        check(status() == {4'd0, 1'b0, 1'b0, 4'd6, bank, 1'b0, 1'b1}, $sformatf("STATUS %h", status()));
        repeat (2000) @(posedge clk_ref);
        check(lock === 1'b1 && fail === 1'b0 && loss_events == 0,
              $sformatf("lock %b fail %b losses %0d after 20 us", lock, fail, loss_events));
      end

      else if (name == "band_ends") begin
        cold_start(24.8, lock_at);
        write_n(25.8);
        check(dut.state == dut.SEARCH && hold === 1'b1 && preset === 1'b1, "N write did not restart the search");
        counts = 0;
        wait_lock(30, lock_at);
        check(lock_at > 0.0 && counts == 5, "no relock after the write of 25.8");
        check_band(25.8);
        check(fail === 1'b0, "fail after the write of 25.8");
        write_n(24.8);
        counts = 0;
        wait_lock(30, lock_at);
        check(lock_at > 0.0 && counts == 5, "no relock after the write of 24.8");
        check_band(24.8);
        check(fail === 1'b0, "fail after the write of 24.8");
      end

      else if (name == "spread") begin
        cold_start(25.3, lock_at);
        // count divided cycles over two periods, from the top of the triangle to its second return
        write(4'h0, 16'h0001);
        wait (dut.spread_running);
        check(dut.state == dut.SPREAD, "spread running outside the SPREAD state");
        tops = 0;
        cycles = 0;
        deepest = 0;
        while (tops < 2) begin
          @(posedge clk_div);
          #2;
          cycles++;
          if (offset() > deepest)
            deepest = offset();
          if (offset() == 0)
            tops++;
        end
        $display("spread: %0d divided cycles in two periods, depth %0d of 2^-24 for a step of %0d, %.5f %% of N",
                 cycles, deepest, dut.profile.step_taken, 100.0 * deepest / 16.0 / dut.n_value);
        check(cycles == 4 * dut.SPREAD_HALF && cycles > 2 * 3170 && cycles < 2 * 3180,
              $sformatf("%0d divided cycles in two periods", cycles));
        check(deepest == depth() && deepest / 16.0 / dut.n_value > 0.00499 && deepest / 16.0 / dut.n_value < 0.00501,
              $sformatf("depth of the triangle %0d", deepest));
        check(largest_jump == dut.profile.step_taken, $sformatf("offset step %0d", largest_jump));
        // off near the bottom: the offset returns up the triangle and stops at the top
        while (offset() <= depth() - 20 * dut.profile.step_taken) @(posedge clk_div);
        write(4'h0, 16'h0000);
        @(negedge dut.spread_running);
        #1;
        check(offset() == 0, $sformatf("offset %0d when the spread stopped", offset()));
        repeat (3000) @(posedge clk_div);
        check(offset() == 0 && !dut.spread_running, "spread did not stop at the top");
        check(largest_jump == dut.profile.step_taken, $sformatf("offset step %0d with spread off", largest_jump));
        check(lock === 1'b1 && fail === 1'b0 && dut.state == dut.LOCKED, "lock lost with spread off");
      end

      else if (name == "noloss") begin
        // 100 000 locked reference cycles with the spread on and the divided edge wandering
        cold_start(25.02, lock_at);
        write(4'h0, 16'h0001);
        repeat (100000) @(posedge clk_ref);
        check(loss_events == 0, $sformatf("%0d reference losses in lock", loss_events));
        check(lock === 1'b1 && fail === 1'b0, "lock not held over 100 000 cycles");
      end

      else if (name == "dropout") begin
        cold_start(25.3, lock_at);
        write(4'h0, 16'h0001);
        repeat (1000) @(posedge clk_ref);
        seen_bank   = bank;
        searches    = 0;
        realigns    = 0;
        @(negedge clk_ref);
        last_edge = last_ref_edge;
        ref_running = 1'b0;
        fork
          begin
            // three divided cycles without an edge after two of synchroniser, counted from
            // the first missing edge
            wait (hold === 1'b1);
            $display("dropout: hold %.1f ns after the last reference edge", ($realtime - last_edge) / 1000.0);
            check($realtime - last_edge - REF_PERIOD < 50000.0,
                  $sformatf("hold rose %.1f ns after the first missing edge", ($realtime - last_edge - REF_PERIOD) / 1000.0));
            #1;
            check(lock === 1'b0, "lock high in the gap");
            // the freeze takes the flag on the next rising divided edge
            @(posedge clk_div);
            #100;
            seen_offset = offset();
          end
          #(200000.0 - 5000.0);
        join
        check(hold === 1'b1 && lock === 1'b0 && offset() == seen_offset, "hold, lock or the spread moved in the gap");
        ref_running = 1'b1;
        gap_end = $realtime;
        wait_lock(5, relock_at);
        check(relock_at > 0.0, "no relock after the dropout");
        if (relock_at > 0.0)
          $display("dropout: relock %.2f us after the reference returned", (relock_at - gap_end) / 1.0e6);
        check(relock_at - gap_end < 3.0e6, "relock takes longer than 3 us");
        check(searches == 0 && bank == seen_bank, "a new search after the dropout");
        check(realigns == 1, $sformatf("%0d realignments after the dropout", realigns));
        check(fail === 1'b0, "fail after the dropout");
        repeat (500) @(posedge clk_ref);
        check(dut.state == dut.SPREAD, "spread not running again after the dropout");
      end

      else if (name == "recover_write") begin
        // N written while the reference is lost with the spread on: the new search closes
        // with the spread off, and the spread waits for lock
        cold_start(25.3, lock_at);
        write(4'h0, 16'h0001);
        wait (dut.spread_running);
        repeat (300) @(posedge clk_div);
        counts = 0;
        gap(200000.0);
        wait (dut.state == dut.RECOVER);
        write_n(25.1);
        check(dut.state == dut.SEARCH || dut.state == dut.RECOVER, $sformatf("state %0d after the write", dut.state));
        check(dut.n_value == {5'd25, 20'd104858}, "N not taken in the recovery");
        wait (dut.state == dut.CLOSE);
        @(negedge preset);
        closed_at = $realtime;
        spread_early = 0;
        while (lock !== 1'b1 && $realtime - closed_at < 10.0e6) begin
          @(posedge clk_div);
          #2;
          if (dut.spread_running || modulator_input() != dut.n_value)
            spread_early++;
        end
        check(lock === 1'b1 && counts == 5, $sformatf("lock %b, %0d counts after the write", lock, counts));
        check(spread_early == 0, $sformatf("spread on in %0d divided cycles between closure and lock", spread_early));
        check_band(25.1);
        check(fail === 1'b0, "fail after the write in the recovery");
        wait_lock(1, lock_at);
        repeat (3) @(posedge clk_ref);
        check(dut.state == dut.SPREAD, "spread not on again after the lock");
      end

      else if (name == "search_dropout") begin
        start(25.3);
        wait (counts == 3);
        repeat (100) @(posedge clk_ref);
        gap(200000.0);
        counts = 0;
        wait (dut.state == dut.RECOVER);
        wait (dut.state == dut.SEARCH);
        @(posedge clk_ref);
        check(bank == 4'b1000, $sformatf("search resumed at %b, not at its first bit", bank));
        wait_lock(30, lock_at);
        check(lock_at > 0.0 && counts == 5, $sformatf("%0d counts after the dropout", counts));
        check_band(25.3);
        check(fail === 1'b0, "fail after a dropout in the search");
      end

      else if (name == "registers") begin
        cold_start(25.3, lock_at);
        repeat (2) @(posedge clk_ref);
        state_before = dut.state;
        write_n(26.0);
        check(refused_read(), "N of 26 not refused");
        check(dut.n_value == {5'd25, 20'd314573} && dut.state == state_before, "refused N changed the logic");
        write(4'h8, 16'h0400);
        check(!refused_read(), "refused not cleared");
        write_n(24.7);
        check(refused_read(), "N of 24.7 not refused");
        write(4'h8, 16'h0400);
        write(4'h5, 16'h1234);
        check(refused_read() && dut.state == state_before && lock === 1'b1, "unknown address not refused");
        write(4'h8, 16'h0400);
        // trim follows the band through the table
        write(4'h3, 16'hE4E4);
        write(4'h4, 16'h1B1B);
        @(posedge clk_ref);
        #1;
        check(trim == ((bank < 8) ? 2'((16'hE4E4 >> (2 * bank)) & 3) : 2'((16'h1B1B >> (2 * (bank - 8))) & 3)),
              $sformatf("trim %0d in band %0d", trim, bank));
        check(lock === 1'b1 && !refused_read(), "trim write disturbed the loop");
        // override to the same band: restart, no count, lock
        seen_bank = bank;
        counts = 0;
        write(4'h0, {10'd0, 4'(seen_bank), 2'b10});
        wait_lock(20, lock_at);
        check(lock_at > 0.0 && counts == 0 && bank == seen_bank && fail === 1'b0, "override to the chosen band");
        // override to a band out of reach: no lock and fail after the timeout
        write(4'h0, {10'd0, 4'd0, 2'b10});
        wait (mmd_rst === 1'b1);
        wait (mmd_rst === 1'b0);
        period_start = $realtime;
        wait (fail === 1'b1);
        check(($realtime - period_start) / REF_PERIOD > TIMEOUT - 2 && ($realtime - period_start) / REF_PERIOD < TIMEOUT + 2,
              $sformatf("fail %.0f cycles after closure", ($realtime - period_start) / REF_PERIOD));
        check(lock === 1'b0 && bank == 0, "override to band 0");
        // override off: a new search clears fail
        write(4'h0, 16'h0000);
        wait_lock(30, lock_at);
        check(lock_at > 0.0 && fail === 1'b0, "no lock after the override was cleared");
      end

      else if (name == "spread_restart") begin
        // an N write with the spread running: search at once with the offset cleared to zero,
        // relock, and the spread back on since spread_en is still set
        cold_start(25.3, lock_at);
        write(4'h0, 16'h0001);
        while (offset() <= depth() / 2) @(posedge clk_div);
        counts = 0;
        write_n(25.1);
        repeat (12) @(posedge clk_div);
        #2;
        check(dut.state == dut.SEARCH && !dut.want_spread && offset() == 0 && !dut.spread_running
              && modulator_input() == {5'd25, 20'd104858},
              $sformatf("state %0d, offset %0d after the write", dut.state, offset()));
        wait_lock(30, lock_at);
        check(lock_at > 0.0 && counts == 5 && fail === 1'b0, "no relock after the write with spread on");
        check_band(25.1);
        repeat (3) @(posedge clk_ref);
        check(dut.state == dut.SPREAD, "spread not on again after the relock");
        // an override write in the search restarts it and closes on the code
        write_n(25.3);
        repeat (100) @(posedge clk_ref);
        counts = 0;
        write(4'h0, {10'd0, 4'(best_band(25.3)), 2'b11});
        wait_lock(25, lock_at);
        check(lock_at > 0.0 && counts == 0 && bank == best_band(25.3) && fail === 1'b0,
              "override written during a search");
      end

      else if (name == "fifth") begin
        // Bands 24 MHz apart, band 8 5 MHz (0.51 counts) below the target and band 7 19 MHz above
        // it. A count reads within one of its true value, so band 8 never reads above 255.36 and
        // the binary steps end at 7, and the fifth count moves to 8.
        band_step = 24.0;
        band_top  = 100.0 * 25.3 * 0.9975 - 5.0 + 8 * band_step;
        start(25.3);
        wait (dut.state == dut.CLOSE);
        #1;
        check(bank == 8 && fail === 1'b0, $sformatf("band %0d after the fifth count, expected 8", bank));
        check(dut.last_fast && dut.pair_low == 7, "binary steps did not end at band 7");
      end

      else if (name == "unreachable") begin
        // every band 150 MHz fast: the search ends at band 15 with a count out of reach
        band_top = 2770.0;
        start(25.3);
        wait (dut.state == dut.CLOSE);
        #1;
        check(bank == 15 && fail === 1'b1, $sformatf("band %0d, fail %b at closure", bank, fail));
      end

      else if (name == "slip") begin
        // lock drops with no loss and no write: fail, and fail stays after relock
        cold_start(25.3, lock_at);
        // four samples outside, the sample flop and the sequencer's edge
        force_out = 1;
        repeat (8) @(posedge clk_ref);
        force_out = 0;
        #1;
        check(fail === 1'b1 && lock === 1'b0, "fail not raised by a lock drop");
        wait_lock(5, lock_at);
        check(lock_at > 0.0 && fail === 1'b1, "fail cleared by a relock");
      end

      else
        check(0, {"unknown case ", name});

    if (errors != 0)
      $fatal(1, "FAIL with %0d errors", errors);
    $display("PASS");
    $finish;
  end

endmodule
