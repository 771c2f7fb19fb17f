// Lock window: a reference cycle is in the window when up XOR dn lasted no longer than its width.
`timescale 1ps / 1fs

module lockwin_model (
  input  logic ref_clk,
  input  logic up,
  input  logic dn,
  input  logic bias_ready,
  output logic inwin
);
  import model_params::*;

  localparam real PERIOD_S = 1.0 / FREF_HZ;

  // SERVO
  // The window is right only a start-up time after the bias comes up, and again after the
  // reference returns from a gap, because its replica ramp is servoed to the reference period.
  real servo_start, last_ref;

  always @(posedge bias_ready)
    servo_start = $realtime / PS_PER_S;

  always @(posedge ref_clk) begin
    if ($realtime / PS_PER_S - last_ref > 1.5 * PERIOD_S && last_ref > 0.0)
      servo_start = $realtime / PS_PER_S;
    last_ref = $realtime / PS_PER_S;
  end

  // XOR WIDTH
  real width, xor_start;
  logic difference;

  assign difference = up !== dn;

  always @(difference)
    if (difference)
      xor_start = $realtime / PS_PER_S;
    else
      width = width + $realtime / PS_PER_S - xor_start;

  // RESULT
  // Each cycle is judged half a period after its reference edge, when its pulses are over, and
  // holds until the next. A cycle without pulses (PFD held) reads inside.
  initial begin
    inwin = 1'b0;
    width = 0.0;
    last_ref = 0.0;
    servo_start = 1.0;
  end

  always @(posedge ref_clk) begin
    #(0.5 * PERIOD_S * PS_PER_S);
    if (difference) begin
      width = width + $realtime / PS_PER_S - xor_start;
      xor_start = $realtime / PS_PER_S;
    end
    inwin = bias_ready && $realtime / PS_PER_S - servo_start >= LOCKWIN_STARTUP_S && width <= LOCKWIN_WINDOW_S;
    width = 0.0;
  end

endmodule
