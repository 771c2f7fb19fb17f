// Loop filter: R1 C1 and C2 at the pump output, R3 into C3 and the oscillator's load on vtune.
`timescale 1ps / 1fs

module lpf_model #(
  parameter real REFRESH_S = 10e-9    // an update at least this often, for the tap current and the oscillator
) (
  input  real  iin,       // pump current into the output node
  input  real  iload,     // current drawn from vtune by the oscillator
  input  logic tie,       // pump preset holds the output node
  input  real  vtie,
  input  logic preload,   // bench start: every node at vpreload
  input  real  vpreload,
  output real  vout,
  output real  vtune,
  // vtune(t) = c0 + c1 (t - t0) + a1 exp(l1 (t - t0)) + a2 exp(l2 (t - t0)) until the next update
  output real  path_t0,
  output real  path_c0,
  output real  path_c1,
  output real  path_a1,
  output real  path_l1,
  output real  path_a2,
  output real  path_l2,
  output int   updates
);
  import model_params::*;

  localparam real C3T = LPF_C3_F + VTUNE_LOAD_F;

  // STATE
  // x[0] across C1, x[1] at the pump output (C2), x[2] vtune (C3 and the oscillator)
  real x [3];
  real t_state;
  real i_pump, i_tap, v_held;
  logic held;

  // MODES
  // dx/dt = A x + b with one zero eigenvalue (the total charge) and two real negative ones, the
  // roots of R1 C1 C2 R3 C3 s^2 + (R3 C3 (C1 + C2) + R1 C1 (C2 + C3)) s + C1 + C2 + C3.
  real lambda [3];
  real v [3][3];      // right eigenvectors in columns
  real w [3][3];      // inverse of v, rows give the modal coordinates

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real a_entry(input int row, input int column);
    real g1, g3;
    g1 = 1.0 / LPF_R1_OHM;
    g3 = 1.0 / LPF_R3_OHM;
    case ({row[1:0], column[1:0]})
      4'b0000: return -g1 / LPF_C1_F;
      4'b0001: return g1 / LPF_C1_F;
      4'b0100: return g1 / LPF_C2_F;
      4'b0101: return -(g1 + g3) / LPF_C2_F;
      4'b0110: return g3 / LPF_C2_F;
      4'b1001: return g3 / C3T;
      4'b1010: return -g3 / C3T;
      default: return 0.0;
    endcase
  endfunction

  initial begin
    real a0, a1, a2, root, alpha, gamma, det, residual;

    a0 = LPF_C1_F + LPF_C2_F + C3T;
    a1 = LPF_R3_OHM * C3T * (LPF_C1_F + LPF_C2_F) + LPF_R1_OHM * LPF_C1_F * (LPF_C2_F + C3T);
    a2 = LPF_R1_OHM * LPF_C1_F * LPF_C2_F * LPF_R3_OHM * C3T;
    root = $sqrt(a1 * a1 - 4.0 * a2 * a0);
    lambda[0] = 0.0;
    lambda[1] = (-a1 + root) / (2.0 * a2);
    lambda[2] = (-a1 - root) / (2.0 * a2);

    alpha = 1.0 / (LPF_R1_OHM * LPF_C1_F);
    gamma = 1.0 / (LPF_R3_OHM * C3T);
    for (int k = 0; k < 3; k++) begin
      v[0][k] = 1.0;
      v[1][k] = (alpha + lambda[k]) / alpha;
      v[2][k] = v[1][k] * gamma / (gamma + lambda[k]);
    end

    det = v[0][0] * (v[1][1] * v[2][2] - v[1][2] * v[2][1])
        - v[0][1] * (v[1][0] * v[2][2] - v[1][2] * v[2][0])
        + v[0][2] * (v[1][0] * v[2][1] - v[1][1] * v[2][0]);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        w[i][j] = (v[(j + 1) % 3][(i + 1) % 3] * v[(j + 2) % 3][(i + 2) % 3]
                 - v[(j + 1) % 3][(i + 2) % 3] * v[(j + 2) % 3][(i + 1) % 3]) / det;

    // the modes must satisfy A v = lambda v
    for (int k = 0; k < 3; k++)
      for (int i = 0; i < 3; i++) begin
        residual = -lambda[k] * v[i][k];
        for (int j = 0; j < 3; j++)
          residual += a_entry(i, j) * v[j][k];
        if (magnitude(residual) > 1e-9 * -lambda[2] * (magnitude(v[0][k]) + magnitude(v[1][k]) + magnitude(v[2][k])))
          $fatal(1, "lpf_model: mode %0d of the filter is wrong (residual %g)", k, residual);
      end

    x[0] = 0.0;
    x[1] = 0.0;
    x[2] = 0.0;
    t_state = 0.0;
    i_pump = 0.0;
    i_tap = 0.0;
    v_held = 0.0;
    held = 1'b0;
    updates = 0;
    publish();
  end

  // EXACT STEP
  // The inputs are constant between updates, so each mode moves by its own exponential. The
  // modal coordinates z and the modal inputs beta are those of the last update.
  real z [3];
  real beta [3];

  task advance(input real h);
    real decay;

    if (h <= 0.0)
      return;
    if (held) begin
      x[1] = v_held;
      x[0] = v_held + (x[0] - v_held) * $exp(-h / (LPF_R1_OHM * LPF_C1_F));
      x[2] = v_held - i_tap * LPF_R3_OHM + (x[2] - v_held + i_tap * LPF_R3_OHM) * $exp(-h / (LPF_R3_OHM * C3T));
      return;
    end

    z[0] = z[0] + beta[0] * h;
    for (int k = 1; k < 3; k++) begin
      decay = $exp(lambda[k] * h);
      z[k] = (z[k] + beta[k] / lambda[k]) * decay - beta[k] / lambda[k];
    end
    for (int i = 0; i < 3; i++)
      x[i] = v[i][0] * z[0] + v[i][1] * z[1] + v[i][2] * z[2];
  endtask

  // TRAJECTORY OF VTUNE
  task publish();
    vout = x[1];
    vtune = x[2];
    path_t0 = t_state;
    for (int k = 0; k < 3; k++) begin
      z[k] = w[k][0] * x[0] + w[k][1] * x[1] + w[k][2] * x[2];
      beta[k] = w[k][1] * i_pump / LPF_C2_F - w[k][2] * i_tap / C3T;
    end
    if (held) begin
      path_c0 = v_held - i_tap * LPF_R3_OHM;
      path_c1 = 0.0;
      path_a1 = x[2] - path_c0;
      path_l1 = -1.0 / (LPF_R3_OHM * C3T);
      path_a2 = 0.0;
      path_l2 = -1.0 / (LPF_R1_OHM * LPF_C1_F);
    end else begin
      path_c0 = v[2][0] * z[0] - v[2][1] * beta[1] / lambda[1] - v[2][2] * beta[2] / lambda[2];
      path_c1 = v[2][0] * beta[0];
      path_a1 = v[2][1] * (z[1] + beta[1] / lambda[1]);
      path_l1 = lambda[1];
      path_a2 = v[2][2] * (z[2] + beta[2] / lambda[2]);
      path_l2 = lambda[2];
    end
    updates = updates + 1;
  endtask

  // UPDATE
  // The state moves to the present with the inputs that were in force, then takes the new ones.
  task update();
    real now;

    now = $realtime / PS_PER_S;
    advance(now - t_state);
    t_state = now;
    if (preload === 1'b1) begin
      x[0] = vpreload;
      x[1] = vpreload;
      x[2] = vpreload;
    end
    held = tie === 1'b1;
    v_held = vtie;
    if (held)
      x[1] = v_held;
    i_pump = held ? 0.0 : iin;
    i_tap = iload;
    publish();
  endtask

  always @(iin, iload, tie, vtie, preload, vpreload)
    update();

  always #(REFRESH_S * PS_PER_S)
    if ($realtime / PS_PER_S - t_state >= 0.5 * REFRESH_S)
      update();

endmodule
