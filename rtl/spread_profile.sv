// Triangular down-spread of the divider ratio, one step every divided cycle, taken off N.
`timescale 1ps / 1ps

module spread_profile #(
  parameter int DEPTH_WIDTH = 18,    // offset in units of 2^-20
  parameter int STEP_WIDTH  = 16,    // step in units of 2^-28
  parameter int FINE_BITS   = 8
) (
  input  logic                   clk_div,
  input  logic                   rst_n,     // released in step with clk_div
  input  logic [DEPTH_WIDTH-1:0] depth,     // bottom of the triangle
  input  logic [STEP_WIDTH-1:0]  step,
  input  logic                   enable,
  input  logic                   search,    // loop open: centre offset at once
  input  logic                   freeze,
  input  logic [24:0]            n_base,    // N in units of 2^-20
  output logic [DEPTH_WIDTH-1:0] offset,
  output logic                   running,
  output logic [24:0]            n_divider  // modulator input
);

  localparam int FINE_WIDTH = DEPTH_WIDTH + FINE_BITS + 1;

  logic [FINE_WIDTH-1:0] level, bottom, rising, falling;
  logic                  down;

  assign bottom  = FINE_WIDTH'(depth) << FINE_BITS;
  assign falling = level + FINE_WIDTH'(step);
  assign rising  = level - FINE_WIDTH'(step);

  // PROFILE
  // The offset leaves and returns to zero only at the top of the triangle, so turning the
  // spread on or off never steps N while the loop is closed. While searching the loop is
  // open and the offset is set to the middle of the triangle at once.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      level   <= '0;
      down    <= 1'b1;
      running <= 1'b0;
      offset  <= '0;
    end else if (search) begin
      level   <= '0;
      down    <= 1'b1;
      running <= 1'b0;
      offset  <= depth >> 1;
    end else if (!freeze) begin
      if (!running) begin
        down <= 1'b1;
        if (enable) begin
          running <= 1'b1;
          level   <= FINE_WIDTH'(step);
          offset  <= DEPTH_WIDTH'(FINE_WIDTH'(step) >> FINE_BITS);
        end else begin
          level  <= '0;
          offset <= '0;
        end
      end else if (down) begin
        if (falling >= bottom) begin
          level  <= (bottom << 1) - falling;
          offset <= DEPTH_WIDTH'(((bottom << 1) - falling) >> FINE_BITS);
          down   <= 1'b0;
        end else begin
          level  <= falling;
          offset <= DEPTH_WIDTH'(falling >> FINE_BITS);
        end
      end else if (level <= FINE_WIDTH'(step)) begin
        // top of the triangle
        if (enable) begin
          level  <= FINE_WIDTH'(step) - level;
          offset <= DEPTH_WIDTH'((FINE_WIDTH'(step) - level) >> FINE_BITS);
          down   <= 1'b1;
        end else begin
          level   <= '0;
          offset  <= '0;
          running <= 1'b0;
        end
      end else begin
        level  <= rising;
        offset <= DEPTH_WIDTH'(rising >> FINE_BITS);
      end
    end
  end

  // MODULATOR INPUT
  // The borrow of the offset goes into the integer part. The flop keeps one adder between
  // flops. It has no reset because the modulator leaves reset two edges after it has loaded.
  always_ff @(posedge clk_div)
    n_divider <= n_base - 25'(offset);

endmodule
