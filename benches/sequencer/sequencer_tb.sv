`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD         = 1000.0;
  localparam real DECISION_DELAY = 20.0;
  localparam int  HOLD_CYCLES    = 6;
  localparam int  DISCARD_CYCLES = 8;
  localparam int  RUN_LIMIT      = 12;
  localparam int  SYNC_EDGES     = 3;     // en to the edge that releases pd
  localparam int  MAX_RISES      = 8192;

  // Least number of times each kind of check must have run
  localparam int  MIN_REFERENCE  = 1600;
  localparam int  MIN_PAIRS      = 400;
  localparam int  MIN_RESIDUES   = 1000;
  localparam int  DIRECTED       = 173;

  // LOOP
  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n, en;
  logic       pd, hold, hold_b, seed, valid;
  logic [1:0] bits;
  logic       dec_a, dec_b;
  logic       dec_a_late, dec_b_late;
  real        residue_a, residue_b;

  // The comparators' outputs settle well after the edge that latches them
  assign #(DECISION_DELAY) dec_a_late = dec_a;
  assign #(DECISION_DELAY) dec_b_late = dec_b;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .en(en), .dec_a(dec_a_late), .dec_b(dec_b_late),
    .pd(pd), .hold(hold), .hold_b(hold_b), .seed(seed), .valid(valid), .bits(bits)
  );

  map_model model (
    .clk(clk), .pd(pd), .hold(hold), .hold_b(hold_b), .seed(seed),
    .dec_a(dec_a), .dec_b(dec_b), .residue_a(residue_a), .residue_b(residue_b)
  );

  always begin
    #(PERIOD / 2.0);
    if (clock_on) clk = ~clk;
  end

  // CHECK COUNTS
  int failures   = 0;
  int directed   = 0;
  int references = 0;
  int pairs      = 0;
  int residues   = 0;

  task automatic report(input string what);
    failures++;
    $display("FAIL at %0.0f ns: %s", $realtime, what);
  endtask

  task automatic expect_true(input bit ok, input string what);
    directed++;
    if (!ok) report(what);
  endtask

  // LOOP FIGURES
  real vr;
  real interval;                     // the attractor, +-(k-1)*Vr, with 10 mV for noise

  initial begin
    vr       = model.STEP / (model.SLOPE - 1.0);
    interval = model.STEP + 0.01;
  end

  // DECISION STREAM
  // Decisions in the order the comparators made them: B at the rising edge, A at the falling edge.
  int   run = 0;
  logic last_decision;
  int   run_at_rise [0:MAX_RISES-1];
  int   longest, ones, zeros;

  task automatic push(input logic decision);
    if (run > 0 && decision === last_decision) run++;
    else run = 1;
    last_decision = decision;
    if (run > longest) longest = run;
    if (decision) ones++;
    else          zeros++;
  endtask

  task automatic restart_stream();
    longest = 0;
    ones    = 0;
    zeros   = 0;
  endtask

  // REFERENCE SEQUENCE
  typedef enum {S_OFF, S_HOLD, S_SEED, S_DISCARD, S_RUN, S_PRESEED} phase_t;

  phase_t phase = S_OFF;
  int     left = 0;                  // cycles left in HOLD or DISCARD
  bit     sync_first = 1'b0;
  bit     sync_out = 1'b0;
  bit     hold_b_reg = 1'b1;
  bit     checking = 1'b0;
  bit     kicked = 1'b0;             // residues outside the interval are expected until the next seed
  real    largest_residue = 0.0;
  logic   captured_b;                // dec_b as the falling edge captured it
  logic   pd_at_rise, pd_at_fall, dec_a_at_rise;
  int     rises = 0;

  function automatic bit free_running(input phase_t p);
    return p == S_DISCARD || p == S_RUN;
  endfunction

  task automatic compare(input string where);
    bit ref_pd, ref_hold, ref_hold_b, ref_seed, ref_valid;
    if (!checking) return;
    ref_pd     = !sync_out || phase == S_OFF;
    ref_hold   = !sync_out || phase == S_OFF || phase == S_HOLD;
    ref_hold_b = !sync_out || hold_b_reg;
    ref_seed   = sync_out && phase == S_SEED;
    ref_valid  = sync_out && phase == S_RUN;
    references++;
    if (pd !== ref_pd || hold !== ref_hold || hold_b !== ref_hold_b || seed !== ref_seed || valid !== ref_valid)
      report($sformatf("%s (rise %0d, expected phase %s): pd hold hold_b seed valid %b%b%b%b%b, expected %b%b%b%b%b",
                       where, rises, phase.name(), pd, hold, hold_b, seed, valid,
                       ref_pd, ref_hold, ref_hold_b, ref_seed, ref_valid));
  endtask

  task automatic check_residues(input string where);
    real a, b;
    if (!checking || kicked || !sync_out || !free_running(phase)) return;
    a = residue_a < 0.0 ? -residue_a : residue_a;
    b = residue_b < 0.0 ? -residue_b : residue_b;
    if (a > largest_residue) largest_residue = a;
    if (b > largest_residue) largest_residue = b;
    residues++;
    if (a > interval || b > interval)
      report($sformatf("%s: residues %0.4f V and %0.4f V outside +-%0.4f V", where, residue_a, residue_b, interval));
  endtask

  always @(posedge clk) begin
    rises++;
    pd_at_rise    = pd;
    dec_a_at_rise = dec_a;
    #1 on_rise();
  end

  always @(negedge clk) begin
    pd_at_fall = pd;
    #1 on_fall();
  end

  task automatic on_rise();
    bit     was_sync = sync_out;
    bit     escaped  = run >= RUN_LIMIT;
    logic [1:0] pair = {captured_b, dec_a_at_rise};

    if (rises < MAX_RISES) run_at_rise[rises] = run;

    if (en === 1'b1) begin
      sync_out   = sync_first;
      sync_first = 1'b1;
    end

    if (rst_n !== 1'b1 || !was_sync) phase = S_OFF;
    else begin
      case (phase)
        S_OFF: begin
          phase = S_HOLD;
          left  = HOLD_CYCLES;
        end
        S_HOLD: begin
          left--;
          if (left == 0) phase = S_SEED;
        end
        S_SEED: begin
          phase  = S_DISCARD;
          left   = DISCARD_CYCLES;
          run    = 0;
          kicked = 1'b0;
        end
        S_DISCARD:
          if (escaped) phase = S_PRESEED;
          else begin
            left--;
            if (left == 0) phase = S_RUN;
          end
        S_RUN:
          if (escaped) phase = S_PRESEED;
        S_PRESEED:
          phase = S_SEED;
      endcase
    end

    // bit pair
    if (checking && valid === 1'b1) begin
      pairs++;
      if (bits !== pair)
        report($sformatf("rise %0d: bits %b while valid, the loop decided %b", rises, bits, pair));
      if (escaped)
        report($sformatf("rise %0d: valid pair %b ends %0d equal decisions", rises, bits, run));
    end

    if (pd_at_rise === 1'b0) push(dec_b);
    else                     run = 0;

    compare("after rising edge");
    check_residues("after rising edge");
  endtask

  task automatic on_fall();
    captured_b = (rst_n === 1'b1) ? dec_b : 1'b0;
    if (pd_at_fall === 1'b0) push(dec_a);
    else                     run = 0;
    if (rst_n !== 1'b1) hold_b_reg = 1'b1;
    else hold_b_reg = !sync_out || phase == S_OFF || phase == S_HOLD || phase == S_PRESEED;
    compare("after falling edge");
    check_residues("after falling edge");
  endtask

  always @(negedge en) begin
    sync_first = 1'b0;
    sync_out   = 1'b0;
    kicked     = 1'b0;
    #1 compare("after en fell");
  end

  always @(negedge rst_n) begin
    phase      = S_OFF;
    hold_b_reg = 1'b1;
    kicked     = 1'b0;
    #1 compare("after rst_n fell");
  end

  always @(posedge en or posedge rst_n) #1 compare("after en or rst_n rose");

  // OUTPUT EVENTS
  // Each output's changes since the last mark, timed in half cycles: 2n at rising edge n, 2n+1 after it.
  int changes [0:4];
  int rose_at [0:4];
  int fell_at [0:4];

  localparam int PD = 0, HOLD = 1, HOLD_B = 2, SEED = 3, VALID = 4;

  function automatic int half_edge();
    return 2 * rises + (clk ? 0 : 1);
  endfunction

  task automatic note(input int index, input logic value);
    changes[index]++;
    if (value === 1'b1) rose_at[index] = half_edge();
    else                fell_at[index] = half_edge();
  endtask

  always @(pd)     note(PD, pd);
  always @(hold)   note(HOLD, hold);
  always @(hold_b) note(HOLD_B, hold_b);
  always @(seed)   note(SEED, seed);
  always @(valid)  note(VALID, valid);

  task automatic mark();
    for (int i = 0; i < 5; i++) begin
      changes[i] = 0;
      rose_at[i] = -1;
      fell_at[i] = -1;
    end
  endtask

  function automatic string events(input int index);
    return $sformatf("%0d changes, rose at %0d, fell at %0d", changes[index], rose_at[index], fell_at[index]);
  endfunction

  // STIMULUS HELPERS
  task automatic mid_high();
    @(posedge clk);
    #(PERIOD / 4.0);
  endtask

  task automatic mid_low();
    @(negedge clk);
    #(PERIOD / 4.0);
  endtask

  task automatic wait_rise(input int n);
    while (rises < n) @(posedge clk);
    #2;
  endtask

  task automatic cycles(input int n);
    wait_rise(rises + n);
  endtask

  // Whole sequence with pd released at rising edge p
  task automatic check_wake(input int p, input string what);
    int seed_edge = p + HOLD_CYCLES;
    int run_edge  = seed_edge + 1 + DISCARD_CYCLES;
    wait_rise(run_edge + 2);
    expect_true(changes[PD] == 1 && fell_at[PD] == 2 * p,
                $sformatf("%s: pd %s, expected to fall at %0d", what, events(PD), 2 * p));
    expect_true(changes[HOLD] == 1 && fell_at[HOLD] == 2 * seed_edge,
                $sformatf("%s: hold %s, expected to fall at %0d", what, events(HOLD), 2 * seed_edge));
    expect_true(changes[HOLD_B] == 1 && fell_at[HOLD_B] == 2 * seed_edge + 1,
                $sformatf("%s: hold_b %s, expected to fall at %0d", what, events(HOLD_B), 2 * seed_edge + 1));
    expect_true(changes[SEED] == 2 && rose_at[SEED] == 2 * seed_edge && fell_at[SEED] == 2 * seed_edge + 2,
                $sformatf("%s: seed %s, expected to rise at %0d and fall at %0d", what, events(SEED),
                          2 * seed_edge, 2 * seed_edge + 2));
    expect_true(changes[VALID] == 1 && rose_at[VALID] == 2 * run_edge,
                $sformatf("%s: valid %s, expected to rise at %0d", what, events(VALID), 2 * run_edge));
  endtask

  // en rises in the low half of the clock, or the high half
  task automatic power_up(input bit in_high_half, input string what);
    int base;
    if (in_high_half) mid_high();
    else              mid_low();
    mark();
    en   = 1'b1;
    base = rises;
    check_wake(base + SYNC_EDGES, what);
    expect_true(rose_at[VALID] == 2 * (base + 18),
                $sformatf("%s: first valid pair at rise %0d after en, expected 18", what, rose_at[VALID] / 2 - base));
  endtask

  task automatic expect_off(input string what);
    expect_true(pd === 1'b1 && hold === 1'b1 && hold_b === 1'b1 && seed === 1'b0 && valid === 1'b0,
                $sformatf("%s: pd hold hold_b seed valid %b%b%b%b%b, expected 11100", what,
                          pd, hold, hold_b, seed, valid));
  endtask

  task automatic expect_reset(input string what);
    expect_true(pd === 1'b1 && hold === 1'b1 && hold_b === 1'b1 && seed === 1'b0 && valid === 1'b0 && bits === 2'b00,
                $sformatf("%s: pd hold hold_b seed valid bits %b%b%b%b%b %b, expected 11100 00", what,
                          pd, hold, hold_b, seed, valid, bits));
  endtask

  // en falls in the given half of the clock and stays low for low_time
  task automatic power_down(input bit in_high_half, input real low_time, input string what);
    if (in_high_half) mid_high();
    else              mid_low();
    en = 1'b0;
    #1 expect_off($sformatf("%s, 1 ns after en fell", what));
    #(low_time - 1.0);
  endtask

  // en low in the half cycle after rising edge `at` of a wake-up, then a whole new wake-up
  task automatic power_down_early(input int at, input bit in_high_half, input string state);
    mid_low();
    en = 1'b1;
    cycles(at - 1);
    power_down(in_high_half, 2.0 * PERIOD, {"en low in ", state});
    power_up(!in_high_half, {"wake-up after en low in ", state});
  endtask

  // ESCAPE
  // Kicks A's residue past the fixed point just after a falling edge in RUN. The run of equal
  // decisions then starts at that edge's dec_a (at_dec_a) or at the next dec_b.
  task automatic kick(input bit at_dec_a, output int kick_rise);
    logic direction;
    do begin
      @(negedge clk);
      #2;
    end while (!(valid === 1'b1 && phase == S_RUN && (!at_dec_a || dec_a !== dec_b)));
    direction = at_dec_a ? dec_a : !dec_a;
    kicked    = 1'b1;
    kick_rise = rises;
    model.kick(direction ? 1.2 * vr : -1.2 * vr);
  endtask

  // Re-seed after valid fell at rising edge d
  task automatic check_reseed(input int d, input bit valid_was_high, input string what);
    int valid_edge = d + 2 + DISCARD_CYCLES;
    wait_rise(valid_edge + 2);
    expect_true(changes[PD] == 0 && changes[HOLD] == 0 && pd === 1'b0 && hold === 1'b0,
                $sformatf("%s: pd %s, hold %s, expected no change", what, events(PD), events(HOLD)));
    expect_true(changes[HOLD_B] == 2 && rose_at[HOLD_B] == 2 * d + 1 && fell_at[HOLD_B] == 2 * d + 3,
                $sformatf("%s: hold_b %s, expected to rise at %0d and fall at %0d", what, events(HOLD_B),
                          2 * d + 1, 2 * d + 3));
    expect_true(changes[SEED] == 2 && rose_at[SEED] == 2 * d + 2 && fell_at[SEED] == 2 * d + 4,
                $sformatf("%s: seed %s, expected to rise at %0d and fall at %0d", what, events(SEED),
                          2 * d + 2, 2 * d + 4));
    if (valid_was_high)
      expect_true(changes[VALID] == 2 && fell_at[VALID] == 2 * d && rose_at[VALID] == 2 * valid_edge,
                  $sformatf("%s: valid %s, expected to fall at %0d and rise at %0d", what, events(VALID),
                            2 * d, 2 * valid_edge));
    else
      expect_true(changes[VALID] == 1 && rose_at[VALID] == 2 * valid_edge,
                  $sformatf("%s: valid %s, expected to rise at %0d", what, events(VALID), 2 * valid_edge));
  endtask

  // The loop after a seed: inside the interval, and no run that looks like an escape
  task automatic check_recovered(input string what);
    largest_residue = 0.0;
    restart_stream();
    cycles(40);
    expect_true(largest_residue > 0.1 && largest_residue <= interval,
                $sformatf("%s: largest residue %0.4f V over 40 cycles, expected within %0.4f V",
                          what, largest_residue, interval));
    expect_true(longest <= 8 && ones >= 20 && zeros >= 20,
                $sformatf("%s: %0d ones, %0d zeros, longest run %0d over 40 cycles", what, ones, zeros, longest));
  endtask

  task automatic escape_in_run(input bit at_dec_a, input string what);
    int kick_rise, d;
    kick(at_dec_a, kick_rise);
    mark();
    wait_rise(kick_rise + 12);
    d = fell_at[VALID] / 2;
    expect_true(changes[VALID] >= 1 && d == kick_rise + 7,
                $sformatf("%s: valid %s after a kick at rise %0d, expected to fall at %0d", what,
                          events(VALID), kick_rise, 2 * (kick_rise + 7)));
    if (d >= 1 && d < MAX_RISES)
      expect_true(run_at_rise[d] == (at_dec_a ? 13 : 12) && run_at_rise[d - 1] < RUN_LIMIT,
                  $sformatf("%s: valid fell with %0d equal decisions captured, %0d one edge before", what,
                            run_at_rise[d], run_at_rise[d - 1]));
    else
      expect_true(1'b0, $sformatf("%s: no edge for the drop of valid", what));
    check_reseed(d, 1'b1, what);
    check_recovered(what);
  endtask

  // Reset asserted in a half cycle after rising edge `edge_from_en` of a fresh wake-up, held for 2.5 cycles
  task automatic reset_in(input phase_t state, input int edge_from_en, input bit in_high_half, input string what);
    int base, release_rise;
    power_down(1'b0, 2.0 * PERIOD, {what, ", en low before"});
    mid_low();
    en   = 1'b1;
    base = rises;
    wait_rise(base + edge_from_en);
    if (in_high_half) #(PERIOD / 4.0 - 2.0);
    else              #(3.0 * PERIOD / 4.0 - 2.0);
    expect_true(phase == state, $sformatf("%s: reference phase %s, expected %s", what, phase.name(), state.name()));
    rst_n = 1'b0;
    #1 expect_reset({what, ", 1 ns after rst_n fell"});
    #(2.5 * PERIOD - 1.0);
    expect_reset({what, ", 2.5 cycles into reset"});
    mark();
    rst_n        = 1'b1;
    release_rise = rises + 1;
    check_wake(release_rise > base + SYNC_EDGES ? release_rise : base + SYNC_EDGES, {what, ", after release"});
  endtask

  // SCENARIOS
  int scenarios = 0;

  initial begin
    int kick_rise, d;

    en    = 1'bx;
    rst_n = 1'bx;
    #50  en    = 1'b0;
    #50  rst_n = 1'b0;
    checking = 1'b1;
    #1 expect_reset("power-up reset");
    cycles(3);
    expect_reset("power-up reset, 3 cycles later");
    mid_low();
    rst_n = 1'b1;
    cycles(4);
    expect_off("reset released with en low");
    scenarios++;

    // wake-up in both halves of the clock
    power_up(1'b0, "wake-up, en rising with clk low");
    cycles(40);
    power_down(1'b1, 3.0 * PERIOD, "en low in RUN, clk high");
    power_up(1'b1, "wake-up, en rising with clk high");
    cycles(20);
    power_down(1'b0, 3.0 * PERIOD, "en low in RUN, clk low");
    power_up(1'b0, "wake-up after en low in RUN");
    scenarios++;

    // en low in every state, and a glitch that no rising edge sees
    power_down_early(1, 1'b1, "OFF");
    power_down_early(5, 1'b0, "HOLD");
    power_down_early(9, 1'b1, "SEED");
    power_down_early(12, 1'b0, "DISCARD");
    cycles(5);
    mid_high();
    en = 1'b0;
    #1 expect_off("en glitch in RUN, 1 ns after en fell");
    #200 en = 1'b1;
    mark();
    check_wake(rises + SYNC_EDGES, "wake-up after an en glitch");
    scenarios++;

    // clock stopped right after en falls, low and then high
    for (int level = 0; level < 2; level++) begin
      cycles(10);
      if (level == 1) mid_high();
      else            mid_low();
      en = 1'b0;
      #100 clock_on = 1'b0;
      expect_off($sformatf("clock stopped at %0d, 100 ns after en fell", level));
      #(10.0 * PERIOD);
      expect_true(clk === level[0], $sformatf("clock stopped at %0d: clk %b", level, clk));
      expect_off($sformatf("clock stopped at %0d, 10 us after en fell", level));
      expect_true(residue_a == 0.0 && residue_b == 0.0 && dec_a === 1'b0 && dec_b === 1'b0,
                  $sformatf("clock stopped at %0d: loop not powered down (residues %0.4f, %0.4f)",
                            level, residue_a, residue_b));
      clock_on = 1'b1;
      cycles(3);
      expect_off($sformatf("clock restarted at %0d with en low", level));
      power_up(level == 0, $sformatf("wake-up after the clock stopped at %0d", level));
    end
    scenarios++;

    // escape in RUN, the run starting at a dec_b and at a dec_a
    cycles(10);
    escape_in_run(1'b0, "escape from a dec_b");
    escape_in_run(1'b1, "escape from a dec_a");
    escape_in_run(1'b0, "second escape from a dec_b");
    escape_in_run(1'b1, "second escape from a dec_a");
    scenarios++;

    // escape early in DISCARD, so that 12 equal decisions are made before valid would rise
    power_down(1'b1, 2.0 * PERIOD, "en low before an escape in DISCARD");
    mid_low();
    en = 1'b1;
    kick_rise = rises + SYNC_EDGES + HOLD_CYCLES + 1;
    wait_rise(kick_rise);
    @(negedge clk);
    #2;
    expect_true(phase == S_DISCARD && left == DISCARD_CYCLES,
                $sformatf("escape in DISCARD: reference phase %s with %0d left at the kick", phase.name(), left));
    mark();
    kicked = 1'b1;
    model.kick(dec_a ? -1.2 * vr : 1.2 * vr);
    wait_rise(kick_rise + 10);
    d = rose_at[SEED] / 2 - 1;
    expect_true(changes[VALID] == 0 && d == kick_rise + 7,
                $sformatf("escape in DISCARD: valid %s, seed %s, expected a seed at %0d with valid low",
                          events(VALID), events(SEED), 2 * (kick_rise + 8)));
    check_reseed(d, 1'b0, "escape in DISCARD");
    check_recovered("escape in DISCARD");
    scenarios++;

    // reset in every state
    reset_in(S_OFF, 1, 1'b1, "reset in OFF");
    reset_in(S_HOLD, 5, 1'b1, "reset in HOLD");
    reset_in(S_SEED, 9, 1'b0, "reset in SEED");
    reset_in(S_DISCARD, 13, 1'b1, "reset in DISCARD");
    reset_in(S_RUN, 25, 1'b0, "reset in RUN");
    cycles(10);
    kick(1'b0, kick_rise);
    wait_rise(kick_rise + 7);
    #(PERIOD / 4.0 - 2.0);
    expect_true(phase == S_PRESEED, $sformatf("reset in PRESEED: reference phase %s", phase.name()));
    rst_n = 1'b0;
    #1 expect_reset("reset in PRESEED, 1 ns after rst_n fell");
    #(2.5 * PERIOD - 1.0);
    expect_reset("reset in PRESEED, 2.5 cycles into reset");
    mark();
    rst_n = 1'b1;
    check_wake(rises + 1, "reset in PRESEED, after release");
    cycles(20);
    scenarios++;

    // SUMMARY
    if (scenarios != 7) report($sformatf("%0d of 7 scenarios ran", scenarios));
    if (directed != DIRECTED) report($sformatf("%0d directed checks ran, expected %0d", directed, DIRECTED));
    if (references < MIN_REFERENCE)
      report($sformatf("%0d reference comparisons ran, expected at least %0d", references, MIN_REFERENCE));
    if (pairs < MIN_PAIRS) report($sformatf("%0d valid pairs checked, expected at least %0d", pairs, MIN_PAIRS));
    if (residues < MIN_RESIDUES)
      report($sformatf("%0d residue checks ran, expected at least %0d", residues, MIN_RESIDUES));
    $display("checks: %0d directed, %0d reference, %0d pairs, %0d residues over %0d cycles",
             directed, references, pairs, residues, rises);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20.0e6);
    report("time limit reached before the scenarios finished");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
