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

  logic [FINE_WIDTH-1:0] level, level_next, bottom, fine_step;
  logic [FINE_WIDTH-1:0] turn_at, mirror;
  logic                  down, down_next, running_next;

  assign bottom    = FINE_WIDTH'(depth) << FINE_BITS;
  assign fine_step = FINE_WIDTH'(step);

  // TURNING POINTS
  // Registered so that every branch below is one adder or comparator from flops. They lag
  // a new word by one cycle, which only happens while the profile is idle or searching.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      turn_at <= '0;
      mirror  <= '0;
    end else begin
      turn_at <= bottom - fine_step;
      mirror  <= (bottom << 1) - fine_step;
    end
  end

  // PROFILE
  // The offset leaves and returns to zero only at the top of the triangle, so turning the
  // spread on or off never steps N while the loop is closed. The level reflects at both ends,
  // which keeps the period exact.
  always_comb begin
    level_next   = level;
    down_next    = down;
    running_next = running;
    if (!running) begin
      down_next = 1'b1;
      if (enable) begin
        running_next = 1'b1;
        level_next   = fine_step;
      end else
        level_next = '0;
    end else if (down) begin
      if (level >= turn_at) begin
        level_next = mirror - level;
        down_next  = 1'b0;
      end else
        level_next = level + fine_step;
    end else if (level <= fine_step) begin
      // top of the triangle
      if (enable) begin
        level_next = fine_step - level;
        down_next  = 1'b1;
      end else begin
        level_next   = '0;
        running_next = 1'b0;
      end
    end else
      level_next = level - fine_step;
  end

  // While searching the loop is open and the offset is set to the middle of the triangle at once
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
      level   <= level_next;
      down    <= down_next;
      running <= running_next;
      offset  <= DEPTH_WIDTH'(level_next >> FINE_BITS);
    end
  end

  // MODULATOR INPUT
  // The borrow of the offset goes into the integer part. The flop keeps one adder between
  // flops. It has no reset because the modulator leaves reset two edges after it has loaded.
  always_ff @(posedge clk_div)
    n_divider <= n_base - 25'(offset);

endmodule
