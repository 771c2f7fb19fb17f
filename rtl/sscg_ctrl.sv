// Control logic of the clock generator: registers, start-up sequence, band search and divider code.
`timescale 1ps / 1ps

module sscg_ctrl #(
  parameter int BIAS_WAIT      = 150,   // clk_ref cycles from en_bias to en_reg
  parameter int VREG_WAIT      = 100,   // clk_ref cycles from en_reg to the search
  parameter int SETTLE_CYCLES  = 24,    // wait after each bank change before a count
  parameter int COUNT_CYCLES   = 256,   // clk_ref cycles of one count
  parameter int REACH_COUNTS   = 4,     // largest count error that the varactor can pull in
  parameter int OVERRIDE_WAIT  = 1400,  // preset held on an override, five search steps
  parameter int REALIGN_CYCLES = 2,     // length of the mmd_rst pulse
  parameter int LOCK_TIMEOUT   = 1000,  // clk_ref cycles from closure to fail without lock
  parameter int LOCK_CYCLES    = 32,
  parameter int UNLOCK_CYCLES  = 4,
  parameter int STALL_CYCLES   = 3,     // clk_div cycles without a reference edge that mean a loss
  parameter int SPREAD_DEPTH   = 5243,  // depth as a fraction of N, in units of 2^-20
  parameter int SPREAD_HALF    = 1587   // divided cycles from the top of the triangle to the bottom
) (
  input  logic        clk_ref, clk_div, rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,     // combinational read of reg_addr
  output logic        lock, fail,
  output logic        en_bias, en_reg,
  output logic [3:0]  bank,
  output logic        hold, preset,
  output logic        mmd_rst,
  output logic [1:0]  trim,
  output logic [3:0]  p,
  output logic        pext,
  input  logic        inwin
);

`include "trim_default.svh"

  // SEQUENCER STATES, as read in STATUS[9:6]
  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    REGULATOR = 4'd2,
    SEARCH    = 4'd3,
    CLOSE     = 4'd4,
    ACQUIRE   = 4'd5,
    LOCKED    = 4'd6,
    SPREAD    = 4'd7,
    RECOVER   = 4'd8
  } state_t;

  localparam logic [24:0] N_RESET = {5'd25, 20'd314573};
  localparam logic [24:0] N_MIN   = {5'd24, 20'd838861};
  localparam logic [24:0] N_MAX   = {5'd25, 20'd838861};

  function automatic int longer(input int first, input int second);
    return (first > second) ? first : second;
  endfunction

  localparam int LONGEST_WAIT = longer(longer(longer(BIAS_WAIT, VREG_WAIT), longer(SETTLE_CYCLES, COUNT_CYCLES)),
                                       longer(longer(OVERRIDE_WAIT, REALIGN_CYCLES), LOCK_TIMEOUT));
  localparam int TIMER_WIDTH  = $clog2(LONGEST_WAIT);

  // RESETS
  logic rst_ref_n, rst_div_n;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // REFERENCE LOSS
  logic lost_div, freeze_div, lost_ref;

  ref_loss_detect #(.STALL_CYCLES(STALL_CYCLES)) loss_detector (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .clk_div   (clk_div),
    .rst_div_n (rst_div_n),
    .lost_div  (lost_div),
    .freeze_div(freeze_div),
    .lost_ref  (lost_ref)
  );

  // DIVIDED CYCLE COUNT
  logic [9:0] div_count, div_gray;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end
  end

  logic [9:0] div_gray_meta, div_gray_sync, div_binary;

  assign div_binary[9] = div_gray_sync[9];

  for (genvar i = 0; i < 9; i++) begin : gray_to_binary
    assign div_binary[i] = div_binary[i + 1] ^ div_gray_sync[i];
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      div_gray_meta <= '0;
      div_gray_sync <= '0;
    end else begin
      div_gray_meta <= div_gray;
      div_gray_sync <= div_gray_meta;
    end
  end

  // REGISTERS
  state_t      state;
  logic        spread_en, override_en;
  logic [3:0]  override_code;
  logic [15:0] n_low_staged;
  logic [24:0] n_value;
  logic [31:0] trim_table;
  logic        refused;

  logic [24:0] n_written;
  logic        n_in_range, known_address;
  logic        write_n, override_change, restart, refuse;

  // The range holds two integer parts, so each fraction is compared in halves of 10 bits
  function automatic logic fraction_below(input logic [19:0] value, input logic [19:0] limit);
    return (value[19:10] < limit[19:10]) || ((value[19:10] == limit[19:10]) && (value[9:0] < limit[9:0]));
  endfunction

  assign n_written  = {reg_wdata[8:4], reg_wdata[3:0], n_low_staged};
  assign n_in_range = ((n_written[24:20] == N_MIN[24:20]) && !fraction_below(n_written[19:0], N_MIN[19:0]))
                   || ((n_written[24:20] == N_MAX[24:20]) && !fraction_below(N_MAX[19:0], n_written[19:0]));

  always_comb begin
    case (reg_addr)
      4'h0, 4'h1, 4'h2, 4'h3, 4'h4, 4'h8: known_address = 1'b1;
      default:                            known_address = 1'b0;
    endcase
  end

  assign write_n         = reg_we && (reg_addr == 4'h2) && n_in_range;
  assign override_change = reg_we && (reg_addr == 4'h0)
                        && ((reg_wdata[1] != override_en)
                            || (reg_wdata[1] && (reg_wdata[5:2] != override_code)));
  assign restart         = write_n || override_change;
  assign refuse          = reg_we && (!known_address || ((reg_addr == 4'h2) && !n_in_range));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      spread_en     <= 1'b0;
      override_en   <= 1'b0;
      override_code <= '0;
      n_low_staged  <= N_RESET[15:0];
      n_value       <= N_RESET;
      trim_table    <= TRIM_DEFAULT;
      refused       <= 1'b0;
    end else begin
      if (refuse)
        refused <= 1'b1;
      else if (reg_we) begin
        case (reg_addr)
          4'h0: begin
            spread_en     <= reg_wdata[0];
            override_en   <= reg_wdata[1];
            override_code <= reg_wdata[5:2];
          end
          4'h1: n_low_staged <= reg_wdata;
          4'h2: n_value <= n_written;
          4'h3: trim_table[15:0]  <= reg_wdata;
          4'h4: trim_table[31:16] <= reg_wdata;
          4'h8: if (reg_wdata[10]) refused <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  // SPREAD STEP
  // step = N x SPREAD_DEPTH / (2^16 x SPREAD_HALF) in units of 2^-24, with N in units of 2^-20, from
  // the top 17 bits of N by shift and add, one bit of N a cycle. It runs after the reset and after
  // every write of N, never while a word is crossing, and the word waits for it.
  localparam int STEP_SCALE  = (SPREAD_DEPTH * 1024 + SPREAD_HALF / 2) / SPREAD_HALF;
  localparam int SCALE_WIDTH = $clog2(STEP_SCALE + 1);
  localparam int STEP_ROUNDS = 18;   // 17 bits of N, then one more halving

  logic [SCALE_WIDTH-1:0] step_sum;  // below STEP_SCALE throughout
  logic [4:0]             step_round;
  logic                   step_running, step_stale, step_bit, step_start;
  logic [17:0]            n_top;

  assign n_top    = {1'b0, n_value[24:8]};
  assign step_bit = n_top[step_round];

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      step_sum     <= '0;
      step_round   <= '0;
      step_running <= 1'b0;
      step_stale   <= 1'b1;
    end else if (write_n) begin
      step_running <= 1'b0;
      step_stale   <= 1'b1;
    end else if (step_running) begin
      step_sum <= SCALE_WIDTH'(({1'b0, step_sum} + (step_bit ? (SCALE_WIDTH + 1)'(STEP_SCALE) : '0)) >> 1);
      if (step_round == 5'(STEP_ROUNDS - 1))
        step_running <= 1'b0;
      else
        step_round <= step_round + 5'd1;
    end else if (step_start) begin
      step_sum     <= '0;
      step_round   <= '0;
      step_running <= 1'b1;
      step_stale   <= 1'b0;
    end
  end

  // WORD TO THE DIVIDED CLOCK
  // N, spread on and search are held here for the crossing, with the step from the adder above.
  // clk_div takes them on the synchronised request, and none of them changes until the
  // acknowledge is back. A change in the meantime is sent once it is.
  logic        want_spread, want_search;
  logic [24:0] word_n;
  logic        word_spread, word_search, word_stale;
  logic        request, request_meta, request_sync, request_seen, acknowledge;
  logic        acknowledge_meta, acknowledge_sync;
  logic        word_busy, word_send, word_done, word_take;

  assign word_busy  = request != acknowledge_sync;
  assign word_send  = !word_busy && !step_running
                   && (word_stale || (word_spread != want_spread) || (word_search != want_search));
  assign word_done  = !word_busy && !word_stale && !step_stale && !step_running
                   && (word_spread == want_spread) && (word_search == want_search);
  assign step_start = step_stale && !word_busy && !word_send;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_n           <= N_RESET;
      word_spread      <= 1'b0;
      word_search      <= 1'b1;
      word_stale       <= 1'b0;
      request          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
      if (word_send) begin
        word_n      <= n_value;
        word_spread <= want_spread;
        word_search <= want_search;
        request     <= !request;
      end
      if (write_n || (step_running && (step_round == 5'(STEP_ROUNDS - 1))))
        word_stale <= 1'b1;
      else if (word_send)
        word_stale <= 1'b0;
    end
  end

  // A new word waits while the reference is lost, which freezes N and the spread
  assign word_take = (request_sync != request_seen) && !freeze_div;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_seen <= 1'b0;
      acknowledge  <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      acknowledge  <= request_seen;
      if (word_take)
        request_seen <= request_sync;
    end
  end

  // SPREAD PROFILE AND MODULATOR
  logic [24:0] n_divider;
  logic        spread_running;

  spread_profile #(.HALF_CYCLES(SPREAD_HALF)) profile (
    .clk_div   (clk_div),
    .rst_n     (rst_div_n),
    .load      (word_take),
    .n_base    (word_n),
    .step      (step_sum[10:0]),
    .enable    (word_spread),
    .clear     (word_search),
    .freeze    (freeze_div),
    .running   (spread_running),
    .n_divider (n_divider)
  );

  mash111 modulator (
    .clk_div (clk_div),
    .rst_n   (rst_div_n),
    .n_int   (n_divider[24:20]),
    .n_frac  (n_divider[19:0]),
    .p       (p),
    .pext    (pext)
  );

  // LOCK DETECTOR
  logic closed, locked;

  assign closed = (state == ACQUIRE) || (state == LOCKED) || (state == SPREAD);

  lock_detect #(.LOCK_CYCLES(LOCK_CYCLES), .UNLOCK_CYCLES(UNLOCK_CYCLES)) lock_detector (
    .clk_ref (clk_ref),
    .rst_n   (rst_ref_n),
    .enable  (closed),
    .hold    (hold),
    .preset  (preset),
    .inwin   (inwin),
    .lock    (locked)
  );

  assign lock = locked;

  // the loss detector raises hold at once, since clk_ref has stopped
  logic hold_held;

  assign hold = hold_held || lost_ref;

  // SEARCH ARITHMETIC
  // The modulator runs at N during the search, so a VCO on the search target, N x (1 - depth / 2),
  // gives COUNT_CYCLES x (1 - SPREAD_DEPTH / 2^21) divided cycles, 255.36 with the defaults, and a
  // count above it is fast. A count's distance from the target is a whole number of counts to the
  // integer beside the target on its side, plus 0.36 below or 0.64 above. It is kept as that whole
  // number and one bit that orders the two fractions, so a distance over REACH_COUNTS is a whole
  // number of REACH_COUNTS or more.
  localparam longint TARGET_2E21  = longint'(COUNT_CYCLES) * (longint'(1 << 21) - longint'(SPREAD_DEPTH));
  localparam int     TARGET_BELOW = int'(TARGET_2E21 >> 21);
  localparam bit     BELOW_NEARER = TARGET_2E21[20] == 1'b0;

  logic [TIMER_WIDTH-1:0] timer;
  logic [9:0]  count;                          // divided cycles in a window
  logic [10:0] distance_now, distance_kept;    // from the target, with the fraction's order
  logic [1:0]  search_bit;
  logic        counting, judging, fifth, last_fast, band_done;
  logic [3:0]  pair_low, kept_code;
  logic        fast, choose_low, chosen_far;
  logic        window_start, window_end, keep_distance;

  // The count less the integer above the target, with its sign folded in, is the whole part of
  // the distance on either side
  function automatic logic [10:0] distance(input logic [9:0] value);
    logic [10:0] above;
    above = {1'b0, value} - 11'(TARGET_BELOW + 1);
    return {above[9:0] ^ {10{above[10]}}, BELOW_NEARER ^ above[10]};
  endfunction

  assign fast         = count > 10'(TARGET_BELOW);
  assign kept_code    = fast ? bank : (bank & ~(4'd1 << search_bit));
  assign distance_now = distance(count);

  // the lower code is the one kept when the binary steps ended fast
  assign choose_low = (pair_low == 4'd15)
                   || (last_fast ? distance_kept <= distance_now : distance_now <= distance_kept);
  assign chosen_far = ((choose_low == last_fast) ? distance_kept[10:1] : distance_now[10:1]) >= 10'(REACH_COUNTS);

  // WINDOW REGISTERS
  // Loaded before they are read, so they need no reset, and a load in a cycle that restarts the
  // search does no harm
  assign window_start  = (state == SEARCH) && !counting && !judging && (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1));
  assign window_end    = (state == SEARCH) && counting && (timer == TIMER_WIDTH'(COUNT_CYCLES - 1));
  assign keep_distance = (state == SEARCH) && judging && !fifth && (search_bit == 2'd0);

  always_ff @(posedge clk_ref) begin
    if (window_start)
      count <= div_binary;
    else if (window_end)
      count <= div_binary - count;
    if (keep_distance)
      distance_kept <= distance_now;
  end

  // SEQUENCER
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state       <= OFF;
      en_bias     <= 1'b0;
      en_reg      <= 1'b0;
      hold_held   <= 1'b1;
      preset      <= 1'b1;
      mmd_rst     <= 1'b0;
      bank        <= '0;
      fail        <= 1'b0;
      want_spread <= 1'b0;
      want_search <= 1'b1;
      timer       <= '0;
      judging     <= 1'b0;
      search_bit  <= '0;
      counting    <= 1'b0;
      fifth       <= 1'b0;
      last_fast   <= 1'b0;
      band_done   <= 1'b0;
      pair_low    <= '0;
    end else if (restart && (state == RECOVER)) begin
      // the search follows the recovery
      band_done   <= 1'b0;
      fail        <= 1'b0;
      want_spread <= 1'b0;
    end else if (restart && (state >= SEARCH)) begin
      state       <= SEARCH;
      hold_held   <= 1'b1;
      preset      <= 1'b1;
      mmd_rst     <= 1'b0;
      fail        <= 1'b0;
      want_spread <= 1'b0;
      want_search <= 1'b1;
      band_done   <= 1'b0;
      bank        <= 4'b1000;
      search_bit  <= 2'd3;
      counting    <= 1'b0;
      judging     <= 1'b0;
      fifth       <= 1'b0;
      timer       <= '0;
    end else begin
      case (state)
        OFF: begin
          en_bias <= 1'b1;
          timer   <= '0;
          state   <= BIAS;
        end

        BIAS:
          if (timer == TIMER_WIDTH'(BIAS_WAIT - 1)) begin
            en_reg <= 1'b1;
            timer  <= '0;
            state  <= REGULATOR;
          end else
            timer <= timer + 1'b1;

        REGULATOR:
          if (timer == TIMER_WIDTH'(VREG_WAIT - 1)) begin
            want_spread <= 1'b0;
            bank        <= 4'b1000;
            search_bit  <= 2'd3;
            counting    <= 1'b0;
            judging     <= 1'b0;
            fifth       <= 1'b0;
            timer       <= '0;
            state       <= SEARCH;
          end else
            timer <= timer + 1'b1;

        SEARCH:
          if (lost_ref)
            state <= RECOVER;
          else if (override_en) begin
            // The filter is still discharged after power-up, so preset is held as long as a
            // search would hold it before the loop closes on the forced band.
            bank <= override_code;
            if (timer == TIMER_WIDTH'(OVERRIDE_WAIT - 1)) begin
              band_done   <= 1'b1;
              want_search <= 1'b0;
              timer       <= '0;
              state       <= CLOSE;
            end else
              timer <= timer + 1'b1;
          end else if (judging) begin
            // the count of the window that has just ended is judged one cycle later
            judging <= 1'b0;
            timer   <= '0;
            if (fifth) begin
              // keep the nearer of the two neighbouring codes
              bank        <= choose_low ? pair_low : pair_low + 4'd1;
              if (chosen_far)
                fail <= 1'b1;
              band_done   <= 1'b1;
              want_search <= 1'b0;
              state       <= CLOSE;
            end else if (search_bit != 2'd0) begin
              bank       <= kept_code | (4'd1 << (search_bit - 2'd1));
              search_bit <= search_bit - 2'd1;
            end else begin
              // the fifth count takes the neighbour that was not counted last
              fifth      <= 1'b1;
              last_fast  <= fast;
              if (fast) begin
                pair_low <= bank;
                bank     <= (bank == 4'd15) ? bank : bank + 4'd1;
              end else begin
                pair_low <= bank - 4'd1;
                bank     <= bank - 4'd1;
              end
            end
          end else if (!counting) begin
            if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
              counting <= 1'b1;
              timer    <= '0;
            end else
              timer <= timer + 1'b1;
          end else if (timer != TIMER_WIDTH'(COUNT_CYCLES - 1))
            timer <= timer + 1'b1;
          else begin
            counting <= 1'b0;
            judging  <= 1'b1;
          end

        CLOSE:
          if (lost_ref) begin
            mmd_rst <= 1'b0;
            state   <= RECOVER;
          end else if (!mmd_rst) begin
            timer <= '0;
            if (word_done)
              mmd_rst <= 1'b1;
          end else if (timer == TIMER_WIDTH'(REALIGN_CYCLES - 1)) begin
            mmd_rst   <= 1'b0;
            hold_held <= 1'b0;
            preset    <= 1'b0;
            timer     <= '0;
            state     <= ACQUIRE;
          end else
            timer <= timer + 1'b1;

        ACQUIRE:
          if (lost_ref)
            state <= RECOVER;
          else if (lock)
            state <= LOCKED;
          else if (timer == TIMER_WIDTH'(LOCK_TIMEOUT - 1))
            fail <= 1'b1;
          else
            timer <= timer + 1'b1;

        LOCKED, SPREAD:
          if (lost_ref)
            state <= RECOVER;
          else if (!lock) begin
            // neither a loss nor a write: the reference is not held
            fail        <= 1'b1;
            want_spread <= 1'b0;
            timer       <= '0;
            state       <= ACQUIRE;
          end else begin
            want_spread <= spread_en;
            if (spread_en)
              state <= SPREAD;
            else
              state <= LOCKED;
          end

        RECOVER: begin
          hold_held <= 1'b1;
          mmd_rst   <= 1'b0;
          timer     <= '0;
          if (!lost_ref) begin
            if (band_done)
              state <= CLOSE;
            else begin
              preset      <= 1'b1;
              want_spread <= 1'b0;
              want_search <= 1'b1;
              bank        <= 4'b1000;
              search_bit  <= 2'd3;
              counting    <= 1'b0;
              judging     <= 1'b0;
              fifth       <= 1'b0;
              state       <= SEARCH;
            end
          end
        end

        default: state <= OFF;
      endcase
    end
  end

  // TRIM BY BAND
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      trim <= TRIM_DEFAULT[1:0];
    else
      trim <= trim_table[2 * bank +: 2];
  end

  // READ
  logic [15:0] read_ctrl, read_n_low, read_n_high, read_trim_low, read_trim_high, read_status;

  assign read_ctrl      = {10'd0, override_code, override_en, spread_en};
  assign read_n_low     = n_value[15:0];
  assign read_n_high    = {7'd0, n_value[24:16]};
  assign read_trim_low  = trim_table[15:0];
  assign read_trim_high = trim_table[31:16];
  assign read_status    = {4'd0, lost_ref, refused, state, bank, fail, lock};

  always_comb begin
    case (reg_addr)
      4'h0:    reg_rdata = read_ctrl;
      4'h1:    reg_rdata = read_n_low;
      4'h2:    reg_rdata = read_n_high;
      4'h3:    reg_rdata = read_trim_low;
      4'h4:    reg_rdata = read_trim_high;
      4'h8:    reg_rdata = read_status;
      default: reg_rdata = '0;
    endcase
  end

endmodule
