// Successive-approximation search for the comparator threshold in the stage bench.
`timescale 1ns/1ps

module threshold_search #(
  parameter int FIRST_STEP = 32,     // 8 mV in codes of 0.25 mV
  parameter int LAST_STEP  = 2,      // 0.5 mV
  parameter int END_OFFSET = 4       // 1 mV either side of the threshold found
) (
  input  logic              strobe,  // once a cycle, after the stage has latched its decision
  input  logic              search,
  input  logic              dec,
  output logic signed [7:0] code     // fine input, 0.25 mV a step
);

  typedef enum logic [1:0] {
    BISECT,
    BELOW,
    ABOVE
  } state_t;

  state_t            state;
  logic signed [7:0] step;
  logic signed [7:0] found;
  logic signed [7:0] next;

  // The first input (code 0) is applied from time zero, so the first strobe already reads a decision.
  initial begin
    state = BISECT;
    step  = 8'(FIRST_STEP);
    found = '0;
    code  = '0;
  end

  assign next = dec ? code - step : code + step;

  // The decision read at a strobe was taken on the code set at the strobe before.
  always @(posedge strobe) begin
    if (!search) begin
      state <= BISECT;
      step  <= 8'(FIRST_STEP);
      code  <= '0;
    end else begin
      case (state)
        BISECT:
          if (step >= 8'(LAST_STEP)) begin
            code <= next;
            step <= step >>> 1;
          end else begin
            found <= next;
            code  <= next - 8'(END_OFFSET);
            state <= BELOW;
          end
        BELOW: begin
          code  <= found + 8'(END_OFFSET);
          state <= ABOVE;
        end
        default: code <= found + 8'(END_OFFSET);
      endcase
    end
  end

endmodule
