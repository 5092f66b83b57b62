`timescale 1ps/1fs

// vlnggen's shim passes ports of up to 16 bits only, so the buses are cut into words
// Every output leaves through d_cosim LEAD_PS late, so the oscillator runs LEAD_PS ahead of the
// analog time and its edges land where it placed them. d_cosim then never cuts a time step back.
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
  parameter real         LEAD_PS = 400.0,
  parameter real         LAG_PS = 500.0,
  parameter integer      SERVO_PERIODS = 3,
  parameter real         TARGET_CODE = 10.5,
  parameter real         STEP_ESTIMATE_PS = 12.0,
  parameter real         CAPTURE_PS = 3500.0,
  parameter real         STEP_PS = 100.0,
  parameter integer      STEP_AFTER = 4,
  parameter integer      SETTLE_PERIODS = 150,
  parameter integer      HOLD_PERIODS = 32,
  parameter integer      CODE_WINDOW = 3,
  parameter integer      MAX_PERIODS = 320
) (
  input  logic [7:0]  clocks,
  input  logic [7:0]  q_top,
  input  logic [15:0] q_middle,
  input  logic [15:0] q_bottom,
  output logic [7:0]  dividers,
  output logic [7:0]  status
);

  localparam integer STEP_EDGE = (SERVO_PERIODS > 0 ? SERVO_PERIODS - 1 : 0) + STEP_AFTER;

  logic ckr, refb, ref_sync;
  assign {ckr, refb, ref_sync} = clocks[7:5];

  logic [39:0] q;
  assign q = {q_top, q_middle, q_bottom};

  logic div8 = 1'b0, div32 = 1'b0, divr = 1'b0, divr2 = 1'b0;
  logic reference, rst_n, prepare, done = 1'b0;
  integer placed;
  assign dividers = {div8, divr, divr2, reference, rst_n, done, 2'b00};

  integer code;
  assign code = $countones(q);

  reference_source #(
    .LAG_PS(LAG_PS), .SERVO_PERIODS(SERVO_PERIODS), .TARGET_CODE(TARGET_CODE),
    .STEP_ESTIMATE_PS(STEP_ESTIMATE_PS), .CAPTURE_PS(CAPTURE_PS), .STEP_PS(STEP_PS), .STEP_AFTER(STEP_AFTER)
  ) bench_reference (
    .divr, .code(6'(code)), .reference, .reset_n(rst_n), .prepare, .placed
  );

  logic [4:0] band;
  logic [254:0] fine;
  logic sd, sdo, gate_en, lock, lor, mon_err, cal_fail, tracking;
  logic [1:0] tdc_cal;
  assign status = {tdc_cal, gate_en, lock, lor, mon_err, cal_fail, tracking};

  bench_logic #(
    .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .NORM_PRESET(NORM_PRESET),
    .TARGET_CODE(integer'(TARGET_CODE))
  ) core (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n, .por(1'b0), .prepare, .q,
    .sck(1'b0), .csn(1'b1), .sdi(1'b0), .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail, .tracking
  );

  // dco at the preset band: f = f_band - k_fine * units
  integer units;
  assign units = $countones(fine) + integer'(sd);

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

  // trace of each reference period, and the stop flag
  // refb arrives in analog time, so the oscillator's phase is taken LEAD_PS back. The trace goes to
  // standard output: vlnggen's shim deletes the Verilator context after setup, so $fopen would use
  // freed memory.
  real phase, phase_last = -1.0;
  realtime refb_time;
  integer count, held = 0;

  always @(posedge refb) begin
    refb_time = $realtime;
    phase = real'(cycles) + ($realtime - LEAD_PS - last_edge) * last_frequency * 1.0e-12;
    #(CAPTURE_PS);
    $display("perlite_trace %0.3f %0.6f %0d %0d %0d %0d %0d %0d %0d", refb_time, phase, units, band, code,
             lock, lor, tracking, placed);
    $fflush();

    // refb reaches the logic up to one analog time step after its crossing (40 ps at slow), so whole
    // cycles come from the rounded phase advance; between floors they flip 31 and 33 near an integer
    count = phase_last < 0.0 ? 0 : $rtoi(phase - phase_last + 0.5);
    phase_last = phase;
    // the locked test counts whole periods and the code window; the lock flag is judged at the end
    if (count == 32 && (real'(code) - TARGET_CODE <= CODE_WINDOW) && (TARGET_CODE - real'(code) <= CODE_WINDOW))
      held = held + 1;
    else
      held = 0;
    if ((lock && held >= HOLD_PERIODS && placed - STEP_EDGE >= SETTLE_PERIODS) || placed >= MAX_PERIODS)
      done <= 1'b1;
  end

endmodule
