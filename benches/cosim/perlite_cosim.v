`timescale 1ps/1fs

// vlnggen's shim passes ports of up to 16 bits only, so the buses are cut into 16-bit words
module perlite_cosim #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter real         FIRST_PS = 1000.0,
  parameter real         LAG_PS = 500.0,
  parameter real         OUTPUT_DELAY_PS = 400.0,
  parameter real         TARGET_CODE = 10.5,
  parameter real         STEP_PS = 100.0,
  parameter integer      STEP_AFTER = 2,
  parameter integer      LAST_EDGE = 13
) (
  input  logic [15:0] clocks,
  input  logic [7:0]  q_top,
  input  logic [15:0] q_middle,
  input  logic [15:0] q_bottom,
  output logic [15:0] status,
  output logic [15:0] fine_00, fine_01, fine_02, fine_03,
  output logic [15:0] fine_04, fine_05, fine_06, fine_07,
  output logic [15:0] fine_08, fine_09, fine_10, fine_11,
  output logic [15:0] fine_12, fine_13, fine_14,
  output logic [14:0] fine_15
);

  logic ckr, refb, div8, div32, ref_sync, divr, sck, csn, sdi, por;
  assign {ckr, refb, div8, div32, ref_sync, divr, sck, csn, sdi, por} = clocks[15:6];

  logic [39:0] q;
  assign q = {q_top, q_middle, q_bottom};

  // the bench's reference and reset, placed on divr with no servo
  logic reference, rst_n, prepare;
  integer placed;
  reference_source #(
    .FIRST_PS(FIRST_PS), .LAG_PS(LAG_PS), .OUTPUT_DELAY_PS(OUTPUT_DELAY_PS), .SERVO_PERIODS(0),
    .TARGET_CODE(TARGET_CODE), .STEP_PS(STEP_PS), .STEP_AFTER(STEP_AFTER)
  ) bench_reference (
    .divr, .code(6'($countones(q))), .reference, .reset_n(rst_n), .prepare, .placed
  );

  logic [4:0] band;
  logic [254:0] fine;
  logic sd, sdo, gate_en, lock, lor, mon_err, cal_fail, tracking;
  logic [1:0] tdc_cal;

  bench_logic #(
    .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .NORM_PRESET(NORM_PRESET),
    .TARGET_CODE(integer'(TARGET_CODE))
  ) core (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n, .por, .prepare, .q,
    .sck, .csn, .sdi, .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail, .tracking
  );

  // the run stops a nanosecond after the last edge, once its divr edge has passed
  logic done = 1'b0;
  always @(placed) if (placed == LAST_EDGE) done <= #(1000.0) 1'b1;

  // The run starts in lock, but the lock flag needs 64 periods of its own, so the output gate is
  // held open as it is in lock and the supply power holds the output chain's share.
  logic [15:0] status_bits;
  assign status_bits = {tracking, band, sd, tdc_cal, 1'b1, lock, lor, mon_err, done, reference, rst_n};

  // d_cosim starts every output at 0, so a bit whose start value is 1 leaves inverted and the deck
  // bridges it back with an inverted bridge. The analog blocks then see the preset codes from the
  // operating point on, and the band bank's switch nodes need no time to settle.
  localparam logic [15:0]  STATUS_START = {1'b0, BAND_PRESET, 3'b000, 1'b1, 6'd0};
  localparam logic [254:0] FINE_START = (255'd1 << FINE_PRESET[15:8]) - 255'd1;

  assign status = status_bits ^ STATUS_START;
  assign {fine_15, fine_14, fine_13, fine_12, fine_11, fine_10, fine_09, fine_08,
          fine_07, fine_06, fine_05, fine_04, fine_03, fine_02, fine_01, fine_00} = fine ^ FINE_START;

endmodule
