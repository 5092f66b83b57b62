`timescale 1ps/1fs

// bench reference: free-running during the warm-up, then placed LAG_PS ahead of divr's next edge,
// with reset released on the first placed edge and every edge from STEP_AFTER on STEP_PS early
module reference_source #(
  parameter real    PERIOD_PS = 8000.0,
  parameter real    WARMUP_PS = 20000.0,
  parameter real    LAG_PS = 500.0,
  parameter real    STEP_PS = 100.0,
  parameter integer STEP_AFTER = 2
) (
  input  logic divr,
  output logic reference = 1'b0,
  output logic reset_n = 1'b0
);

  realtime next_edge;
  integer placed;

  initial begin
    // free-running edges during the warm-up
    next_edge = PERIOD_PS / 2.0;
    while (next_edge < WARMUP_PS) begin
      #(next_edge - $realtime) reference = 1'b1;
      #(PERIOD_PS / 2.0) reference = 1'b0;
      next_edge = next_edge + PERIOD_PS;
    end

    // place the next edge one reference period after a divr edge, less the lag
    @(posedge divr);
    next_edge = $realtime + PERIOD_PS - LAG_PS;
    for (placed = 0; placed < 1000000; placed = placed + 1) begin
      if (placed == STEP_AFTER) next_edge = next_edge - STEP_PS;
      #(next_edge - $realtime) reference = 1'b1;
      if (placed == 0) reset_n = 1'b1;
      #(PERIOD_PS / 2.0) reference = 1'b0;
      next_edge = next_edge + PERIOD_PS;
    end
  end

endmodule
