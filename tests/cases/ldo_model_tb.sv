// Regulator model driven through one enable, VREG printed at fixed times after en.
`timescale 1ps / 1fs

module ldo_model_tb;
  logic en = 1'b0, bias_ready = 1'b1, ready;
  real  vreg;

  ldo_model dut (.en(en), .bias_ready(bias_ready), .ready(ready), .vreg(vreg));

  task automatic show(input real after_us);
    #(after_us * 1e6);
    $display("at %.2f us: ready %b vreg %.4f", $realtime / 1e6 - 1.0, ready, vreg);
  endtask

  initial begin
    #1e6;
    en = 1'b1;
    show(0.05);
    show(1.0);
    show(28.95);
    en = 1'b0;
    show(0.01);
    $finish;
  end
endmodule
