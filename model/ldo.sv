// Regulator: VREG reaches its level a start-up time after en, once the bias is good.
`timescale 1ps / 1fs

module ldo_model (
  input  logic en,
  input  logic bias_ready,
  output logic ready,
  output real  vreg
);
  import model_params::*;

  logic enabled, settled;

  assign enabled = en && bias_ready;
  assign #(LDO_STARTUP_S * PS_PER_S) settled = enabled;
  assign ready = enabled && settled === 1'b1;

  // the oscillator's table was taken at the regulator's own output
  always @(ready)
    vreg = ready ? VCO_VREG_V : 0.0;

endmodule
