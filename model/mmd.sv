// Divider in the phase domain: counts oscillator cycles, ratio 16 + p or 8 + p[2:0] with pext.
`timescale 1ps / 1fs

module mmd_model #(
  parameter int READ_CYCLES = 8    // oscillator cycles from the cycle start to the code read
) (
  input  logic [3:0] p,
  input  logic       pext,
  input  logic       rst,            // holds the cells, clk_div stays low
  input  real        phase,          // oscillator phase at its last update, in cycles
  input  int         reached,        // the oscillator's count of targets reached
  input  int         vco_updates,
  output real        target,
  output logic       target_valid,
  output logic       sample,
  output logic       clk_div
);
  import model_params::*;

  typedef enum logic {READ, FINISH} stage_t;

  // A cycle starts on an oscillator edge (an integer phase). Its code is read READ_CYCLES later,
  // after the logic has answered the cycle's own clk_div edge, and it ends ratio cycles after
  // its start. clk_div follows each start and each read by the divider's delay.
  stage_t stage;
  real    start;
  int     ratio;
  int     edges_out, request;
  logic   rise_pending;

  function automatic int code_ratio();
    if ((^{p, pext}) === 1'bx)
      $fatal(1, "mmd_model: divider code is unknown at %t", $realtime);
    return pext ? 8 + p[2:0] : 16 + p;
  endfunction

  // OUTPUT
  // Each request carries the count of resets so far, so a reset cancels the edges in flight.
  task automatic drive(input logic level);
    request <= #(MMD_DELAY_S * PS_PER_S) 2 * edges_out + level;
    rise_pending = level;
  endtask

  always @(request)
    if (request / 2 == edges_out) begin
      clk_div = request % 2;
      rise_pending = 1'b0;
    end

  initial begin
    clk_div = 1'b0;
    sample = 1'b0;
    edges_out = 0;
    rise_pending = 1'b0;
    start = 0.0;
    stage = READ;
    target = READ_CYCLES;
    target_valid = 1'b1;
  end

  // COUNT
  always @(reached)
    if (rst !== 1'b1 && target_valid)
      case (stage)
        READ: begin
          if (rise_pending)
            $error("mmd_model: code read before the clk_div edge at %t", $realtime);
          drive(1'b0);
          ratio = code_ratio();
          if (ratio <= READ_CYCLES)
            $fatal(1, "mmd_model: ratio %0d is too short for the model", ratio);
          stage = FINISH;
          target = start + ratio;
        end
        FINISH: begin
          drive(1'b1);
          start = start + ratio;
          stage = READ;
          target = start + READ_CYCLES;
        end
      endcase

  // RESET
  // The cells start again on the first oscillator edge after release, so the first clk_div edge
  // comes one ratio later.
  always @(posedge rst) begin
    target_valid = 1'b0;
    edges_out = edges_out + 1;
    rise_pending = 1'b0;
    clk_div = 1'b0;
  end

  always @(negedge rst) begin
    sample = !sample;
    @(vco_updates);
    start = $floor(phase) + 1.0;
    ratio = code_ratio();
    stage = FINISH;
    target = start + ratio;
    target_valid = 1'b1;
  end

endmodule
