// Reset and start-up test of the logic that runs in the transistor loop.
`timescale 1ps / 1ps

module tb_loop_logic;

  localparam int REF_PERIOD = 10000;

  logic clk_ref = 1'b0;
  logic clk_div = 1'b0;
  logic rst_n;
  logic inwin   = 1'b1;
  wire  [5:0] outputs;

  loop_logic dut (.inputs({clk_ref, clk_div, rst_n, inwin}), .outputs(outputs));

  wire [3:0] p    = outputs[5:2];
  wire       pext = outputs[1];
  wire       lock = outputs[0];

  // The divided clock runs 1.3 ns off the reference so the two domains are seen apart.
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;
  initial begin
    #1300;
    forever #(REF_PERIOD / 2) clk_div = ~clk_div;
  end

  int errors = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  initial begin
    #1 rst_n = 1'b0;
    #1;
    forever begin
      check(!$isunknown(p) && !$isunknown(pext) && !$isunknown(lock),
            $sformatf("unknown output %b", outputs));
      @(outputs);
      #0;
    end
  end

  // Reference edges from the reset release to lock
  int ref_edges = 0;
  int lock_edge = -1;

  always @(posedge clk_ref) begin
    if (rst_n === 1'b1)
      ref_edges <= ref_edges + 1;
  end

  always @(posedge lock) begin
    if (lock_edge < 0)
      lock_edge = ref_edges;
  end

  initial begin
    int edges;
    longint total;
    int n_int, n_frac;
    real mean;

    edges  = 0;
    total  = 0;
    n_int  = 25;
    n_frac = 314573;
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("n_frac=%d", n_frac));

    // RESET CODE
    #(REF_PERIOD * 4);
    check(p == 4'd9 && pext == 1'b0 && lock == 1'b0, $sformatf("reset outputs %b", outputs));

    // RELEASE AWAY FROM BOTH CLOCKS
    #(REF_PERIOD / 4 - (REF_PERIOD * 4) % REF_PERIOD);
    rst_n = 1'b1;

    // FIRST CODES AND LOCK
    // Two divided edges pass the reset through its synchroniser and the third loads
    // the first modulator code, which has y = 0.
    repeat (3) @(posedge clk_div);
    #(REF_PERIOD / 4);
    check(p == 4'(n_int - 16) && pext == 1'b0, $sformatf("first code %b, expected N_int - 16", outputs));

    repeat (4096) begin
      @(posedge clk_div);
      #(REF_PERIOD / 4);
      total += pext ? 8 + p[2:0] : 16 + p;
      edges++;
    end
    mean = real'(total) / edges;
    $display("mean ratio %.5f over %0d cycles, lock on reference edge %0d", mean, edges, lock_edge);
    check(mean - (n_int + n_frac / 1048576.0) < 1e-3 && (n_int + n_frac / 1048576.0) - mean < 1e-3,
          "mean ratio misses N set by the plusargs");
    // two edges of reset synchroniser, then 32 samples and one edge
    check(lock_edge == 35, $sformatf("lock rose on reference edge %0d after reset, expected 35", lock_edge));

    // RESET AGAIN
    rst_n = 1'b0;
    #1;
    check(p == 4'd9 && pext == 1'b0 && lock == 1'b0, "reset did not restore the outputs at once");

    if (errors != 0)
      $fatal(1, "FAIL with %0d errors", errors);
    $display("PASS");
    $finish;
  end

endmodule
