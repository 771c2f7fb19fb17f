// Triangular down-spread of the divider ratio, one step every divided cycle, taken off N.
`timescale 1ps / 1ps

module spread_profile #(
  parameter int OFFSET_SHIFT = 2,    // offset in units of 2^-(20 - OFFSET_SHIFT)
  parameter int DEPTH_WIDTH  = 16,
  parameter int STEP_WIDTH   = 16,   // step in units of 2^-(20 - OFFSET_SHIFT + FINE_BITS)
  parameter int FINE_BITS    = 3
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
  // N minus the offset, with the borrow of the fraction taken into the integer part one stage
  // later, so each stage holds one adder of at most 20 bits. These flops have no reset: they
  // load on every clk_div edge, and the modulator leaves reset two edges after the first.
  logic [19:0] fraction;
  logic [4:0]  integer_part;
  logic        borrow;

  always_ff @(posedge clk_div) begin
    {borrow, fraction} <= {1'b0, n_base[19:0]} - (21'(offset) << OFFSET_SHIFT);
    integer_part       <= n_base[24:20];
    n_divider          <= {integer_part - 5'(borrow), fraction};
  end

endmodule
