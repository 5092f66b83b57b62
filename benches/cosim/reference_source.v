`timescale 1ps/1fs

// bench reference, placed on divr
// Each edge is emitted OUTPUT_DELAY_PS early, because the bridge out of d_cosim adds that latency and
// divr reaches this module without it. The first SERVO_PERIODS edges move with the tdc code, with the
// logic held in reset: COARSE_PERIODS edges bring the code to TARGET_CODE, and the rest halve their move
// each period about the code's edge, so that the loop starts where it would sit in lock, on the edge
// between two codes, as the model does. After the first conversion with the servo done, reset is
// released and prepare is raised while the capture is stable.
module reference_source #(
  parameter real    PERIOD_PS = 8000.0,
  parameter real    FIRST_PS = 1000.0,
  parameter real    LAG_PS = 500.0,
  parameter real    OUTPUT_DELAY_PS = 0.0,
  parameter integer SERVO_PERIODS = 0,
  parameter integer COARSE_PERIODS = 3,
  parameter real    TARGET_CODE = 10.5,
  parameter real    STEP_ESTIMATE_PS = 12.0,
  parameter real    CAPTURE_PS = 3500.0,
  parameter real    PREPARE_PS = 1000.0,
  parameter real    STEP_PS = 100.0,
  parameter integer STEP_AFTER = 2
) (
  input  logic       divr,
  input  logic [5:0] code,
  output logic       reference = 1'b0,
  output logic       reset_n = 1'b1,
  output logic       prepare = 1'b0,
  output integer     placed = -1
);

  localparam integer PREPARE_EDGE = SERVO_PERIODS > 0 ? SERVO_PERIODS - 1 : 0;

  realtime next_edge;
  realtime previous;
  real correction;
  event prepare_now;

  always @(prepare_now) begin
    reset_n = 1'b1;
    prepare = 1'b1;
    #(PREPARE_PS) prepare = 1'b0;
  end

  initial begin
    // an edge on reset, so every asynchronous reset takes its value
    #1 reset_n = 1'b0;

    // The first divr edge after FIRST_PS may come from the divider's start-up: at fast the ten-period
    // run's supply ramp gave one 12 ns before the next, so a reference placed on it sat half a period
    // from divr. The reference is placed on the first divr edge at least half a period after another.
    wait ($realtime >= FIRST_PS);
    @(posedge divr);
    previous = $realtime;
    @(posedge divr);
    while ($realtime - previous < PERIOD_PS / 2.0) begin
      previous = $realtime;
      @(posedge divr);
    end
    next_edge = $realtime + PERIOD_PS - LAG_PS - OUTPUT_DELAY_PS;

    for (integer edge_count = 0; edge_count < 1000000; edge_count = edge_count + 1) begin
      if (edge_count == PREPARE_EDGE + STEP_AFTER) next_edge = next_edge - STEP_PS;
      #(next_edge - $realtime) reference = 1'b1;
      placed = edge_count;

      // the code is held from CAPTURE_PS on
      #(CAPTURE_PS) correction = 0.0;
      if (edge_count < SERVO_PERIODS && edge_count < COARSE_PERIODS)
        correction = (real'(code) + 0.5 - TARGET_CODE) * STEP_ESTIMATE_PS;
      else if (edge_count < SERVO_PERIODS)
        correction = (real'(code) + 0.5 > TARGET_CODE ? 1.0 : -1.0) * STEP_ESTIMATE_PS
                     / real'(2 ** (edge_count - COARSE_PERIODS + 1));
      if (edge_count == PREPARE_EDGE) -> prepare_now;

      #(next_edge + PERIOD_PS / 2.0 - $realtime) reference = 1'b0;
      next_edge = next_edge + PERIOD_PS + correction;
    end
  end

endmodule
