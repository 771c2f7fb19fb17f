// Regulator: VREG follows its start-up table from en, once the bias is good.
`timescale 1ps / 1fs

module ldo_model (
  input  logic en,
  input  logic bias_ready,
  output logic ready,
  output real  vreg
);
  import model_params::*;

  localparam real STEP_S = 20e-9;    // VREG's updates while it creeps up

  logic enabled;
  bit   settled;    // +vreg_settled: VREG at its level from ready on

  assign enabled = en && bias_ready;

  initial begin
    settled = $test$plusargs("vreg_settled");
    ready = 1'b0;
    vreg = 0.0;
  end

  always @(negedge enabled) begin
    disable startup;
    ready = 1'b0;
    vreg = 0.0;
  end

  always @(posedge enabled) begin : startup
    real since;
    int point, steps;
    #(LDO_READY_S * PS_PER_S);

    // the oscillator's table was taken at the regulator's settled output
    if (settled)
      vreg = VCO_VREG_V;
    else begin
      point = 0;
      steps = 0;
      since = LDO_READY_S;
      while (since < ldo_time_s(LDO_POINTS - 1)) begin
        while (ldo_time_s(point + 1) <= since)
          point = point + 1;
        vreg = VCO_VREG_V + ldo_departure_v(point) + (ldo_departure_v(point + 1) - ldo_departure_v(point))
             * (since - ldo_time_s(point)) / (ldo_time_s(point + 1) - ldo_time_s(point));
        ready = 1'b1;
        #(STEP_S * PS_PER_S);
        steps = steps + 1;
        since = LDO_READY_S + steps * STEP_S;
      end
      vreg = VCO_VREG_V + ldo_departure_v(LDO_POINTS - 1);
    end
    ready = 1'b1;
  end

endmodule
