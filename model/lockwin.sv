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
  // The state in force since the last change is integrated first, so two changes in one time
  // step add nothing whatever order they arrive in.
  real  width, xor_since;
  logic xor_state;

  always @(up, dn) begin
    if (xor_state)
      width = width + $realtime / PS_PER_S - xor_since;
    xor_state = up !== dn;
    xor_since = $realtime / PS_PER_S;
  end

  // RESULT
  // Each cycle is judged half a period after its reference edge, when its pulses are over, and
  // holds until the next. A cycle without pulses (PFD held) reads inside.
  initial begin
    inwin = 1'b0;
    width = 0.0;
    xor_state = 1'b0;
    xor_since = 0.0;
    last_ref = 0.0;
    servo_start = 1.0;
  end

  always @(posedge ref_clk) begin
    #(0.5 * PERIOD_S * PS_PER_S);
    if (xor_state)
      width = width + $realtime / PS_PER_S - xor_since;
    xor_since = $realtime / PS_PER_S;
    inwin = bias_ready && $realtime / PS_PER_S - servo_start >= LOCKWIN_STARTUP_S && width <= LOCKWIN_WINDOW_S;
    width = 0.0;
  end

endmodule
