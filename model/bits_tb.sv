// Raw bits of the map model under the sequencer, packed eight a byte for the bit measurement.
`timescale 1ns/1ps

module bits_tb #(
  parameter real SLOPE      = 1.917,
  parameter real STEP       = 0.5534,
  parameter real OFFSET     = 0.0,
  parameter real THRESHOLD  = 0.0,
  parameter real SWING_HIGH = 0.80,
  parameter real SWING_LOW  = -0.80,
  parameter real SEED_STEP  = 0.1846,
  parameter real NOISE      = 180e-6,
  parameter int  NOISE_SEED = 1,
  parameter int  BITS       = 1 << 20
) ();

  localparam int CYCLE_LIMIT = BITS;   // twice the pairs needed, room for many re-seeds

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       pd, hold, hold_b, seed, valid;
  logic [1:0] bits;
  logic       dec_a, dec_b;
  real        residue_a, residue_b;

  sequencer sequencer (
    .clk, .rst_n, .en, .dec_a, .dec_b, .pd, .hold, .hold_b, .seed, .valid, .bits
  );

  // Stage B is the same fitted stage with a noise sequence of its own.
  map_model #(
    .SLOPE(SLOPE), .STEP(STEP), .OFFSET_A(OFFSET), .OFFSET_B(OFFSET),
    .THRESHOLD_A(THRESHOLD), .THRESHOLD_B(THRESHOLD), .SWING_HIGH(SWING_HIGH), .SWING_LOW(SWING_LOW),
    .SEED_STEP(SEED_STEP), .NOISE(NOISE), .NOISE_SEED(NOISE_SEED)
  ) model (
    .clk, .pd, .hold, .hold_b, .seed, .dec_a, .dec_b, .residue_a, .residue_b
  );

  // 1 MHZ CLOCK
  always #500 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    en = 1'b1;
  end

  // COLLECTION
  // The pair registered at a rising edge is read at the falling edge after it. bits[1] is written
  // first, because stage B decided it half a cycle before stage A decided bits[0].
  string path;
  int    handle;
  int    collected = 0;
  int    cycles = 0;
  int    reseeds = 0;
  logic  was_valid = 1'b0;
  logic  [7:0] packed_bits = '0;

  initial begin
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits=FILE");
    handle = $fopen(path, "wb");
    if (handle == 0) $fatal(1, "cannot open %s", path);
  end

  always @(negedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "%0d bits after %0d cycles", collected, cycles);
    if (was_valid && !valid) reseeds++;
    was_valid = valid;
    if (valid) begin
      packed_bits = {packed_bits[5:0], bits[1], bits[0]};
      collected += 2;
      if (collected % 8 == 0) $fwrite(handle, "%c", packed_bits);
      if (collected == BITS) begin
        $fclose(handle);
        $display("bits = %0d", collected);
        $display("reseeds = %0d", reseeds);
        $display("cycles = %0d", cycles);
        $finish;
      end
    end
  end

endmodule
