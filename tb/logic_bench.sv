`timescale 1ps/1fs

module logic_bench;

  localparam real REFERENCE_PS = 8000.0;
  localparam real HALF_PS = REFERENCE_PS / 2.0;
  localparam real TARGET_HZ = 4.0e9;
  localparam real RELEASE_PS = 22000.0;
  localparam int LOCK_PERIODS = 10000;

  logic ref_in = 0, rst_n, por = 1;
  logic sck = 0, csn = 1, sdi = 0;
  logic sdo, clk_p, clk_n, lock, lor, mon_err, cal_fail;

  perlite_model dut (
    .ref_in, .rst_n, .por, .sck, .csn, .sdi, .sdo,
    .clk_p, .clk_n, .lock, .lor, .mon_err, .cal_fail
  );

  string case_name;
  int seed = 1;
  int failures = 0;

  task automatic fail(input string reason);
    failures++;
    $display("fail %s", reason);
  endtask

  // reference with stop and return
  bit stop_request = 0;
  logic stop_level = 1;
  bit stopped = 0;
  real return_delay = 0.0;
  real t_edge = 0.0;

  initial begin : reference
    real start;
    start = 0.0;
    void'($value$plusargs("phase_ps=%g", start));
    #(start);
    forever begin
      ref_in = ~ref_in;
      t_edge = $realtime;
      if (stop_request && ref_in == stop_level) begin
        stopped = 1;
        wait (!stop_request);
        #(return_delay);
        stopped = 0;
      end else
        #(HALF_PS);
    end
  end

  // stop after the next edge to the level and return after the duration
  real t_missing;
  task automatic stop_reference(input logic level, input real duration_ps, input real shift_ps);
    int grid;
    real t_return;
    stop_level = level;
    stop_request = 1;
    wait (stopped);
    t_missing = t_edge + HALF_PS;
    #(duration_ps);
    grid = int'($ceil(($realtime - t_edge) / REFERENCE_PS));
    t_return = t_edge + HALF_PS + grid * REFERENCE_PS + shift_ps;
    return_delay = t_return - $realtime;
    stop_request = 0;
    wait (!stopped);
  endtask

  function automatic real random_phase();
    return $dist_uniform(seed, 0, 7999) * 1.0;
  endfunction

  // lock bookkeeping
  real t_lock_rise = -1.0;
  int lock_while_stopped = 0;
  always @(posedge lock) begin
    t_lock_rise = $realtime;
    if (stopped) lock_while_stopped++;
  end

  task automatic wait_lock(input int periods, output bit locked);
    int held;
    held = 0;
    locked = 0;
    for (int k = 0; k < periods && !locked; k++) begin
      #(REFERENCE_PS);
      held = lock === 1'b1 ? held + 1 : 0;
      locked = held >= 64;
    end
  endtask

  task automatic hold_lock(input int periods, input string step);
    for (int k = 0; k < periods; k++) begin
      #(REFERENCE_PS);
      if (lock !== 1'b1 || mon_err !== 1'b0 || cal_fail !== 1'b0) begin
        fail($sformatf("%s: lock dropped or flag set after %0d periods", step, k));
        return;
      end
    end
  endtask

  task automatic lock_from_reset(output bit locked);
    wait_lock(LOCK_PERIODS, locked);
    if (!locked) fail($sformatf("no lock from reset, band %0d fine %0d cal_fail %b", dut.band, dut.fine_count, cal_fail));
  endtask

  // register write at 5 MHz: write flag, address, 16 bits
  task automatic write_register(input logic [6:0] address, input logic [15:0] data);
    logic [23:0] frame;
    frame = {1'b0, address, data};
    csn = 0;
    #400000;
    for (int k = 23; k >= 0; k--) begin
      sdi = frame[k];
      #100000 sck = 1;
      #100000 sck = 0;
    end
    #400000 csn = 1;
  endtask

  // cases
  task automatic case_lock();
    bit locked;
    lock_from_reset(locked);
    if (!locked) return;
    $display("measure lock_time_us %.3f", (t_lock_rise - RELEASE_PS) / 1e6);
    $display("note band %0d fine %0d code %0d", dut.band, dut.fine_count, dut.code);
    hold_lock(256, "after lock");
  endtask

  task automatic case_enable();
    bit locked;
    lock_from_reset(locked);
    if (!locked) return;
    for (int round = 0; round < 4; round++) begin
      #(random_phase());
      write_register(7'h00, 16'h0000);
      #(32 * REFERENCE_PS);
      if (dut.gate_open !== 1'b0) fail("output still enabled after the enable bit was cleared");
      #(random_phase());
      write_register(7'h00, 16'h0001);
      #(32 * REFERENCE_PS);
      if (dut.gate_open !== 1'b1) fail("output not enabled after the enable bit was set");
    end
  endtask

  task automatic case_reset();
    bit locked;
    lock_from_reset(locked);
    if (!locked) return;
    for (int round = 0; round < 2; round++) begin
      #(random_phase());
      rst_n = 0;
      #(random_phase() + 20000.0);
      if (lock !== 1'b0 || dut.gate_open !== 1'b0) fail("lock or output on during reset");
      rst_n = 1;
      wait_lock(LOCK_PERIODS, locked);
      if (!locked) begin
        fail("no lock after a reset while locked");
        return;
      end
    end
  endtask

  task automatic case_unreachable();
    bit rose;
    rose = 0;
    for (int k = 0; k < LOCK_PERIODS; k++) begin
      #(REFERENCE_PS);
      if (lock !== 1'b0) rose = 1;
    end
    if (rose) fail("lock rose on a tank no band reaches");
    if (cal_fail !== 1'b1) fail($sformatf("no cal_fail, band %0d fine %0d", dut.band, dut.fine_count));
    if (lock !== 1'b0) fail("lock high at the end");
  endtask

  task automatic case_refstop(input logic level, input real duration_ps);
    bit locked, early;
    real t_drop, returned;
    lock_from_reset(locked);
    if (!locked) return;
    hold_lock(64, "before stop");

    fork
      stop_reference(level, duration_ps, random_phase());
      begin
        wait (stopped);
        wait (lock === 1'b0);
        t_drop = $realtime;
      end
    join_any
    wait (!stopped);
    if (lock_while_stopped) fail("lock rose while the reference was stopped");
    if (lock !== 1'b0) fail("lock high when the reference returned");
    else if ((t_drop - t_missing) / REFERENCE_PS > 4.0)
      fail($sformatf("lock fell %.2f periods after the first missing edge", (t_drop - t_missing) / REFERENCE_PS));

    // lock only after 64 good cycles on the returned reference
    early = 0;
    returned = $realtime;
    for (int k = 0; k < 64; k++) begin
      #(REFERENCE_PS);
      if (lock !== 1'b0) early = 1;
    end
    if (early) fail("lock returned within 64 periods of the reference");
    wait_lock(LOCK_PERIODS, locked);
    if (!locked) fail($sformatf("no relock, cal_fail %b fine %0d", cal_fail, dut.fine_count));
    else begin
      $display("measure relock_us %.3f", (t_lock_rise - returned) / 1e6);
      hold_lock(128, "after relock");
    end
  endtask

  task automatic case_dcostop();
    bit locked;
    real t_stop;
    int k;
    lock_from_reset(locked);
    if (!locked) return;
    hold_lock(64, "before stop");
    dut.dco_run = 0;
    t_stop = $realtime;
    for (k = 0; k < 64 && !(mon_err === 1'b1 && lock === 1'b0); k++) #(REFERENCE_PS / 8.0);
    $display("measure watchdog_periods %.2f", ($realtime - t_stop) / REFERENCE_PS);
    if (mon_err !== 1'b1 || lock !== 1'b0)
      fail($sformatf("mon_err %b lock %b eight periods after the DCO stopped", mon_err, lock));
    #(10 * REFERENCE_PS);
    if (mon_err !== 1'b1 || lock !== 1'b0) fail("mon_err or lock did not hold while the DCO is stopped");
  endtask

  task automatic case_calstep(input string trigger, input real at_us);
    bit locked;
    if (trigger == "time") #(at_us * 1e6);
    else if (trigger == "acquisition") wait (dut.fine_count != 128 && dut.tdc_cal == 2'b00);
    else if (trigger == "normalisation") wait (dut.tdc_cal != 2'b00);
    else $fatal(1, "unknown trigger %s", trigger);
    $display("note dropout at %.3f us, band %0d fine %0d tdc_cal %b", $realtime / 1e6, dut.band, dut.fine_count, dut.tdc_cal);
    stop_reference($dist_uniform(seed, 0, 1), 300000.0, random_phase());
    wait_lock(LOCK_PERIODS, locked);
    if (!locked) fail($sformatf("no lock after a dropout at %s, cal_fail %b band %0d fine %0d", trigger, cal_fail, dut.band, dut.fine_count));
    else hold_lock(128, "after lock");
  endtask

  task automatic case_endfine(input int target, input real shift_ps);
    bit locked;
    real step_hz;
    int k;
    lock_from_reset(locked);
    if (!locked) return;

    // drift the tank until the loop holds the fine word near the end
    step_hz = target < dut.fine_count ? -16e3 : 16e3;
    for (k = 0; k < 20000 && dut.fine_count != target; k++) begin
      #(REFERENCE_PS);
      dut.offset_hz += step_hz;
    end
    if (dut.fine_count != target) begin
      fail($sformatf("fine word did not reach %0d, at %0d", target, dut.fine_count));
      return;
    end
    hold_lock(64, "at the fine end");
    $display("note fine %0d offset %.2f MHz", dut.fine_count, dut.offset_hz / 1e6);

    stop_reference(1'b1, 300000.0, shift_ps);
    wait_lock(LOCK_PERIODS, locked);
    if (!locked) fail($sformatf("no relock near fine %0d, cal_fail %b fine %0d", target, cal_fail, dut.fine_count));
    else hold_lock(128, "after relock");
  endtask

  task automatic case_lor(input real frequency_hz);
    real worst, periods;
    int k;
    dut.force_hz = frequency_hz;
    #(1e6);
    worst = 0.0;
    for (int round = 0; round < 4; round++) begin
      for (k = 0; k < 125; k++) begin
        #(REFERENCE_PS);
        if (lor !== 1'b0) begin
          fail($sformatf("false lor at %.2f GHz", frequency_hz / 1e9));
          return;
        end
      end
      #(random_phase());
      fork
        stop_reference(round % 2, 300000.0, random_phase());
        begin
          wait (stopped);
          wait (lor === 1'b1);
          periods = ($realtime - t_missing) / REFERENCE_PS;
        end
      join_any
      wait (!stopped);
      if (lor !== 1'b1) begin
        fail($sformatf("no lor while the reference was stopped at %.2f GHz", frequency_hz / 1e9));
        return;
      end
      if (periods > worst) worst = periods;
      #(8 * REFERENCE_PS);
    end
    $display("measure lor_periods %.3f", worst);
  endtask

  task automatic case_monitor(input real error_pct);
    bit locked, flagged;
    lock_from_reset(locked);
    if (!locked) return;
    hold_lock(64, "before the error");
    dut.force_hz = TARGET_HZ * (1.0 + error_pct / 100.0);
    flagged = 0;
    for (int k = 0; k < 3200; k++) begin
      #(REFERENCE_PS);
      if (mon_err === 1'b1) flagged = 1;
    end
    $display("measure monitor_flag %0d", flagged);
  endtask

  // run one case
  initial begin
    real value, duration_us, at_us, shift_ps;
    int target;
    string trigger;
    logic level;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("offset_mhz=%g", value)) dut.offset_hz = value * 1e6;

    #1 rst_n = 0;
    #1999 por = 0;
    #(RELEASE_PS - 2000.0) rst_n = 1;

    if (case_name == "lock") case_lock();
    else if (case_name == "unreachable") case_unreachable();
    else if (case_name == "enable") case_enable();
    else if (case_name == "reset") case_reset();
    else if (case_name == "refstop") begin
      if (!$value$plusargs("level=%d", level) || !$value$plusargs("stop_us=%g", duration_us))
        $fatal(1, "refstop needs +level and +stop_us");
      case_refstop(level, duration_us * 1e6);
    end
    else if (case_name == "dcostop") case_dcostop();
    else if (case_name == "calstep") begin
      if (!$value$plusargs("trigger=%s", trigger)) $fatal(1, "calstep needs +trigger");
      at_us = 0.0;
      void'($value$plusargs("at_us=%g", at_us));
      case_calstep(trigger, at_us);
    end
    else if (case_name == "endfine") begin
      if (!$value$plusargs("target=%d", target) || !$value$plusargs("shift_ps=%g", shift_ps))
        $fatal(1, "endfine needs +target and +shift_ps");
      case_endfine(target, shift_ps);
    end
    else if (case_name == "lor") begin
      if (!$value$plusargs("force_ghz=%g", value)) $fatal(1, "lor needs +force_ghz");
      case_lor(value * 1e9);
    end
    else if (case_name == "monitor") begin
      if (!$value$plusargs("error_pct=%g", value)) $fatal(1, "monitor needs +error_pct");
      case_monitor(value);
    end
    else $fatal(1, "unknown case %s", case_name);

    // invariants over the whole run
    if (dut.gate_violations) fail($sformatf("%0d short output pulses", dut.gate_violations));
    if (dut.freeze_violations) fail($sformatf("%0d code changes with the reference stopped", dut.freeze_violations));
    if (dut.unknown_violations) fail($sformatf("%0d unknown logic outputs after reset", dut.unknown_violations));
    $display("done %s failures %0d", case_name, failures);
    $finish;
  end

endmodule
