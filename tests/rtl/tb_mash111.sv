// Self-checking testbench of the MASH 1-1-1 modulator, run once per N.
`timescale 1ps / 1ps

module tb_mash111;

  localparam int PERIOD = 10000;

  logic        clk_div = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int;
  logic [19:0] n_frac;
  logic [3:0]  p;
  logic        pext;

  mash111 dut (.clk_div(clk_div), .rst_n(rst_n), .n_int(n_int), .n_frac(n_frac), .p(p), .pext(pext));

  always #(PERIOD / 2) clk_div = ~clk_div;

  int errors = 0;
  int cycles;
  int trace;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic int ratio_of(input logic [3:0] code, input logic extended);
    return extended ? 8 + int'(code[2:0]) : 16 + int'(code);
  endfunction

  // UNKNOWN OUTPUTS
  // An initialised variable makes no edge at time zero, so reset is asserted at 1 ps.
  // Icarus 13 reports a concatenation of known bits as unknown, so each output is tested alone.
  initial begin
    #1 rst_n = 1'b0;
    #1;
    forever begin
      check(!$isunknown(p) && !$isunknown(pext), $sformatf("p or pext is unknown (%b %b)", p, pext));
      @(p or pext);
      #0;
    end
  end

  // SEQUENCE
  task automatic run_sequence(input int count, input int file, output real mean);
    longint total = 0;
    int ratio;
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk_div);
      #(PERIOD / 4);
      ratio = ratio_of(p, pext);
      check(p == 4'(ratio - 16), "p is not ratio - 16 modulo 16");
      if (ratio > 8 && ratio < 31)
        check(ratio - int'(n_int) >= -3 && ratio - int'(n_int) <= 4,
              $sformatf("y %0d outside -3 to 4", ratio - int'(n_int)));
      if (file != 0)
        $fdisplay(file, "%0d", ratio);
      total += ratio;
    end
    mean = real'(total) / count;
  endtask

  initial begin
    int value;
    real mean, target;
    string path;

    n_int  = 5'd25;
    n_frac = 20'd314573;
    cycles = 65536;
    if ($value$plusargs("n_int=%d", value)) n_int = value[4:0];
    if ($value$plusargs("n_frac=%d", value)) n_frac = value[19:0];
    void'($value$plusargs("cycles=%d", cycles));
    trace = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0)
        $fatal(1, "cannot open %s", path);
    end
    target = n_int + n_frac / 1048576.0;

    // RESET VALUES
    #(PERIOD * 3 + PERIOD / 4);
    check(p == 4'd9 && pext == 1'b0, $sformatf("reset code p %0d pext %0d, expected 9 and 0", p, pext));

    // LONG RUN
    @(negedge clk_div);
    rst_n = 1'b1;
    run_sequence(cycles, trace, mean);
    if (trace != 0)
      $fclose(trace);
    $display("mean ratio %.7f for N %.7f over %0d cycles", mean, target, cycles);
    check(mean - target < 1e-4 && target - mean < 1e-4, "mean ratio misses N by 1e-4 or more");

    // RESET WITHOUT A CLOCK EDGE
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    check(p == 4'd9 && pext == 1'b0, "asynchronous reset did not restore the reset code");
    @(negedge clk_div);
    rst_n = 1'b1;
    run_sequence(64, 0, mean);

    if (errors != 0)
      $fatal(1, "FAIL with %0d errors", errors);
    $display("PASS");
    $finish;
  end

endmodule
