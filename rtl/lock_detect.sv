// Lock detector that counts in-window reference cycles once the loop is closed.
`timescale 1ps / 1ps

module lock_detect #(
  parameter int LOCK_CYCLES   = 32,
  parameter int UNLOCK_CYCLES = 4
) (
  input  logic clk_ref,
  input  logic rst_n,    // released in step with clk_ref
  input  logic enable,   // loop closed
  input  logic hold,
  input  logic preset,
  input  logic inwin,
  output logic lock
);

  logic clear;

  assign clear = !enable || hold || preset;

  // inwin can move soon after the reference edge, so one flop takes it and the counters
  // only see that flop. A sample taken while cleared reads as outside the window.
  logic inwin_sampled;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      inwin_sampled <= 1'b0;
    else
      inwin_sampled <= inwin && !clear;
  end

  // COUNTERS
  logic       locked;
  logic [5:0] in_count;
  logic [2:0] out_count;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      locked    <= 1'b0;
      in_count  <= '0;
      out_count <= '0;
    end else if (clear) begin
      locked    <= 1'b0;
      in_count  <= '0;
      out_count <= '0;
    end else if (!locked) begin
      out_count <= '0;
      if (!inwin_sampled)
        in_count <= '0;
      else if (in_count == 6'(LOCK_CYCLES - 1)) begin
        locked   <= 1'b1;
        in_count <= '0;
      end else
        in_count <= in_count + 6'd1;
    end else begin
      in_count <= '0;
      if (inwin_sampled)
        out_count <= '0;
      else if (out_count == 3'(UNLOCK_CYCLES - 1)) begin
        locked    <= 1'b0;
        out_count <= '0;
      end else
        out_count <= out_count + 3'd1;
    end
  end

  // hold can rise while the reference has stopped, so it masks lock directly
  assign lock = locked && !hold && !preset;

endmodule
