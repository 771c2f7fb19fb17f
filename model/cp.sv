// Charge pump: Iup and Idn from tables against the output voltage and the trim code.
`timescale 1ps / 1fs

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic       preset,
  input  logic       bias_ready,
  input  logic [1:0] trim,
  input  real        vout,    // filter node at the pump output
  input  real        vmid,
  output real        iout,    // into the filter, positive when sourcing
  output logic       tie,     // preset buffer holds the output
  output real        vtie
);
  import model_params::*;

  real grid [CP_POINTS];
  real source [4][CP_POINTS];
  real sink [4][CP_POINTS];

  initial begin
    for (int i = 0; i < CP_POINTS; i++) begin
      grid[i] = cp_vout_v(i);
      for (int code = 0; code < 4; code++) begin
        source[code][i] = cp_up_a(code, i);
        sink[code][i] = cp_dn_a(code, i);
      end
    end
  end

  // Linear between grid points. Beyond the grid each source fades to nothing at its own rail and
  // holds its end value towards the other, so vtune never leaves the supply.
  function real up_current(input int code, input real v);
    int i;
    if (v <= grid[0]) return source[code][0];
    if (v >= VDD_V) return 0.0;
    if (v >= grid[CP_POINTS - 1])
      return source[code][CP_POINTS - 1] * (VDD_V - v) / (VDD_V - grid[CP_POINTS - 1]);
    i = 0;
    while (v > grid[i + 1]) i++;
    return source[code][i] + (source[code][i + 1] - source[code][i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  function real dn_current(input int code, input real v);
    int i;
    if (v <= 0.0) return 0.0;
    if (v <= grid[0]) return sink[code][0] * v / grid[0];
    if (v >= grid[CP_POINTS - 1]) return sink[code][CP_POINTS - 1];
    i = 0;
    while (v > grid[i + 1]) i++;
    return sink[code][i] + (sink[code][i + 1] - sink[code][i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  // OUTPUT CURRENT
  // The current is taken at the output voltage of the moment a switch changes. A pulse of
  // 0.6 ns moves the output by a few millivolts, over which the tables are flat.
  always @(up, dn, preset, bias_ready, trim) begin
    if (!bias_ready || preset === 1'b1)
      iout = 0.0;
    else if (up === 1'b1 || dn === 1'b1)
      iout = (up === 1'b1 ? up_current(trim, vout) : 0.0) - (dn === 1'b1 ? dn_current(trim, vout) : 0.0);
    else
      iout = CP_LEAK_A;
  end

  // PRESET
  assign tie = preset === 1'b1;

  always @(vmid)
    vtie = vmid;

endmodule
