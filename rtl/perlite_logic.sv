module perlite_logic #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter bit          TRACK_START = 1'b0,
  parameter bit          ENABLE_RESET = 1'b1
) (
  input  logic         ckr, refb, div8, div32, ref_sync, rst_n, por,
  input  logic [39:0]  q,
  input  logic         sck, csn, sdi,
  output logic         sdo,
  output logic [4:0]   band,
  output logic [254:0] fine,
  output logic         sd,
  output logic [1:0]   tdc_cal,
  output logic         gate_en, lock, lor, mon_err, cal_fail
);
  // codes from reset, so the DCO starts where the sequencer will start
  localparam logic [4:0]  BAND_RESET = TRACK_START ? BAND_PRESET : 5'd16;
  localparam logic [15:0] WORD_RESET = TRACK_START ? FINE_PRESET : 16'h8000;
  localparam logic [11:0] NORM_RESET = TRACK_START ? NORM_PRESET : 12'd0;

  logic        rst_ckr_n, rst_div8_n, rst_div32_n, rst_refb_n, hold_n;
  logic        lor_div8, dco_dead, lost;
  logic        lor_ckr, dead_ckr;
  logic [39:0] q_sample;
  logic [5:0]  code;
  logic [12:0] div8_count;

  logic        enable, autogate_off, track_start, restart;
  logic [4:0]  band_preset;
  logic [15:0] fine_preset;
  logic [11:0] norm_preset, kp, ki, fine_gain, norm, monitor_count;

  logic        cancel, preset_load, centre_load, run, sequence_fail;
  logic        band_start, band_done, band_fail;
  logic        acquire_start, acquire_done, acquire_fail, acquire_load;
  logic        normalise_start, normalise_done, normalise_fail;
  logic        scale_start, scale_done;
  logic [3:0]  state_code;
  logic signed [7:0] band_error;
  logic [15:0] acquire_word, load_word, word, integral;
  logic [7:0]  fraction, level, level_borrow;
  logic        borrow;
  logic        loop_load;

  logic signed [12:0] phase_error;
  logic        lock_ckr, end_fail, mon_err_ckr, gate_ckr;
  logic        dropout;
  logic        lock_div8, gate_div8, autogate_div8;

  // reset synchronisers, one a domain
  // The bias block's power-on flag resets the logic too, beside rst_n.
  logic reset_n;
  assign reset_n = rst_n & ~por;
  reset_sync u_rst_ckr   (.clk(ckr),   .arst_n(reset_n), .rst_n(rst_ckr_n));
  reset_sync u_rst_div8  (.clk(div8),  .arst_n(reset_n), .rst_n(rst_div8_n));
  reset_sync u_rst_div32 (.clk(div32), .arst_n(reset_n), .rst_n(rst_div32_n));
  reset_sync u_rst_refb  (.clk(refb),  .arst_n(reset_n), .rst_n(rst_refb_n));

  // loss of reference on div8, dco watchdog on refb
  lor_detect u_lor (.div8(div8), .rst_n(rst_div8_n), .ref_sync(ref_sync), .lor(lor_div8));

  dco_watchdog u_watchdog (
    .refb(refb), .refb_rst_n(rst_refb_n), .div32(div32), .div32_rst_n(rst_div32_n),
    .dead(dco_dead)
  );

  // Either loss asserts hold_n at once, while ckr may be stopped, and releases
  // it two ckr cycles after the loss has gone, like a reset.
  assign lost = lor_div8 | dco_dead;
  reset_sync u_hold (.clk(ckr), .arst_n(reset_n & ~lost), .rst_n(hold_n));

  // The dropout flag belongs to the hold reset domain. It stays set through a
  // loss and one cycle beyond, so a calibration window open across a dropout
  // is measured again. It needs no synchroniser, because lor and the watchdog
  // rise only after ckr has stopped and hold_n is released on a ckr edge.
  always_ff @(posedge ckr or negedge hold_n)
    if (!hold_n) dropout <= 1'b1;
    else         dropout <= 1'b0;

  sync2 #(.WIDTH(2)) u_to_ckr (
    .clk(ckr), .rst_n(rst_ckr_n), .d({lor_div8, dco_dead}), .q({lor_ckr, dead_ckr})
  );

  // The tdc code is held from at most 3.4 ns after refb and ckr samples it no
  // earlier than 4 ns, so it goes straight into flops and is counted after.
  always_ff @(posedge ckr or negedge rst_ckr_n)
    if (!rst_ckr_n) q_sample <= '0;
    else            q_sample <= q;

  ones_count u_ones (.bits(q_sample), .count(code));

  clock_counter #(.WIDTH(13), .LOW_WIDTH(3)) u_div8_count (
    .count_clk(div8), .count_rst_n(rst_div8_n), .clk(ckr), .rst_n(rst_ckr_n),
    .count(div8_count)
  );

  register_block #(
    .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .NORM_PRESET(NORM_PRESET),
    .TRACK_START(TRACK_START), .ENABLE_RESET(ENABLE_RESET)
  ) u_registers (
    .ckr(ckr), .rst_n(rst_ckr_n), .sck(sck), .csn(csn), .sdi(sdi), .sdo(sdo),
    .enable(enable), .autogate_off(autogate_off), .track_start(track_start), .restart(restart),
    .band_preset(band_preset), .fine_preset(fine_preset), .norm_preset(norm_preset),
    .kp(kp), .ki(ki), .fine_gain(fine_gain),
    .status({4'd0, state_code, 3'd0, dead_ckr, cal_fail, mon_err_ckr, lor_ckr, lock_ckr}),
    .band(band), .word(word), .norm(norm), .monitor_count(monitor_count)
  );

  sequencer u_sequencer (
    .ckr(ckr), .rst_n(rst_ckr_n), .restart(restart), .track_start(track_start),
    .band_done(band_done), .band_fail(band_fail),
    .acquire_done(acquire_done), .acquire_fail(acquire_fail),
    .normalise_done(normalise_done), .normalise_fail(normalise_fail),
    .scale_done(scale_done),
    .cancel(cancel), .preset_load(preset_load), .centre_load(centre_load),
    .band_start(band_start), .acquire_start(acquire_start),
    .normalise_start(normalise_start), .scale_start(scale_start),
    .run(run), .fail(sequence_fail), .state_code(state_code)
  );

  band_search #(.BAND_RESET(BAND_RESET)) u_band_search (
    .ckr(ckr), .rst_n(rst_ckr_n), .start(band_start), .cancel(cancel), .abort(dropout),
    .count(div8_count), .reach(fine_gain[11:7]),
    .load(preset_load), .load_band(band_preset),
    .band(band), .done(band_done), .fail(band_fail), .error(band_error)
  );

  freq_acquire u_acquire (
    .ckr(ckr), .rst_n(rst_ckr_n), .start(acquire_start), .cancel(cancel), .abort(dropout),
    .count(div8_count), .initial_error(band_error), .fine_gain(fine_gain), .word(word),
    .load(acquire_load), .load_word(acquire_word), .done(acquire_done), .fail(acquire_fail)
  );

  tdc_normalise #(.NORM_RESET(NORM_RESET)) u_normalise (
    .ckr(ckr), .rst_n(rst_ckr_n), .start(normalise_start), .cancel(cancel), .abort(dropout),
    .code(code), .load(preset_load), .load_norm(norm_preset),
    .tdc_cal(tdc_cal), .norm(norm), .done(normalise_done), .fail(normalise_fail)
  );

  // fine word loads: preset, centre code for calibration, acquisition steps
  assign loop_load = preset_load | centre_load | acquire_load;
  assign load_word = preset_load ? fine_preset : centre_load ? 16'h8000 : acquire_word;

  phase_loop #(.WORD_RESET(WORD_RESET)) u_loop (
    .ckr(ckr), .rst_n(rst_ckr_n), .run(run), .thermometer(q_sample), .code(code),
    .norm(norm), .kp(kp), .ki(ki), .scale_start(scale_start), .scale_done(scale_done),
    .load(loop_load), .load_word(load_word),
    .word(word), .fraction(fraction), .level(level), .level_borrow(level_borrow),
    .borrow(borrow), .integral(integral),
    .phase_error(phase_error)
  );

  // integer part to the thermometer bank, fraction to the dither unit
  thermometer #(.LEVEL_RESET(WORD_RESET[15:8])) u_thermometer (
    .clk(ckr), .rst_n(rst_ckr_n), .level(level), .level_borrow(level_borrow), .borrow(borrow),
    .fine(fine)
  );

  sigma_delta u_sigma_delta (.clk(ckr), .rst_n(rst_ckr_n), .fraction(fraction), .sd(sd));

  lock_detect u_lock (
    .ckr(ckr), .rst_n(rst_ckr_n), .hold_n(hold_n), .run(run),
    .phase_error(phase_error), .norm(norm), .integral(integral),
    .lock(lock_ckr), .end_fail(end_fail)
  );

  freq_monitor u_monitor (
    .div32(div32), .div32_rst_n(rst_div32_n), .ckr(ckr), .rst_n(rst_ckr_n), .hold_n(hold_n),
    .mon_err(mon_err_ckr), .last_count(monitor_count)
  );

  // A failed calibration holds cal_fail until a restart, but a fine word at
  // its end raises it only while the word stays there.
  always_ff @(posedge ckr or negedge rst_ckr_n)
    if (!rst_ckr_n) begin
      cal_fail <= 1'b0;
      gate_ckr <= 1'b0;
    end else begin
      cal_fail <= sequence_fail | end_fail;
      gate_ckr <= lock_ckr & enable & (autogate_off | ~mon_err_ckr);
    end

  // outputs in the div8 domain, which runs while the reference is lost
  sync2 #(.WIDTH(3)) u_to_div8 (
    .clk(div8), .rst_n(rst_div8_n),
    .d({lock_ckr, gate_ckr, ~autogate_off}), .q({lock_div8, gate_div8, autogate_div8})
  );

  assign lor     = lor_div8;
  assign lock    = lock_div8 & ~lor_div8 & ~dco_dead;
  assign gate_en = gate_div8 & ~(autogate_div8 & lor_div8) & ~dco_dead;
  assign mon_err = mon_err_ckr | dco_dead;
endmodule
