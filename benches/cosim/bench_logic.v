`timescale 1ps/1fs

// perlite_logic with its gain scaling run ahead of the first tracked edge
// The preset start spends about a hundred ckr cycles scaling the gains before it tracks. On prepare
// this wrapper clocks the logic from its own 4 ps clock until the sequencer reaches tracking, with the
// tdc code held at the target, and then hands the clock back to ckr. No output moves meanwhile, so
// the analog blocks see nothing of it.
module bench_logic #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter integer      TARGET_CODE = 10,
  parameter integer      PREPARE_CYCLES = 250,
  parameter real         FAST_HALF_PS = 2.0
) (
  input  logic         ckr, refb, div8, div32, ref_sync, rst_n, por, prepare,
  input  logic [39:0]  q,
  input  logic         sck, csn, sdi,
  output logic         sdo,
  output logic [4:0]   band,
  output logic [254:0] fine,
  output logic         sd,
  output logic [1:0]   tdc_cal,
  output logic         gate_en, lock, lor, mon_err, cal_fail,
  output logic         tracking
);

  localparam logic [39:0] TARGET_Q = (40'd1 << TARGET_CODE) - 40'd1;

  logic fast = 1'b0, preparing = 1'b0;
  logic ckr_logic;
  logic [39:0] q_logic;

  always @(posedge prepare) begin
    preparing = 1'b1;
    for (integer k = 0; k < PREPARE_CYCLES && !core.run; k = k + 1) begin
      #(FAST_HALF_PS) fast = 1'b1;
      #(FAST_HALF_PS) fast = 1'b0;
    end
    preparing = 1'b0;
  end

  assign ckr_logic = preparing ? fast : ckr;
  assign q_logic = preparing ? TARGET_Q : q;
  assign tracking = core.run;

  perlite_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .NORM_PRESET(NORM_PRESET),
    .TRACK_START(1'b1),
    .ENABLE_RESET(1'b1)
  ) core (
    .ckr(ckr_logic), .refb, .div8, .div32, .ref_sync, .rst_n, .por, .q(q_logic),
    .sck, .csn, .sdi, .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail
  );

endmodule
