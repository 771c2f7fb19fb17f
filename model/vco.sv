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

  // grid segment that holds v, the end segments reaching beyond the grid
  function int segment(input real v);
    int i;
    i = 0;
    while (i < VCO_POINTS - 2 && v > grid[i + 1]) i++;
    return i;
  endfunction

  // linear between grid points in segment i, held beyond the ends
  function real tuning_in(input int code, input real v, input int i);
    if (v <= grid[0]) return curve[code][0];
    if (v >= grid[VCO_POINTS - 1]) return curve[code][VCO_POINTS - 1];
    return curve[code][i] + (curve[code][i + 1] - curve[code][i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  function real tuning(input int code, input real v);
    return tuning_in(code, v, segment(v));
  endfunction

  function real gain_in(input int code, input real v, input int i);
    if (v <= grid[0] || v >= grid[VCO_POINTS - 1]) return 0.0;
    return (curve[code][i + 1] - curve[code][i]) / (grid[i + 1] - grid[i]);
  endfunction

  function real tap_current_in(input real v, input int i);
    if (v <= grid[0]) return tap[0];
    if (v >= grid[VCO_POINTS - 1]) return tap[VCO_POINTS - 1];
    return tap[i] + (tap[i + 1] - tap[i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  // STATE
  // Between updates f(t) = f0 + kvco (vtune(t) - v0), with vtune(t) the filter's own trajectory,
  // so the phase is integrated in closed form.
  real t_phase;
  real t0, c0, c1, a1, l1, a2, l2;
  real v0, f0, kvco;
  real decay1, decay2;    // exponentials of the two modes at t_phase, taken once an update
  real done_target;
  int  generation, wake;
  logic [3:0] band_used;
  real  vreg_used, target_used;
  logic running, valid_used, sample_used;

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
    band_used = 4'bx;
    running = 1'bx;
    valid_used = 1'bx;
    sample_used = 1'bx;
    decay1 = 1.0;
    decay2 = 1.0;
  end

  function real path_value(input real h, input real mode1, input real mode2);
    return c0 + c1 * (t_phase + h - t0) + a1 * decay1 * mode1 + a2 * decay2 * mode2;
  endfunction

  // cycles gained from t_phase over h seconds, mode1 and mode2 being exp(l1 h) and exp(l2 h)
  function real advance(input real h, input real mode1, input real mode2);
    real integral;
    integral = c0 * h + 0.5 * c1 * h * (h + 2.0 * (t_phase - t0))
             + a1 / l1 * decay1 * (mode1 - 1.0) + a2 / l2 * decay2 * (mode2 - 1.0);
    return f0 * h + kvco * (integral - v0 * h);
  endfunction

  // seconds from t_phase until the phase has gained cycles, by Newton's method
  function real time_to(input real cycles);
    real h, error, rate, mode1, mode2;
    h = cycles / f0;
    for (int i = 0; i < 50; i++) begin
      mode1 = $exp(l1 * h);
      mode2 = $exp(l2 * h);
      error = advance(h, mode1, mode2) - cycles;
      if (error < 1e-10 && error > -1e-10)
        return h;
      rate = f0 + kvco * (path_value(h, mode1, mode2) - v0);
      if (rate <= 0.0)
        return -1.0;
      h = h - error / rate;
    end
    $fatal(1, "vco_model: no convergence to a phase target");
    return -1.0;
  endfunction

  // UPDATE
  task update();
    real now, h, load;
    int point;

    now = $realtime / PS_PER_S;
    if (now == t_phase && t0 == path_t0 && c0 == path_c0 && c1 == path_c1 && a1 == path_a1 && l1 == path_l1
        && a2 == path_a2 && l2 == path_l2 && band == band_used && vreg == vreg_used && vreg_ready == running
        && target == target_used && target_valid == valid_used && sample == sample_used)
      return;
    if (now > t_phase) begin
      h = now - t_phase;
      phase = phase + advance(h, $exp(l1 * h), $exp(l2 * h));
    end
    t_phase = now;

    t0 = path_t0; c0 = path_c0; c1 = path_c1; a1 = path_a1; l1 = path_l1; a2 = path_a2; l2 = path_l2;
    decay1 = $exp(l1 * (now - t0));
    decay2 = $exp(l2 * (now - t0));
    band_used = band;
    vreg_used = vreg;
    running = vreg_ready;
    target_used = target;
    valid_used = target_valid;
    sample_used = sample;

    // at the filter's own update time its node value is taken as it is, so the tap current
    // and the filter agree exactly and the exchange between them ends
    v0 = now == path_t0 ? vtune : path_value(0.0, 1.0, 1.0);
    point = segment(v0);
    if (running) begin
      f0 = tuning_in(band, v0, point) + VCO_PUSHING_HZ_PER_V * (vreg - VCO_VREG_V);
      kvco = gain_in(band, v0, point);
    end else begin
      f0 = 0.0;
      kvco = 0.0;
    end
    freq = f0;
    // The filter takes the tap current as constant between its updates. Passing on changes under
    // 2 nA (2 mV of vtune) would only double the updates; 2 nA moves the phase by 0.3 ps.
    load = tap_current_in(v0, point);
    if (load - itap > 2e-9 || itap - load > 2e-9)
      itap = load;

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
