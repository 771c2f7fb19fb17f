// Third-order MASH 1-1-1 modulator that picks the divider ratio for every divided cycle.
`timescale 1ps / 1ps

module mash111 #(
  parameter int               WIDTH       = 20,
  parameter logic [4:0]       RESET_RATIO = 5'd25,
  parameter logic [WIDTH-1:0] SEED        = 1
) (
  input  logic             clk_div,
  input  logic             rst_n,        // released in step with clk_div
  input  logic [4:0]       n_int,
  input  logic [WIDTH-1:0] n_frac,
  output logic [3:0]       p,            // ratio - 16, modulo 16
  output logic             pext          // ratio 8 to 15
);

  // ACCUMULATORS
  // Each stage adds the registered sum of the stage before it, so there is one adder
  // between flops. The carries are realigned by the delays in the cancellation below.
  // The first sum starts odd to break up the short cycles of simple fractions.
  logic [WIDTH-1:0] sum1, sum2, sum3;
  logic             carry1, carry2, carry3;
  logic [1:0]       carry1_delay, carry2_delay, carry3_delay;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      sum1         <= SEED;
      sum2         <= '0;
      sum3         <= '0;
      carry1       <= 1'b0;
      carry2       <= 1'b0;
      carry3       <= 1'b0;
      carry1_delay <= '0;
      carry2_delay <= '0;
      carry3_delay <= '0;
    end else begin
      {carry1, sum1} <= sum1 + n_frac;
      {carry2, sum2} <= sum2 + sum1;
      {carry3, sum3} <= sum3 + sum2;
      carry1_delay   <= {carry1_delay[0], carry1};
      carry2_delay   <= {carry2_delay[0], carry2};
      carry3_delay   <= {carry3_delay[0], carry3};
    end
  end

  // ERROR CANCELLATION
  // y = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2), in -3 to +4
  logic signed [3:0] y;

  assign y = $signed({3'b000, carry1_delay[1]})
           + $signed({3'b000, carry2_delay[0]}) - $signed({3'b000, carry2_delay[1]})
           + $signed({3'b000, carry3}) - $signed({2'b00, carry3_delay[0], 1'b0})
           + $signed({3'b000, carry3_delay[1]});

  // DIVIDER CODE
  // Ratios outside 8 to 31 cannot be divided, so they are clamped.
  logic signed [6:0] ratio;
  logic        [4:0] ratio_clamped;

  assign ratio = $signed({2'b00, n_int}) + 7'(y);

  assign ratio_clamped = (ratio < 7'sd8)  ? 5'd8
                       : (ratio > 7'sd31) ? 5'd31
                       : ratio[4:0];

  // p and pext come straight from flops because the divider reads them within 2 ns
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      p    <= RESET_RATIO[3:0];
      pext <= ~RESET_RATIO[4];
    end else begin
      p    <= ratio_clamped[3:0];
      pext <= ~ratio_clamped[4];
    end
  end

endmodule
