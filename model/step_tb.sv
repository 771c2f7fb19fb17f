// Locked model loop without the control logic: a ratio sequence from a file and a reference phase step.
`timescale 1ps / 1fs

module step_tb;
  import model_params::*;

  localparam real PERIOD_PS = 1e12 / FREF_HZ;

  // SETTINGS
  int    band, trim_code, settle, cycles, count, open_cycles;
  real   vstart, step_s, first, shift_s;
  string ratio_file;
  int    ratios [$];
  bit    configured;

  initial begin
    int file, value;

    if (!$value$plusargs("band=%d", band) || !$value$plusargs("vstart=%f", vstart)
        || !$value$plusargs("step_s=%f", step_s) || !$value$plusargs("settle=%d", settle)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("ratios=%s", ratio_file))
      $fatal(1, "step_tb: +band, +vstart, +step_s, +settle, +cycles and +ratios are all needed");
    if (!$value$plusargs("trim=%d", trim_code))
      trim_code = trim_table(band);
    if (!$value$plusargs("open=%d", open_cycles))
      open_cycles = 0;
    if (!$value$plusargs("shift_s=%f", shift_s))
      shift_s = 0.0;
    file = $fopen(ratio_file, "r");
    if (file == 0)
      $fatal(1, "step_tb: cannot open %s", ratio_file);
    while ($fscanf(file, "%d", value) == 1) begin
      if (value < 9 || value > 31)
        $fatal(1, "step_tb: ratio %0d is outside 9 to 31", value);
      ratios.push_back(value);
    end
    $fclose(file);
    if (ratios.size() < settle + cycles + 4)
      $fatal(1, "step_tb: %0d ratios are too few for %0d cycles", ratios.size(), settle + cycles + 4);
    configured = 1'b1;
  end

  // a run that stops making edges ends here
  initial begin
    wait (configured);
    #(20e-6 * PS_PER_S + (settle + cycles) * 2 * PERIOD_PS);
    $fatal(1, "step_tb: the run did not finish");
  end

  // LOOP
  logic       clk_ref, hold, mmd_rst, preload, clk_div, inwin, up, dn;
  logic [3:0] p;
  logic       pext;
  real        vtune, freq;
  int         divided;

  loop_model loop (
    .clk_ref(clk_ref), .en_bias(1'b1), .en_reg(1'b1), .bank(band[3:0]), .hold(hold), .preset(1'b0),
    .mmd_rst(mmd_rst), .trim(trim_code[1:0]), .p(p), .pext(pext), .preload(preload),
    .vpreload(vstart), .clk_div(clk_div), .inwin(inwin), .vtune(vtune), .freq(freq), .up(up), .dn(dn)
  );

  // DIVIDER CODE
  // the code of divided cycle k is set on the clk_div edge that starts it
  function automatic void set_code(input int ratio);
    p = ratio >= 16 ? 4'(ratio - 16) : 4'(ratio - 8);
    pext = ratio < 16;
  endfunction

  always @(posedge clk_div) begin
    divided = divided + 1;
    set_code(ratios[divided]);
    $display("div %.3f", $realtime);
  end

  // REFERENCE
  // Edge 0 releases the divider, every later edge comes shift_s late, and edge settle and every later
  // one step_s later still. The PFD is released half a period after edge open.
  initial begin
    clk_ref = 1'b0;
    hold = 1'b1;
    mmd_rst = 1'b1;
    preload = 1'b1;
    divided = 0;
    wait (configured);
    set_code(ratios[0]);
    wait (loop.vreg_ready === 1'b1);
    first = PERIOD_PS * ($ceil($realtime / PERIOD_PS) + 10);

    for (count = 0; count <= settle + cycles; count++) begin
      #(first + count * PERIOD_PS + (count >= 1 ? shift_s * PS_PER_S : 0.0)
        + (count >= settle ? step_s * PS_PER_S : 0.0) - $realtime);
      clk_ref = 1'b1;
      $display("ref %.3f", $realtime);
      if (count == 0) begin
        mmd_rst = 1'b0;
        preload = 1'b0;
      end
      #(PERIOD_PS / 2);
      clk_ref = 1'b0;
      if (count == open_cycles)
        hold = 1'b0;
    end
    $display("step_tb: done, vtune %.6f V, frequency %.6f MHz", vtune, freq / 1e6);
    $finish;
  end

endmodule
