`timescale 1ps/1ps
module tb_freq_monitor;
  logic        div8 = 1'b0, div32 = 1'b0, ckr = 1'b0, ref_in = 1'b0;
  logic        rst_n = 1'b0, hold_n = 1'b0, mon_err;
  logic [11:0] last_count;
  int          passed = 0, failed = 0, seed = 5;
  real         div8_half = 1000.0;
  int          div8_edges = 0;

  logic        div32_rst_n;

  reset_sync u_div32_reset (.clk(div32), .arst_n(rst_n), .rst_n(div32_rst_n));

  freq_monitor dut (
    .div32(div32), .div32_rst_n(div32_rst_n), .ckr(ckr), .rst_n(rst_n), .hold_n(hold_n),
    .mon_err(mon_err), .last_count(last_count)
  );

  // dco divided by 8 and by 32
  always begin
    #(div8_half) div8 = ~div8;
    if (div8) begin
      div8_edges++;
      if (div8_edges % 2 == 0) div32 = ~div32;
    end
  end

  // ckr is the reference retimed on div8, so its period moves by one div8 period
  always #4000 ref_in = ~ref_in;
  logic [2:0] retime;
  always @(negedge div8) retime <= {retime[1:0], ref_in};
  always @(posedge div8) ckr <= retime[2];

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic run_error(input real percent, input bit expect_flag);
    int flags;
    div8_half = 1000.0 / (1.0 + percent / 100.0);
    // random start phase
    #(($random(seed) & 1023) * 7);
    repeat (1100) @(posedge ckr);
    flags = 0;
    for (int w = 0; w < 4; w++) begin
      repeat (1024) @(posedge ckr);
      #1 flags += mon_err;
    end
    if (expect_flag)
      check(flags == 4, $sformatf("%+.2f%%: flagged in %0d of 4 windows, last count %0d", percent, flags, last_count));
    else
      check(flags == 0, $sformatf("%+.2f%%: flagged in %0d of 4 windows, last count %0d", percent, flags, last_count));
  endtask

  initial begin
    #20000 check(mon_err === 1'b0, "mon_err not low in reset");
    rst_n  = 1'b1;
    hold_n = 1'b1;

    // within 0.2% never flagged, beyond 0.5% always
    for (int i = 0; i < 6; i++) begin
      run_error(0.0, 1'b0);
      run_error(0.2, 1'b0);
      run_error(-0.2, 1'b0);
      run_error(0.1, 1'b0);
      run_error(-0.15, 1'b0);
      run_error(0.5, 1'b1);
      run_error(-0.5, 1'b1);
      run_error(0.8, 1'b1);
      run_error(-1.5, 1'b1);
    end
    run_error(15.0, 1'b1);
    run_error(-13.0, 1'b1);
    run_error(0.0, 1'b0);

    // window held cleared: a held window never ends
    hold_n = 1'b0;
    div8_half = 1000.0 / 1.01;
    repeat (3000) @(posedge ckr);
    #1 check(mon_err === 1'b0, "window ended while held");
    hold_n = 1'b1;
    repeat (1030) @(posedge ckr);
    #1 check(mon_err === 1'b1, "no flag one window after the hold was released");

    $display("tb_freq_monitor: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_freq_monitor failed");
    $finish;
  end
endmodule
