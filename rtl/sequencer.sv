// Wake-up, seeding and bit capture for the fraying-map loop.
`timescale 1ns/1ps

module sequencer #(
  parameter int HOLD_CYCLES    = 6,
  parameter int DISCARD_CYCLES = 8,
  parameter int RUN_LIMIT      = 12    // equal decisions in a row that mean an escaped loop
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       dec_a,            // stage A comparator, latched at clk fall
  input  logic       dec_b,            // stage B comparator, latched at clk rise
  output logic       pd,
  output logic       hold,
  output logic       hold_b,           // stage B hold: hold | seed, half a cycle early
  output logic       seed,
  output logic       valid,
  output logic [1:0] bits
);

  typedef enum logic [2:0] {
    OFF,
    HOLD,
    SEED,
    DISCARD,
    RUN,
    PRESEED
  } state_t;

  state_t     state, state_next;
  logic [3:0] count, count_next;
  logic [4:0] run_length, run_length_next;
  logic       en_meta, en_sync;
  logic       dec_b_fall;
  logic       pd_q, hold_q, hold_b_q, seed_q, valid_q;
  logic       hold_b_next;

  // EN SYNCHRONISER
  // Cleared by en low without a clock, so pd and valid follow a falling en even when clk stops right after it.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // DECISION CAPTURE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) dec_b_fall <= 1'b0;
    else        dec_b_fall <= dec_b;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bits <= 2'b00;
    else        bits <= {dec_b_fall, dec_a};
  end

  // ESCAPE DETECTION
  // Decisions are counted in the order they were made: the last pair's dec_a, then dec_b of the rising
  // edge before this one, then this cycle's dec_a.
  always_comb begin
    if (dec_b_fall != bits[0])   run_length_next = (dec_a == dec_b_fall) ? 5'd2 : 5'd1;
    else if (dec_a != dec_b_fall) run_length_next = 5'd1;
    else if (run_length > 5'd29)  run_length_next = run_length;
    else                          run_length_next = run_length + 5'd2;
  end

  // STATE
  always_comb begin
    state_next = state;
    count_next = count;
    if (!en_sync) begin
      state_next = OFF;
      count_next = '0;
    end else begin
      case (state)
        OFF: begin
          state_next = HOLD;
          count_next = 4'(HOLD_CYCLES - 1);
        end
        HOLD:
          if (count == 0) state_next = SEED;
          else            count_next = count - 4'd1;
        SEED: begin
          state_next = DISCARD;
          count_next = 4'(DISCARD_CYCLES - 1);
        end
        DISCARD:
          if (run_length_next >= 5'(RUN_LIMIT)) state_next = PRESEED;
          else if (count == 0)                  state_next = RUN;
          else                                  count_next = count - 4'd1;
        RUN:
          if (run_length_next >= 5'(RUN_LIMIT)) state_next = PRESEED;
        PRESEED:
          state_next = SEED;
        default:
          state_next = OFF;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      count      <= '0;
      run_length <= '0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      run_length <= (state == RUN || state == DISCARD) ? run_length_next : 5'd0;
    end
  end

  // REGISTERED CONTROLS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_q     <= 1'b1;
      hold_q   <= 1'b1;
      seed_q   <= 1'b0;
      valid_q  <= 1'b0;
    end else begin
      pd_q     <= (state_next == OFF);
      hold_q   <= (state_next == OFF) || (state_next == HOLD);
      seed_q   <= (state_next == SEED);
      valid_q  <= (state_next == RUN);
    end
  end

  // STAGE B HOLD
  // Stage B's hold latch is transparent while clk is low and closes at the rising edge that starts its
  // amplify phase, so hold_b is registered on the falling edge before it. Whether the next state holds B
  // depends on state, count and en_sync only, which are settled by then; the escape count, which needs
  // this cycle's dec_a, only leads to PRESEED, in which B is not held.
  always_comb begin
    hold_b_next = 1'b0;
    if (!en_sync) hold_b_next = 1'b1;
    else begin
      case (state)
        OFF:     hold_b_next = 1'b1;
        HOLD:    hold_b_next = 1'b1;
        PRESEED: hold_b_next = 1'b1;
        default: hold_b_next = 1'b0;
      endcase
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) hold_b_q <= 1'b1;
    else        hold_b_q <= hold_b_next;
  end

  assign pd     = pd_q | ~en_sync;
  assign hold   = hold_q | ~en_sync;
  assign hold_b = hold_b_q | ~en_sync;
  assign seed   = seed_q & en_sync;
  assign valid  = valid_q & en_sync;

endmodule
