// Bias block: vmid and the currents are good a start-up time after en rises.
`timescale 1ps / 1fs

module bias_model (
  input  logic en,
  output logic ready,
  output real  vmid
);
  import model_params::*;

  // an inertial delay, so an enable shorter than the start-up never reads as ready
  logic settled;

  assign #(BIAS_STARTUP_S * PS_PER_S) settled = en;
  assign ready = en && settled === 1'b1;

  always @(ready)
    vmid = ready ? VMID_V : 0.0;

endmodule
