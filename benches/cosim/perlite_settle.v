`timescale 1ps/1fs

// vlnggen's shim passes ports of up to 16 bits only, so the buses are cut into words
module perlite_settle #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter real         F_BAND_HZ = 4.036e9,
  parameter real         K_FINE_HZ = 0.28e6,
  parameter real         DIV8_DELAY_PS = 100.0,
  parameter real         DIV32_DELAY_PS = 200.0,
  parameter integer      RETIME_CYCLES = 2,
  parameter real         DIVR_DELAY_PS = 40.0,
  parameter real         WARMUP_PS = 8000.0,
  parameter real         LAG_PS = 500.0,
  parameter real         STEP_PS = 100.0,
  parameter integer      STEP_AFTER = 20
) (
  input  logic [7:0]  clocks,
  input  logic [7:0]  q_top,
  input  logic [15:0] q_middle,
  input  logic [15:0] q_bottom,
  output logic [7:0]  dividers,
  output logic [7:0]  status
);

  logic ckr, refb, ref_sync;
  assign {ckr, refb, ref_sync} = clocks[7:5];

  logic [39:0] q;
  assign q = {q_top, q_middle, q_bottom};

  logic div8 = 1'b0, div32 = 1'b0, divr = 1'b0, divr2 = 1'b0;
  logic reference, rst_n;
  assign dividers = {div8, div32, divr, divr2, reference, rst_n, 2'b00};

  // the bench's reference and reset, placed on divr
  reference_source #(
    .WARMUP_PS(WARMUP_PS), .LAG_PS(LAG_PS), .STEP_PS(STEP_PS), .STEP_AFTER(STEP_AFTER)
  ) bench_reference (
    .divr, .reference, .reset_n(rst_n)
  );

  logic [4:0] band;
  logic [254:0] fine;
  logic sd, sdo, gate_en, lock, lor, mon_err, cal_fail;
  logic [1:0] tdc_cal;
  assign status = {tdc_cal, gate_en, lock, lor, mon_err, cal_fail, sd};

  perlite_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .NORM_PRESET(NORM_PRESET),
    .TRACK_START(1'b1),
    .ENABLE_RESET(1'b1)
  ) core (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n, .q,
    .sck(1'b0), .csn(1'b1), .sdi(1'b0), .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail
  );

  // dco at the preset band: f = f_band - k_fine * units
  integer units;
  always_comb begin
    units = 0;
    for (int k = 0; k < 255; k++) units = units + int'(fine[k]);
    units = units + int'(sd);
  end

  real frequency;
  assign frequency = F_BAND_HZ - K_FINE_HZ * real'(units);

  longint cycles = 0;
  realtime last_edge = 0.0;
  real last_frequency = 4.0e9;

  function automatic bit edge_cycle(longint cycle);
    longint place;
    place = cycle % 32;
    return cycle % 4 == 0 || place == RETIME_CYCLES || place == RETIME_CYCLES + 1 ||
           place == RETIME_CYCLES + 16 || place == RETIME_CYCLES + 17;
  endfunction

  // The oscillator wakes only on cycles that move an output, so ngspice sees no event in between.
  // A code change inside such a stretch takes effect at its end, a phase error under 0.1 ps.
  longint next;
  always begin
    next = cycles + 1;
    while (!edge_cycle(next)) next = next + 1;
    #(real'(next - cycles) * 1.0e12 / frequency);
    cycles = next;
    last_edge = $realtime;
    last_frequency = frequency;
    if (cycles % 4 == 0) div8 <= #(DIV8_DELAY_PS) ~div8;
    if (cycles % 16 == 0) div32 <= #(DIV32_DELAY_PS) ~div32;
    if (cycles % 32 == RETIME_CYCLES) divr <= #(DIVR_DELAY_PS) 1'b1;
    if (cycles % 32 == RETIME_CYCLES + 16) divr <= #(DIVR_DELAY_PS) 1'b0;
    if (cycles % 32 == RETIME_CYCLES + 1) divr2 <= #(DIVR_DELAY_PS) 1'b1;
    if (cycles % 32 == RETIME_CYCLES + 17) divr2 <= #(DIVR_DELAY_PS) 1'b0;
  end

  // trace at every reference edge: time, dco phase in cycles, units, band, code, lock
  integer code;

  always @(posedge refb) begin
    code = 0;
    for (int k = 0; k < 40; k++) code = code + int'(q[k]);
    $display("trace %0.3f %0.6f %0d %0d %0d %0d %0d", $realtime,
            real'(cycles) + ($realtime - last_edge) * last_frequency * 1.0e-12,
            units, band, code, lock, lor);
  end

endmodule
