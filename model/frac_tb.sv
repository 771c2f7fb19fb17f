// Locked model loop without the control logic, run long on a ratio sequence for its fractional spurs.
`timescale 1ps / 1fs

module frac_tb;
  import model_params::*;

  localparam real PERIOD_PS = 1e12 / FREF_HZ;

  // SETTINGS
  int    band, trim_code, settle, cycles, count;
  real   vstart, first;
  string ratio_file;
  int    ratios [$];
  bit    configured;

  initial begin
    int file, value;

    if (!$value$plusargs("band=%d", band) || !$value$plusargs("vstart=%f", vstart)
        || !$value$plusargs("settle=%d", settle) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("ratios=%s", ratio_file))
      $fatal(1, "frac_tb: +band, +vstart, +settle, +cycles and +ratios are all needed");
    trim_code = trim_table(band);
    file = $fopen(ratio_file, "r");
    if (file == 0)
      $fatal(1, "frac_tb: cannot open %s", ratio_file);
    while ($fscanf(file, "%d", value) == 1) begin
      if (value < 9 || value > 31)
        $fatal(1, "frac_tb: ratio %0d is outside 9 to 31", value);
      ratios.push_back(value);
    end
    $fclose(file);
    if (ratios.size() < settle + cycles + 4)
      $fatal(1, "frac_tb: %0d ratios are too few for %0d cycles", ratios.size(), settle + cycles + 4);
    configured = 1'b1;
  end

  // a run that stops making edges ends here
  initial begin
    wait (configured);
    #(20e-6 * PS_PER_S + (settle + cycles) * 2 * PERIOD_PS);
    $fatal(1, "frac_tb: the run did not finish");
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
  function automatic void set_code(input int ratio);
    p = ratio >= 16 ? 4'(ratio - 16) : 4'(ratio - 8);
    pext = ratio < 16;
  endfunction

  // only the edges after the settling cycles are printed
  always @(posedge clk_div) begin
    divided = divided + 1;
    set_code(ratios[divided]);
    if (divided > settle)
      $display("div %0d %.3f", divided, $realtime);
  end

  // REFERENCE
  // Edge 0 releases the divider and the filter, the PFD half a period later.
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
      #(first + count * PERIOD_PS - $realtime);
      clk_ref = 1'b1;
      if (count == 0) begin
        mmd_rst = 1'b0;
        preload = 1'b0;
      end
      #(PERIOD_PS / 2);
      clk_ref = 1'b0;
      hold = 1'b0;
    end
    $display("frac_tb: done, vtune %.6f V, frequency %.6f MHz", vtune, freq / 1e6);
    $finish;
  end

endmodule
