// Analog part of the clock generator as real-number models, around the control logic's ports.
`timescale 1ps / 1fs

module loop_model (
  input  logic       clk_ref,
  input  logic       en_bias,
  input  logic       en_reg,
  input  logic [3:0] bank,
  input  logic       hold,
  input  logic       preset,
  input  logic       mmd_rst,
  input  logic [1:0] trim,
  input  logic [3:0] p,
  input  logic       pext,
  input  logic       preload,     // bench start only: filter nodes at vpreload
  input  real        vpreload,
  output logic       clk_div,
  output logic       inwin,
  output real        vtune,
  output real        freq,
  output logic       up,
  output logic       dn
);

  logic bias_ready, vreg_ready, tie, target_valid, sample;
  real  vmid, vreg, icp, itap, vtie, vout, target, phase;
  real  path_t0, path_c0, path_c1, path_a1, path_l1, path_a2, path_l2;
  int   path_updates, reached, vco_updates;

  bias_model bias (.en(en_bias), .ready(bias_ready), .vmid(vmid));

  ldo_model ldo (.en(en_reg), .bias_ready(bias_ready), .ready(vreg_ready), .vreg(vreg));

  pfd_model pfd (.ref_clk(clk_ref), .div_clk(clk_div), .hold(hold), .up(up), .dn(dn));

  cp_model cp (
    .up(up), .dn(dn), .preset(preset), .bias_ready(bias_ready), .trim(trim),
    .vout(vout), .vmid(vmid), .iout(icp), .tie(tie), .vtie(vtie)
  );

  lpf_model lpf (
    .iin(icp), .iload(itap), .tie(tie), .vtie(vtie), .preload(preload), .vpreload(vpreload),
    .vout(vout), .vtune(vtune),
    .path_t0(path_t0), .path_c0(path_c0), .path_c1(path_c1), .path_a1(path_a1), .path_l1(path_l1),
    .path_a2(path_a2), .path_l2(path_l2), .updates(path_updates)
  );

  vco_model vco (
    .band(bank), .vreg_ready(vreg_ready), .vreg(vreg), .vtune(vtune),
    .path_t0(path_t0), .path_c0(path_c0), .path_c1(path_c1), .path_a1(path_a1), .path_l1(path_l1),
    .path_a2(path_a2), .path_l2(path_l2), .path_updates(path_updates),
    .target(target), .target_valid(target_valid), .sample(sample),
    .phase(phase), .freq(freq), .itap(itap), .reached(reached), .updates(vco_updates)
  );

  mmd_model mmd (
    .p(p), .pext(pext), .rst(mmd_rst), .phase(phase), .reached(reached), .vco_updates(vco_updates),
    .target(target), .target_valid(target_valid), .sample(sample), .clk_div(clk_div)
  );

  lockwin_model lockwin (.ref_clk(clk_ref), .up(up), .dn(dn), .bias_ready(bias_ready), .inwin(inwin));

endmodule
