// Logic that runs inside the transistor loop benches through ngspice's d_cosim.
`timescale 1ps / 1ps

module loop_logic (
  input  wire [3:0] inputs,    // clk_ref, clk_div, rst_n, inwin
  output wire [5:0] outputs    // p[3:0], pext, lock
);

  wire clk_ref = inputs[3];
  wire clk_div = inputs[2];
  wire rst_n   = inputs[1];
  wire inwin   = inputs[0];

  // N FROM THE COMMAND LINE
  // d_cosim passes its sim_args after the vvp file, so +n_int= and +n_frac= set N.
  logic [4:0]  n_int;
  logic [19:0] n_frac;

  initial begin
    integer value;

    n_int  = 5'd25;
    n_frac = 20'd314573;
    if ($value$plusargs("n_int=%d", value)) begin
      if (value < 8 || value > 31)
        $fatal(1, "loop_logic: +n_int must lie in 8 to 31, got %0d", value);
      n_int = value[4:0];
    end
    if ($value$plusargs("n_frac=%d", value)) begin
      if (value < 0 || value >= (1 << 20))
        $fatal(1, "loop_logic: +n_frac must lie in 0 to 2^20 - 1, got %0d", value);
      n_frac = value[19:0];
    end
    $display("loop_logic: N is %0d + %0d / 2^20", n_int, n_frac);
  end

  // RESETS
  logic rst_div_n, rst_ref_n;

  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));
  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // MODULATOR
  logic [3:0] p;
  logic       pext;

  mash111 modulator (
    .clk_div (clk_div),
    .rst_n   (rst_div_n),
    .n_int   (n_int),
    .n_frac  (n_frac),
    .p       (p),
    .pext    (pext)
  );

  // LOCK DETECTOR
  // The loop benches start closed from preset codes, so counting starts with the reset release.
  logic lock;

  lock_detect lock_detector (
    .clk_ref (clk_ref),
    .rst_n   (rst_ref_n),
    .enable  (1'b1),
    .hold    (1'b0),
    .preset  (1'b0),
    .inwin   (inwin),
    .lock    (lock)
  );

  assign outputs = {p, pext, lock};

endmodule
