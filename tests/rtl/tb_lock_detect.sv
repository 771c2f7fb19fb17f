// Self-checking testbench of the lock detector sequences.
`timescale 1ps / 1ps

module tb_lock_detect;

  localparam int PERIOD = 10000;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic enable  = 1'b0;
  logic hold    = 1'b0;
  logic preset  = 1'b0;
  logic inwin   = 1'b0;
  logic lock;

  lock_detect dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .enable(enable), .hold(hold),
    .preset(preset), .inwin(inwin), .lock(lock)
  );

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  int errors = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // UNKNOWN OUTPUT
  initial begin
    #1 rst_n = 1'b0;
    #1;
    forever begin
      check(!$isunknown(lock), "lock is unknown");
      @(lock);
      #0;
    end
  end

  // STIMULUS
  // Every task starts and ends at a falling edge, where inwin and the controls change,
  // so each rising edge takes exactly one sample.
  task automatic one_edge(input logic window, output logic lock_after);
    inwin = window;
    @(posedge clk_ref);
    #1 lock_after = lock;
    @(negedge clk_ref);
  endtask

  task automatic cycles(input int count, input logic window);
    logic ignored;
    repeat (count) one_edge(window, ignored);
  endtask

  // Edges until lock rises with inwin held at window, or -1 within limit
  task automatic cycles_until_lock(input logic window, input int limit, output int count);
    logic locked_now;
    count = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      one_edge(window, locked_now);
      if (locked_now) begin
        count = cycle;
        return;
      end
    end
  endtask

  task automatic cycles_until_unlock(input int limit, output int count);
    logic locked_now;
    count = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      one_edge(1'b0, locked_now);
      if (!locked_now) begin
        count = cycle;
        return;
      end
    end
  endtask

  initial begin
    int count;

    #(PERIOD * 3);
    check(lock === 1'b0, "lock not low in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;

    // OFF UNTIL ENABLED
    cycles(100, 1'b1);
    check(lock === 1'b0, "lock rose while disabled");

    // 32 IN-WINDOW SAMPLES
    // Lock rises on the edge after the 32nd in-window sample, the first sample being
    // taken on the first edge with enable high.
    enable = 1'b1;
    cycles_until_lock(1'b1, 100, count);
    check(count == 33, $sformatf("lock rose on edge %0d after enable, expected 33", count));

    // 4 OUT-OF-WINDOW SAMPLES
    cycles(3, 1'b0);
    check(lock === 1'b1, "lock dropped after 3 samples outside");
    cycles(1, 1'b1);
    cycles(3, 1'b0);
    check(lock === 1'b1, "lock dropped after 3 outside, 1 inside and 3 outside");
    cycles(1, 1'b1);
    cycles_until_unlock(10, count);
    check(count == 5, $sformatf("lock dropped on edge %0d, expected 5 (4 samples outside, then one edge)", count));

    // RUN BROKEN AT 31
    cycles(1, 1'b0);
    cycles(31, 1'b1);
    cycles(1, 1'b0);
    cycles(31, 1'b1);
    check(lock === 1'b0, "lock rose on two runs of 31 in-window samples");
    cycles(1, 1'b0);
    cycles_until_lock(1'b1, 100, count);
    check(count == 33, $sformatf("lock rose %0d edges after a sample outside, expected 33", count));

    // HOLD CLEARS AT ONCE
    check(lock === 1'b1, "lock not high before the hold case");
    #(PERIOD / 4);
    hold = 1'b1;
    #1;
    check(lock === 1'b0, "lock still high 1 ps after hold rose");
    @(negedge clk_ref);
    cycles(40, 1'b1);
    check(lock === 1'b0, "lock rose while hold was high");
    hold = 1'b0;
    cycles_until_lock(1'b1, 100, count);
    check(count == 33, $sformatf("after hold, lock rose on edge %0d, expected 33", count));

    // PRESET CLEARS AND RESTARTS THE COUNT
    check(lock === 1'b1, "lock not high before the preset case");
    preset = 1'b1;
    #1;
    check(lock === 1'b0, "lock still high 1 ps after preset rose");
    cycles(40, 1'b1);
    check(lock === 1'b0, "lock rose while preset was high");
    preset = 1'b0;
    cycles(20, 1'b1);
    preset = 1'b1;
    cycles(1, 1'b1);
    preset = 1'b0;
    cycles_until_lock(1'b1, 100, count);
    check(count == 33, $sformatf("a preset pulse left %0d edges to lock, expected 33", count));

    // DISABLE CLEARS
    check(lock === 1'b1, "lock not high before the enable case");
    enable = 1'b0;
    cycles(1, 1'b1);
    check(lock === 1'b0, "lock stayed high after enable fell");

    // ASYNCHRONOUS RESET
    enable = 1'b1;
    cycles_until_lock(1'b1, 100, count);
    check(count == 33, $sformatf("lock rose on edge %0d after enable again, expected 33", count));
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0, "reset did not clear lock at once");

    if (errors != 0)
      $fatal(1, "FAIL with %0d errors", errors);
    $display("PASS");
    $finish;
  end

endmodule
