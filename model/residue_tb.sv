// Residue of one model stage after its amplify phase, for inputs and decisions read from a file.

module residue_tb #(
  parameter real SLOPE      = 1.917,
  parameter real STEP       = 0.5534,
  parameter real OFFSET     = 0.0,
  parameter real THRESHOLD  = 0.0,
  parameter real SWING_HIGH = 0.80,
  parameter real SWING_LOW  = -0.80
) ();

  map_stage #(
    .SLOPE(SLOPE), .STEP(STEP), .OFFSET(OFFSET), .THRESHOLD(THRESHOLD),
    .SWING_HIGH(SWING_HIGH), .SWING_LOW(SWING_LOW), .NOISE(0.0)
  ) stage ();

  // Each line holds a sampled residue in V and the transistor decision on it. The decision is applied
  // as read, so the residue compares the amplify step alone; the model's own decision is printed beside it.
  initial begin
    string path;
    int    handle;
    int    decision;
    int    count;
    real   x;

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    count = 0;
    while ($fscanf(handle, "%f %d", x, decision) == 2) begin
      if (decision != 0 && decision != 1) $fatal(1, "decision %0d on line %0d is not 0 or 1", decision, count + 1);
      $display("%.9e %0d %.9e %0d", x, decision, stage.amplify(x, decision[0], 1'b0), stage.decide(x));
      count++;
    end
    if (!$feof(handle)) $fatal(1, "line %0d of %s is not a residue and a decision", count + 1, path);
    $fclose(handle);
    if (count == 0) $fatal(1, "%s holds no inputs", path);
    $finish;
  end

endmodule
