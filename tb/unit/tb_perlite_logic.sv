`timescale 1fs/1fs
module tb_perlite_logic;
  parameter bit TRACK = 1'b1;

  logic         ckr = 1'b0, refb = 1'b0, div8 = 1'b0, div32 = 1'b0, ref_sync = 1'b0, rst_n = 1'b0, por = 1'b0;
  logic [39:0]  q = '0;
  logic         sck = 1'b0, csn = 1'b1, sdi = 1'b0;
  logic         sdo, sd, gate_en, lock, lor, mon_err, cal_fail;
  logic [4:0]   band;
  logic [254:0] fine;
  logic [1:0]   tdc_cal;
  int           passed = 0, failed = 0, seed = 3;

  // presets for band 17 at the nominal tank
  perlite_logic #(
    .BAND_PRESET(5'd17), .FINE_PRESET(16'h6400), .NORM_PRESET(12'd336), .TRACK_START(TRACK)
  ) dut (.*);

  // behavioural tank: MHz against band, thermometer units and the dither unit
  real offset_mhz = 0.0, gain_mhz = 0.28, step_ps = 12.0;
  bit  ref_running = 1'b1, dco_running = 1'b1, ref_stop_level = 1'b0;
  real divr_last = 0.0, divr_before = 0.0;
  int  div8_edges = 0;

  function automatic real frequency();
    int units = 0;
    for (int k = 0; k < 255; k++) units += fine[k];
    return 4380.0 + offset_mhz - 20.9 * band - gain_mhz * (units + sd);
  endfunction

  // divided dco
  initial forever begin
    #(4.0e9 / frequency());
    if (dco_running) begin
      div8 = ~div8;
      if (div8) begin
        div8_edges++;
        if (div8_edges % 2 == 0) begin
          div32 = ~div32;
          if (div32) begin
            divr_before = divr_last;
            divr_last   = $realtime;
          end
        end
      end
    end
  end

  // reference, retimed on div8 into ref_sync and ckr
  real ref_delay_fs = 1.0e6;
  logic retimed;
  initial forever begin
    #(ref_delay_fs);
    ref_delay_fs = 4.0e6;
    refb = ref_running ? ~refb : ref_stop_level;
  end
  always @(negedge div8) begin
    ref_sync <= refb;
    retimed  <= ref_sync;
  end
  always @(posedge div8) ckr <= retimed;

  // tdc: divr against refb, captured 3 ns after refb
  always @(posedge refb) begin : tdc
    real t_ref, delta;
    int  code;
    t_ref = $realtime;
    #3.0e6;
    if (tdc_cal == 2'b10) begin
      code = $rtoi(1.0e6 / frequency() / step_ps + 0.5);
    end else if (tdc_cal == 2'b01) begin
      code = 0;
    end else begin
      delta = $abs(divr_last - t_ref) < $abs(divr_before - t_ref) ? divr_last - t_ref : divr_before - t_ref;
      if (divr_last < t_ref - 4.0e6) delta = 4.0e6;
      code = delta < 0.0 ? 0 : $rtoi(delta / 1000.0 / step_ps + 0.5);
    end
    if (code > 40) code = 40;
    q = code == 40 ? '1 : (40'd1 << code) - 1'b1;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // the bank always shows the integer part of the fine word
  int fine_mismatches = 0;
  always @(negedge ckr) if (rst_n) begin : bank_check
    int units;
    units = 0;
    for (int k = 0; k < 255; k++) units += fine[k];
    if (units != dut.word[15:8] || (units > 0 && fine[units-1] !== 1'b1)) fine_mismatches++;
  end

  // carry-select sums against plain arithmetic
  int sum_mismatches = 0;
  always @(negedge ckr) if (rst_n) begin : sum_check
    longint word_sum, integ_sum;
    word_sum  = longint'(dut.u_loop.integ[23:8]) - longint'(dut.u_loop.prop_step);
    integ_sum = longint'(dut.u_loop.integ) - longint'(dut.u_loop.integ_step);
    word_sum  = word_sum < 0 ? 0 : word_sum > 65535 ? 65535 : word_sum;
    integ_sum = integ_sum < 0 ? 0 : integ_sum > 24'hffffff ? 24'hffffff : integ_sum;
    if (dut.u_loop.word_track != word_sum || dut.u_loop.integ_next != integ_sum) sum_mismatches++;
  end

  task automatic wait_ns(input int ns);
    #(ns * 1.0e6);
  endtask

  // ns until the condition holds, -1 after the limit
  task automatic wait_lock(input int limit_ns, output int took);
    took = 0;
    while (!lock && took < limit_ns) begin
      wait_ns(8);
      took += 8;
    end
    if (!lock) took = -1;
  endtask

  // band search keeps a band within two counts of 256 periods of the nearest
  function automatic bit band_near(input int code);
    real best = 1.0e9, miss;
    for (int b = 0; b < 32; b++) begin
      miss = $abs(4380.0 + offset_mhz - 20.9 * b - gain_mhz * 128 - 4000.0);
      if (miss < best) best = miss;
    end
    miss = $abs(4380.0 + offset_mhz - 20.9 * code - gain_mhz * 128 - 4000.0);
    return miss <= best + 2.0 * 3.906;
  endfunction

  function automatic bit outputs_known();
    logic [273:0] all;
    all = {sdo, band, fine, sd, tdc_cal, gate_en, lock, lor, mon_err, cal_fail};
    for (int i = 0; i < 274; i++)
      if (all[i] !== 1'b0 && all[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // reference stopped and returned at a random phase
  task automatic dropout(input int stop_ns, input bit level, input int relock_ns = 20000);
    int  took, ckr_cycles;
    real stop_time, flag_time;
    bit  early_lock;
    logic [262:0] frozen;
    @(posedge refb);
    ref_stop_level = level;
    ref_running    = 1'b0;
    stop_time = $realtime + 8.0e6;
    wait (lor === 1'b1);
    flag_time = $realtime;
    check((flag_time - stop_time) / 8.0e6 <= 4.0,
          $sformatf("lor %.2f periods after the first missing edge", (flag_time - stop_time) / 8.0e6));
    #1 check(!lock && !gate_en, "lock or gate_en still high with lor");
    frozen = {band, fine, sd, tdc_cal};
    wait_ns(stop_ns);
    check({band, fine, sd, tdc_cal} === frozen && !lock, "codes or lock changed while the reference was stopped");
    ref_delay_fs = ($random(seed) & 8191) * 1000.0;
    ref_running  = 1'b1;

    // no lock within 64 reference periods of the return
    early_lock = 1'b0;
    ckr_cycles = 0;
    while (ckr_cycles < 66) begin
      @(posedge ckr);
      ckr_cycles++;
      if (lock) early_lock = 1'b1;
    end
    check(!early_lock, $sformatf("lock back within 64 cycles after a %0d ns dropout", stop_ns));
    wait_lock(relock_ns, took);
    check(took >= 0, $sformatf("no relock after a %0d ns dropout", stop_ns));
  endtask

  initial begin
    int took, band_clean;
    real worst;

    #20.0e6 rst_n = 1'b1;
    wait_ns(200);
    check(outputs_known(), "unknown output after reset");
    check(!lock && !gate_en && !cal_fail, "flags set after reset");

    if (TRACK) begin
      check(band == 5'd17 && dut.word == 16'h6400, "presets not on the codes after reset");

      // preset start
      wait_lock(20000, took);
      check(took >= 0 && took < 10000, $sformatf("preset start locked after %0d ns", took));
      wait_ns(100);
      check(gate_en, "gate_en low in lock with the output enabled");

      // loss of reference, stopped high and low
      dropout(300, 1'b1);
      dropout(3000, 1'b0);

      // dco stops: the watchdog raises mon_err and clears lock and the gate
      @(posedge refb);
      dco_running = 1'b0;
      wait_ns(8 * 8);
      check(mon_err && !lock && !gate_en && !lor, "dco stopped without mon_err, or lock held");
      dco_running = 1'b1;
      wait_ns(100);
      check(!mon_err || dut.mon_err_ckr, "mon_err held by the watchdog after the dco returned");
      check(!lock, "lock back at once after the dco returned");
      wait_lock(20000, took);
      check(took >= 0, "no relock after the dco returned");

      // tank jumps out of the fine range, then comes back
      offset_mhz = 46.0;
      took = 0;
      while (!cal_fail && took < 60000) begin
        wait_ns(100);
        took += 100;
      end
      check(cal_fail && !lock && dut.integral == 16'hffff, "fine word at its end without cal_fail");
      offset_mhz = 0.0;
      wait_ns(3000);
      check(!cal_fail, "cal_fail held after the fine word left its end");
      wait_lock(20000, took);
      check(took >= 0, "no relock after the fine word left its end");
    end else begin
      // calibration from reset
      wait_lock(80000, took);
      check(took >= 0, $sformatf("no lock after calibration, state %0d", dut.state_code));
      check(!cal_fail, "cal_fail after a good calibration");
      band_clean = band;
      check(band_near(band), $sformatf("band %0d is not the nearest", band));
      $display("calibration: lock after %0d ns at band %0d, fine word %h, %.3f MHz", took, band, dut.word, frequency());
      check($abs(frequency() - 4000.0) < 1.0, $sformatf("locked at %.3f MHz", frequency()));

      // dropout two periods before the end of a band search window
      rst_n = 1'b0;
      wait_ns(50);
      rst_n = 1'b1;
      wait (dut.u_band_search.step == 3'd3 && dut.u_band_search.window == 8'd253);
      dropout(3000, 1'b0, 80000);
      check(band_near(band), $sformatf("band %0d after a dropout in band search, %0d without", band, band_clean));

      // dropout during frequency acquisition
      rst_n = 1'b0;
      wait_ns(50);
      rst_n = 1'b1;
      wait (dut.state_code == 4'd2);
      wait_ns(4000);
      dropout(3000, 1'b1, 80000);
      check($abs(frequency() - 4000.0) < 1.0, $sformatf("locked at %.3f MHz after a dropout in acquisition", frequency()));

      // tank out of reach
      offset_mhz = 400.0;
      rst_n = 1'b0;
      wait_ns(50);
      rst_n = 1'b1;
      wait_ns(12000);
      check(cal_fail && !lock && !gate_en, "no cal_fail for a tank out of reach");
    end

    check(fine_mismatches == 0, $sformatf("%0d cycles with the bank off the fine word", fine_mismatches));
    check(sum_mismatches == 0, $sformatf("%0d cycles with a carry-select sum wrong", sum_mismatches));
    $display("tb_perlite_logic (track start %0d): %0d passed, %0d failed", TRACK, passed, failed);
    if (failed != 0) $fatal(1, "tb_perlite_logic failed");
    $finish;
  end
endmodule
