// Tri-state PFD: each input edge sets its flop, both set clear together after the reset delay.
`timescale 1ps / 1fs

module pfd_model (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic hold,
  output logic up,
  output logic dn
);
  import model_params::*;

  logic ref_set, div_set, both, reset, clear;

  // RESET PATH
  // The AND output reaches the flops PFD_PULSE_S after the later edge, so that is the width of
  // both pulses in lock. Edges that arrive while the reset is asserted are lost.
  assign both = ref_set && div_set;
  assign #(PFD_PULSE_S * PS_PER_S) reset = both;
  assign clear = reset === 1'b1 || hold === 1'b1;

  // FLOPS
  always @(posedge ref_clk or posedge clear)
    if (clear) ref_set <= 1'b0;
    else       ref_set <= 1'b1;

  always @(posedge div_clk or posedge clear)
    if (clear) div_set <= 1'b0;
    else       div_set <= 1'b1;

  // EDGE TO PUMP SWITCHING
  initial begin
    ref_set = 1'b0;
    div_set = 1'b0;
    up = 1'b0;
    dn = 1'b0;
  end

  always @(ref_set) up <= #(PFD_DELAY_S * PS_PER_S) ref_set;
  always @(div_set) dn <= #(PFD_DELAY_S * PS_PER_S) div_set;

endmodule
