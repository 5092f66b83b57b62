`timescale 1ps/1ps
module tb_dco_watchdog;
  logic refb = 1'b0, div32 = 1'b0, rst_n = 1'b0, dead;
  logic refb_rst_n, div32_rst_n;
  int   passed = 0, failed = 0;
  real  div32_half = 4000.0;
  bit   dco_running = 1'b1;
  time  last_div32;

  reset_sync u_refb_reset  (.clk(refb),  .arst_n(rst_n), .rst_n(refb_rst_n));
  reset_sync u_div32_reset (.clk(div32), .arst_n(rst_n), .rst_n(div32_rst_n));

  dco_watchdog dut (
    .refb(refb), .refb_rst_n(refb_rst_n), .div32(div32), .div32_rst_n(div32_rst_n), .dead(dead)
  );

  always #4000 refb = ~refb;

  initial forever begin
    #(div32_half);
    if (dco_running) begin
      div32 = ~div32;
      if (div32) last_div32 = $time;
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic run_rate(input real dco_ghz, input int offset);
    bit  false_flag = 1'b0;
    real periods;
    time flag_time;
    dco_running = 1'b0;
    @(posedge refb);
    #(offset) div32_half = 16000.0 / dco_ghz;
    dco_running = 1'b1;
    repeat (8) @(posedge refb);
    repeat (3000) begin
      @(posedge refb);
      #1 if (dead) false_flag = 1'b1;
    end
    check(!false_flag, $sformatf("%.4f GHz, offset %0d ps: dead while div32 runs", dco_ghz, offset));

    // dco stops
    dco_running = 1'b0;
    wait (dead === 1'b1);
    flag_time = $time;
    periods = (flag_time - last_div32) / 8000.0;
    check(periods >= 4.0 && periods <= 7.0,
          $sformatf("%.4f GHz: dead %.2f reference periods after the last div32 edge", dco_ghz, periods));

    // dco restarts
    dco_running = 1'b1;
    repeat (5) @(posedge refb);
    #1 check(dead === 1'b0, $sformatf("%.4f GHz: dead held after div32 returned", dco_ghz));
  endtask

  initial begin
    #30000 check(dead === 1'b0, "dead not low in reset");
    rst_n = 1'b1;
    repeat (10) @(posedge refb);
    #1 check(dead === 1'b0, "dead raised with div32 running from reset");

    // div32 edges on, just before and just after the refb edge
    run_rate(4.0, 0);
    run_rate(4.0, 20);
    run_rate(4.0, 7990);
    run_rate(4.0001, 0);
    run_rate(3.47, 1234);
    run_rate(4.62, 77);
    run_rate(3.9, 0);

    // never started
    dco_running = 1'b0;
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (10) @(posedge refb);
    #1 check(dead === 1'b1, "dead not raised when div32 never ran");

    $display("tb_dco_watchdog: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_dco_watchdog failed");
    $finish;
  end
endmodule
