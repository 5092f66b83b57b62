`timescale 1ps/1fs

// vlnggen's shim passes ports of up to 16 bits only, so the buses are cut into 16-bit words
module perlite_cosim #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter bit          TRACK_START = 1'b0,
  parameter real         WARMUP_PS = 16000.0,
  parameter real         LAG_PS = 500.0,
  parameter real         STEP_PS = 100.0,
  parameter integer      STEP_AFTER = 2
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

  logic ckr, refb, div8, div32, ref_sync, divr, sck, csn, sdi;
  assign {ckr, refb, div8, div32, ref_sync, divr, sck, csn, sdi} = clocks[15:7];

  // the bench's reference and reset, placed on divr
  logic reference, rst_n;
  reference_source #(
    .WARMUP_PS(WARMUP_PS), .LAG_PS(LAG_PS), .STEP_PS(STEP_PS), .STEP_AFTER(STEP_AFTER)
  ) bench_reference (
    .divr, .reference, .reset_n(rst_n)
  );

  logic [4:0] band;
  logic [254:0] fine;
  logic sd, sdo, gate_en, lock, lor, mon_err, cal_fail;
  logic [1:0] tdc_cal;

  perlite_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .NORM_PRESET(NORM_PRESET),
    .TRACK_START(TRACK_START),
    .ENABLE_RESET(1'b1)
  ) core (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n,
    .q({q_top, q_middle, q_bottom}),
    .sck, .csn, .sdi, .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail
  );

  assign status = {sdo, band, sd, tdc_cal, gate_en, lock, lor, mon_err, cal_fail, reference, rst_n};
  assign {fine_15, fine_14, fine_13, fine_12, fine_11, fine_10, fine_09, fine_08,
          fine_07, fine_06, fine_05, fine_04, fine_03, fine_02, fine_01, fine_00} = fine;

endmodule
