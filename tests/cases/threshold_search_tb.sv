// Drives the threshold search with an ideal comparator whose threshold comes from +threshold=<mV>.
`timescale 1ns/1ps

module threshold_search_tb;

  logic              strobe = 1'b0;
  logic              search = 1'b1;
  logic              dec    = 1'b0;
  logic signed [7:0] code;
  real               threshold = 0.0;

  threshold_search dut (.strobe, .search, .dec, .code);

  initial begin
    void'($value$plusargs("threshold=%f", threshold));
    repeat (8) begin
      $write("%0d ", code);
      #300 dec = (code * 0.25 > threshold);
      #200 strobe = 1'b1;
      #500 strobe = 1'b0;
    end
    search = 1'b0;
    #500 strobe = 1'b1;
    #1 $display("%0d", code);
    $finish;
  end

endmodule
