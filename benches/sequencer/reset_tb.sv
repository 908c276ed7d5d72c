`timescale 1ns/1ps

// One power-up: en and both decisions at 0, 1 or X through reset, the clock running, stopped low,
// stopped high or at X
module reset_case #(
  parameter int EN_MODE  = 2,           // 0, 1, X
  parameter int DEC_MODE = 2,           // 0, 1, X
  parameter int CLK_MODE = 0            // running, stopped at 0, stopped at 1, X
) (
  output logic [6:0]  unknown,          // pd hold hold_b seed valid bits[1] bits[0]
  output logic [31:0] samples
);

  localparam int SAMPLES = 119;

  logic       clk, rst_n, en, dec_a, dec_b;
  logic       clock_running;
  logic       pd, hold, hold_b, seed, valid;
  logic [1:0] bits;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .en(en), .dec_a(dec_a), .dec_b(dec_b),
    .pd(pd), .hold(hold), .hold_b(hold_b), .seed(seed), .valid(valid), .bits(bits)
  );

  function automatic logic level(input int mode);
    return mode == 0 ? 1'b0 : mode == 1 ? 1'b1 : 1'bx;
  endfunction

  function automatic string output_name(input int index);
    case (index)
      6: return "pd";
      5: return "hold";
      4: return "hold_b";
      3: return "seed";
      2: return "valid";
      1: return "bits[1]";
      default: return "bits[0]";
    endcase
  endfunction

  // CLOCK
  initial begin
    clock_running = CLK_MODE == 0;
    clk = CLK_MODE == 0 ? 1'b0 : level(CLK_MODE - 1);
  end

  always #500 if (clock_running) clk = ~clk;

  // STIMULUS
  // Inputs settle 1 ns after time zero so that every always_ff already waits for their edges. After reset
  // an unknown decision is set to 0, as a powered-down comparator holds a level, before any clock edge
  // could capture it.
  initial begin
    rst_n = 1'bx;
    #1;
    en    = level(EN_MODE);
    dec_a = level(DEC_MODE);
    dec_b = level(DEC_MODE);
    #99   rst_n = 1'b0;
    #2900 en = 1'b0;
    if (CLK_MODE == 0) begin
      #1000;
      if (DEC_MODE == 2) {dec_a, dec_b} = 2'b00;
      #250 rst_n = 1'b1;
    end else begin
      #1250 rst_n = 1'b1;
      #1750;
      if (DEC_MODE == 2) {dec_a, dec_b} = 2'b00;
      #500;
      clk = 1'b0;
      clock_running = 1'b1;
    end
  end

  // CHECKS
  // Every 100 ns from 1 ns after rst_n falls: during reset, after release and with the clock running
  initial begin
    unknown = '0;
    samples = 0;
    #101;
    repeat (SAMPLES) begin
      for (int i = 0; i < 7; i++) begin
        logic [6:0] now;
        now = {pd, hold, hold_b, seed, valid, bits};
        if ($isunknown(now[i]) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("%s unknown (%b) at %0.0f ns: en %s, dec %s, clk %s, rst_n %b", output_name(i), now[i], $realtime,
                   EN_MODE == 2 ? "x" : EN_MODE == 1 ? "1" : "0", DEC_MODE == 2 ? "x" : DEC_MODE == 1 ? "1" : "0",
                   CLK_MODE == 0 ? "running" : CLK_MODE == 1 ? "at 0" : CLK_MODE == 2 ? "at 1" : "x", rst_n);
        end
      end
      samples = samples + 1;
      #100;
    end
  end

endmodule

module reset_tb;

  localparam int CASES   = 36;
  localparam int SAMPLES = 119;

  wire [6:0]  unknown [0:CASES-1];
  wire [31:0] samples [0:CASES-1];

  for (genvar g = 0; g < CASES; g++) begin : cases
    reset_case #(.EN_MODE(g % 3), .DEC_MODE((g / 3) % 3), .CLK_MODE(g / 9)) power_up (
      .unknown(unknown[g]), .samples(samples[g])
    );
  end

  initial begin
    int total, taken;
    #12500;
    total = 0;
    taken = 0;
    for (int c = 0; c < CASES; c++) begin
      for (int i = 0; i < 7; i++) total += unknown[c][i] === 1'b1 ? 1 : 0;
      taken += samples[c];
    end
    if (taken != CASES * SAMPLES) $display("reset test incomplete: %0d of %0d samples taken", taken, CASES * SAMPLES);
    else                          $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
