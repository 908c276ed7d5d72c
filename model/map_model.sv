// Real-number model of the fraying-map loop: two switched-capacitor stages running the Bernoulli shift.

// One stage: a sampled residue with noise, a comparator with its own threshold, and the affine
// amplify step y = k*x - d*(k-1)*Vr + offset, clipped at the OTA's swing.
module map_stage #(
  parameter real SLOPE      = 1.917,    // k, measured on transistors
  parameter real STEP       = 0.5534,   // (k-1)*Vr in V: the DAC step, half the gap between the intercepts
  parameter real OFFSET     = 0.0,      // residue offset, V
  parameter real THRESHOLD  = 0.0,      // comparator threshold, V differential
  parameter real SWING_HIGH = 0.80,     // largest positive residue the OTA delivers, V
  parameter real SWING_LOW  = -0.80,    // largest negative residue, V
  parameter real SEED_STEP  = 0.1846,   // seed unit moved across: 2*Cseed/Cf*avdd, V
  parameter real NOISE      = 180e-6,   // rms noise added to each sampled residue, V (an estimate)
  parameter int  NOISE_SEED = 1
) ();

  int unsigned noise_state = NOISE_SEED;

  // NOISE
  // xorshift32 and Box-Muller keep the sequence the same in Icarus and Verilator
  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 17);
    noise_state = noise_state ^ (noise_state << 5);
    return ($itor(noise_state >> 1) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real sample(input real x);
    return x + NOISE * gaussian();
  endfunction

  // MAP
  function automatic logic decide(input real x);
    return x > THRESHOLD;
  endfunction

  function automatic real clip(input real y);
    if (y > SWING_HIGH) return SWING_HIGH;
    if (y < SWING_LOW)  return SWING_LOW;
    return y;
  endfunction

  // d is +1 for a decision of 1 and -1 for 0; a seeded cycle forces d = +1 and moves the seed unit
  function automatic real amplify(input real x, input logic d, input logic seeded);
    real y;
    y = SLOPE * x - (d ? STEP : -STEP) + OFFSET;
    if (seeded) y = y + SEED_STEP;
    return clip(y);
  endfunction

endmodule

// The loop: A samples B while clk is high and amplifies while it is low, B the other way round.
module map_model #(
  parameter real SLOPE       = 1.917,
  parameter real STEP        = 0.5534,
  parameter real OFFSET_A    = 0.0,
  parameter real OFFSET_B    = 0.0,
  parameter real THRESHOLD_A = 0.0,
  parameter real THRESHOLD_B = 0.0,
  parameter real SWING_HIGH  = 0.80,
  parameter real SWING_LOW   = -0.80,
  parameter real SEED_STEP   = 0.1846,
  parameter real NOISE       = 180e-6,
  parameter int  NOISE_SEED  = 1
) (
  input  logic clk,
  input  logic pd,
  input  logic hold,          // both stages stay in their sample configuration
  input  logic hold_b,        // stage B stays in its sample configuration
  input  logic seed,          // A's next amplify phase is seeded
  output logic dec_a,
  output logic dec_b,
  output real  residue_a,
  output real  residue_b
);

  map_stage #(
    .SLOPE(SLOPE), .STEP(STEP), .OFFSET(OFFSET_A), .THRESHOLD(THRESHOLD_A),
    .SWING_HIGH(SWING_HIGH), .SWING_LOW(SWING_LOW), .SEED_STEP(SEED_STEP),
    .NOISE(NOISE), .NOISE_SEED(NOISE_SEED)
  ) stage_a ();

  map_stage #(
    .SLOPE(SLOPE), .STEP(STEP), .OFFSET(OFFSET_B), .THRESHOLD(THRESHOLD_B),
    .SWING_HIGH(SWING_HIGH), .SWING_LOW(SWING_LOW), .SEED_STEP(0.0),
    .NOISE(NOISE), .NOISE_SEED(NOISE_SEED + 7919)
  ) stage_b ();

  real  sampled_a, sampled_b;
  logic d_a, d_b;

  initial begin
    residue_a = 0.0;
    residue_b = 0.0;
    dec_a     = 1'b0;
    dec_b     = 1'b0;
  end

  // STAGE A
  // Its comparator latches on B's residue at the end of its sample phase (clk falls).
  always @(negedge clk or posedge pd) begin
    if (pd) begin
      residue_a <= 0.0;
      dec_a     <= 1'b0;
    end else begin
      sampled_a = stage_a.sample(residue_b);
      d_a       = stage_a.decide(sampled_a);
      dec_a     <= d_a;
      if (hold)      residue_a <= 0.0;
      else if (seed) residue_a <= stage_a.amplify(sampled_a, 1'b1, 1'b1);
      else           residue_a <= stage_a.amplify(sampled_a, d_a, 1'b0);
    end
  end

  // STAGE B
  always @(posedge clk or posedge pd) begin
    if (pd) begin
      residue_b <= 0.0;
      dec_b     <= 1'b0;
    end else begin
      sampled_b = stage_b.sample(residue_a);
      d_b       = stage_b.decide(sampled_b);
      dec_b     <= d_b;
      if (hold_b) residue_b <= 0.0;
      else        residue_b <= stage_b.amplify(sampled_b, d_b, 1'b0);
    end
  end

  // ESCAPE
  // Puts A's residue past a fixed point, as a supply dip or a stopped clock would.
  task automatic kick(input real residue);
    residue_a = residue;
  endtask

endmodule
