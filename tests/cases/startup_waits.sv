// Sequencer parameters in the form the start-up bench reads.
module startup_waits #(
  parameter int BIAS_WAIT     = 37,    // clk_ref cycles from en_bias to en_reg
  parameter int VREG_WAIT     = 250,
  parameter int SETTLE_CYCLES = 12,    // wait after each bank change before a count
  parameter int REACH_COUNTS  = 4,
  parameter int COUNT_CYCLES  = 128
) (
  input  logic clk,
  output logic done
);
  localparam int SETTLE_CYCLES_COPY = 99;
  assign done = clk;
endmodule
