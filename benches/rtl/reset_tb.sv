// Reset test of the control logic: outputs after reset with the inputs unknown, then known.
`timescale 1ps / 1ps

module reset_tb;

  logic        clk_ref, clk_div, rst_n, reg_we, inwin;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  wire  [15:0] reg_rdata;
  wire         lock, fail, en_bias, en_reg, hold, preset, mmd_rst, pext;
  wire  [3:0]  bank, p;
  wire  [1:0]  trim;

  sscg_ctrl dut (.*);

  // One line an output: phase, name, unknown bits. Bits are tested one at a time because
  // Icarus reads $isunknown of a concatenation as unknown.
  int total = 0;

  task automatic report(input string phase, input string name, input logic [15:0] value, input int width);
    int unknown;
    unknown = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        unknown++;
    total += unknown;
    $display("unknown %s %s %0d", phase, name, unknown);
  endtask

  task automatic report_all(input string phase);
    report(phase, "reg_rdata", reg_rdata, 16);
    report(phase, "lock", 16'(lock), 1);
    report(phase, "fail", 16'(fail), 1);
    report(phase, "en_bias", 16'(en_bias), 1);
    report(phase, "en_reg", 16'(en_reg), 1);
    report(phase, "bank", 16'(bank), 4);
    report(phase, "hold", 16'(hold), 1);
    report(phase, "preset", 16'(preset), 1);
    report(phase, "mmd_rst", 16'(mmd_rst), 1);
    report(phase, "trim", 16'(trim), 2);
    report(phase, "p", 16'(p), 4);
    report(phase, "pext", 16'(pext), 1);
  endtask

  initial begin
    // RESET WITH EVERY OTHER INPUT UNKNOWN
    #1000 rst_n = 1'b0;
    #1000 report_all("unknown_inputs");

    // RESET WITH KNOWN INPUTS AND RUNNING CLOCKS
    clk_ref   = 1'b0;
    clk_div   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 4'h8;
    reg_wdata = 16'h0000;
    inwin     = 1'b0;
    fork
      repeat (20) #5000 clk_ref = !clk_ref;
      begin
        #1300;
        repeat (20) #5000 clk_div = !clk_div;
      end
    join
    report_all("known_inputs");

    // FIRST CYCLES AFTER THE RELEASE
    rst_n = 1'b1;
    fork
      repeat (20) #5000 clk_ref = !clk_ref;
      begin
        #1300;
        repeat (20) #5000 clk_div = !clk_div;
      end
    join
    report_all("released");

    $display("total %0d", total);
    $finish;
  end

endmodule
