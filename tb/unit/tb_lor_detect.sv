`timescale 1ps/1ps
module tb_lor_detect;
  logic div8 = 1'b0, rst_n = 1'b0, ref_in = 1'b0, ref_sync = 1'b0, lor;
  int   passed = 0, failed = 0;
  int   div8_half = 1000;
  bit   ref_running = 1'b0;
  bit   stop_level = 1'b0;
  real  worst_periods = 0.0;
  time  last_rise;

  lor_detect dut (.div8(div8), .rst_n(rst_n), .ref_sync(ref_sync), .lor(lor));

  always #(div8_half) div8 = ~div8;

  // reference of 8 ns, stopped high or low
  initial forever begin
    #4000;
    if (ref_running) begin
      ref_in = ~ref_in;
      if (ref_in) last_rise = $time;
    end else begin
      ref_in = stop_level;
    end
  end

  // ref_path samples the reference on the div8 phase away from its edge
  always @(negedge div8) ref_sync <= ref_in;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic run_rate(input real dco_ghz, input bit level);
    time  stop_time, flag_time;
    real  periods;
    bit   false_flag = 1'b0;
    div8_half  = $rtoi(4000.0 / dco_ghz);
    ref_running = 1'b1;
    repeat (40) @(posedge div8);
    // no flag while the reference runs
    repeat (2000) begin
      @(posedge div8);
      if (lor) false_flag = 1'b1;
    end
    check(!false_flag, $sformatf("%.2f GHz: lor while the reference runs", dco_ghz));

    // stop after a rising edge, time the flag from the first missing rise
    @(posedge ref_in);
    #2000 stop_level = level;
    ref_running = 1'b0;
    stop_time = last_rise + 8000;
    wait (lor === 1'b1);
    flag_time = $time;
    periods = (flag_time - stop_time) / 8000.0;
    if (periods > worst_periods) worst_periods = periods;
    $display("%.2f GHz, stopped %0d: lor after %.2f reference periods", dco_ghz, level, periods);
    check(periods > 0.0 && periods <= 4.0,
          $sformatf("%.2f GHz, stopped %0d: lor after %.2f reference periods", dco_ghz, level, periods));
    if (dco_ghz < 3.31 && dco_ghz > 3.29)
      check(periods <= 2.0, $sformatf("3.3 GHz: lor after %.2f periods, expected about 1.4", periods));

    // held while stopped, cleared soon after the reference returns
    #100000 check(lor === 1'b1, $sformatf("%.2f GHz: lor dropped while stopped", dco_ghz));
    ref_running = 1'b1;
    #20000 check(lor === 1'b0, $sformatf("%.2f GHz: lor held after the reference returned", dco_ghz));
  endtask

  initial begin
    #10000 check(lor === 1'b0, "lor not low in reset");
    rst_n = 1'b1;
    for (int i = 0; i <= 16; i++) begin
      run_rate(3.2 + 0.1 * i, i[0]);
    end
    run_rate(3.3, 1'b0);
    run_rate(3.3, 1'b1);
    run_rate(4.8, 1'b1);
    $display("tb_lor_detect: worst %.2f reference periods", worst_periods);
    $display("tb_lor_detect: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lor_detect failed");
    $finish;
  end
endmodule
