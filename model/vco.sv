// Oscillator in the phase domain: f(band, vtune) from the table, pushing by VREG, tap current.
`timescale 1ps / 1fs

module vco_model #(
  parameter real LONGEST_S = 1e-6    // no wake-up further ahead; the filter updates sooner
) (
  input  logic [3:0] band,
  input  logic       vreg_ready,
  input  real        vreg,
  input  real        vtune,
  input  real        path_t0,        // vtune trajectory from the filter
  input  real        path_c0,
  input  real        path_c1,
  input  real        path_a1,
  input  real        path_l1,
  input  real        path_a2,
  input  real        path_l2,
  input  int         path_updates,
  input  real        target,         // phase the divider waits for, in cycles
  input  logic       target_valid,
  input  logic       sample,         // a toggle brings phase up to the present
  output real        phase,          // cycles, at the last update
  output real        freq,
  output real        itap,           // drawn from vtune by the tap dividers
  output int         reached,        // targets reached so far
  output int         updates
);
  import model_params::*;

  // TABLES
  real grid [VCO_POINTS];
  real curve [16][VCO_POINTS];
  real tap [VCO_POINTS];

  initial begin
    for (int i = 0; i < VCO_POINTS; i++) begin
      grid[i] = vco_vtune_v(i);
      tap[i] = vco_tap_current_a(i);
      for (int code = 0; code < 16; code++)
        curve[code][i] = vco_freq_hz(code, i);
    end
  end

  function automatic int segment(input real v);
    int i;
    i = 0;
    while (i < VCO_POINTS - 2 && v > grid[i + 1]) i++;
    return i;
  endfunction

  // linear between grid points, held beyond the ends
  function automatic real tuning(input int code, input real v);
    int i;
    if (v <= grid[0]) return curve[code][0];
    if (v >= grid[VCO_POINTS - 1]) return curve[code][VCO_POINTS - 1];
    i = segment(v);
    return curve[code][i] + (curve[code][i + 1] - curve[code][i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  function automatic real gain(input int code, input real v);
    int i;
    if (v <= grid[0] || v >= grid[VCO_POINTS - 1]) return 0.0;
    i = segment(v);
    return (curve[code][i + 1] - curve[code][i]) / (grid[i + 1] - grid[i]);
  endfunction

  function automatic real tap_current(input real v);
    int i;
    if (v <= grid[0]) return tap[0];
    if (v >= grid[VCO_POINTS - 1]) return tap[VCO_POINTS - 1];
    i = segment(v);
    return tap[i] + (tap[i + 1] - tap[i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  // STATE
  // Between updates f(t) = f0 + kvco (vtune(t) - v0), with vtune(t) the filter's own trajectory,
  // so the phase is integrated in closed form.
  real t_phase;
  real t0, c0, c1, a1, l1, a2, l2;
  real v0, f0, kvco;
  real done_target;
  int  generation, wake;

  initial begin
    phase = 0.0;
    t_phase = 0.0;
    t0 = 0.0; c0 = 0.0; c1 = 0.0; a1 = 0.0; l1 = -1.0; a2 = 0.0; l2 = -1.0;
    v0 = 0.0;
    f0 = 0.0;
    kvco = 0.0;
    freq = 0.0;
    itap = 0.0;
    reached = 0;
    updates = 0;
    done_target = -1.0;
    generation = 0;
  end

  function automatic real path_value(input real t);
    return c0 + c1 * (t - t0) + a1 * $exp(l1 * (t - t0)) + a2 * $exp(l2 * (t - t0));
  endfunction

  function automatic real path_integral(input real ta, input real tb);
    return c0 * (tb - ta) + 0.5 * c1 * ((tb - t0) * (tb - t0) - (ta - t0) * (ta - t0))
         + a1 / l1 * ($exp(l1 * (tb - t0)) - $exp(l1 * (ta - t0)))
         + a2 / l2 * ($exp(l2 * (tb - t0)) - $exp(l2 * (ta - t0)));
  endfunction

  // cycles gained from t_phase over h seconds
  function automatic real advance(input real h);
    return f0 * h + kvco * (path_integral(t_phase, t_phase + h) - v0 * h);
  endfunction

  // seconds from t_phase until the phase has gained cycles, by Newton's method
  function automatic real time_to(input real cycles);
    real h, error, rate;
    h = cycles / f0;
    for (int i = 0; i < 50; i++) begin
      error = advance(h) - cycles;
      rate = f0 + kvco * (path_value(t_phase + h) - v0);
      if (rate <= 0.0)
        return -1.0;
      h = h - error / rate;
      if (error < 1e-10 && error > -1e-10)
        return h;
    end
    $fatal(1, "vco_model: no convergence to a phase target");
    return -1.0;
  endfunction

  // UPDATE
  task automatic update();
    real now, h;

    now = $realtime / PS_PER_S;
    if (now > t_phase)
      phase = phase + advance(now - t_phase);
    t_phase = now;

    t0 = path_t0; c0 = path_c0; c1 = path_c1; a1 = path_a1; l1 = path_l1; a2 = path_a2; l2 = path_l2;
    // at the filter's own update time its node value is taken as it is, so the tap current
    // and the filter agree exactly and the exchange between them ends
    v0 = now == path_t0 ? vtune : path_value(now);
    if (vreg_ready) begin
      f0 = tuning(band, v0) + VCO_PUSHING_HZ_PER_V * (vreg - VCO_VREG_V);
      kvco = gain(band, v0);
    end else begin
      f0 = 0.0;
      kvco = 0.0;
    end
    freq = f0;
    itap = tap_current(v0);

    generation = generation + 1;
    if (target_valid === 1'b1 && target != done_target) begin
      if (phase >= target - 1e-5) begin
        if (phase > target + 1e-3)
          $error("vco_model: phase %f passed the target %f unseen", phase, target);
        done_target = target;
        reached = reached + 1;
      end else if (f0 > 0.0) begin
        h = time_to(target - phase);
        if (h >= 0.0 && h < LONGEST_S)
          wake <= #(h * PS_PER_S) generation;
      end
    end
    updates = updates + 1;
  endtask

  always @(band, vreg, vreg_ready, path_updates, target, target_valid, sample)
    update();

  always @(wake)
    if (wake == generation)
      update();

endmodule
