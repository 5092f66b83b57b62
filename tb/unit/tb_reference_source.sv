`timescale 1ps/1fs
// the bench reference is placed on the first divr edge at least half a period after another
module tb_reference_source;
  logic divr_start = 1'b0, divr_even = 1'b0, divr_close = 1'b0;
  logic ref_start, ref_even, ref_close;
  int passed = 0, failed = 0;

  reference_source #(.FIRST_PS(2000.0), .LAG_PS(500.0)) start_glitch (
    .divr(divr_start), .code(6'd0), .reference(ref_start), .reset_n(), .prepare(), .placed());
  reference_source #(.FIRST_PS(2000.0), .LAG_PS(500.0)) even (
    .divr(divr_even), .code(6'd0), .reference(ref_even), .reset_n(), .prepare(), .placed());
  reference_source #(.FIRST_PS(2000.0), .LAG_PS(500.0)) close_glitch (
    .divr(divr_close), .code(6'd0), .reference(ref_close), .reset_n(), .prepare(), .placed());

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  realtime rise_start = -1, rise_even = -1, rise_close = -1;
  always @(posedge ref_start) if (rise_start < 0) rise_start = $realtime;
  always @(posedge ref_even) if (rise_even < 0) rise_even = $realtime;
  always @(posedge ref_close) if (rise_close < 0) rise_close = $realtime;

  // a start-up edge at 2.092 ns, 12 ns before the divider's first period
  initial begin
    #2092 divr_start = 1'b1;
    #1000 divr_start = 1'b0;
    #10988;
    repeat (6) begin
      divr_start = 1'b1;
      #4000 divr_start = 1'b0;
      #4000;
    end
  end

  // an even divr from 7.805 ns: the first edge has none before it, so the second is taken
  initial begin
    #7805;
    repeat (6) begin
      divr_even = 1'b1;
      #4000 divr_even = 1'b0;
      #4000;
    end
  end

  // two start-up edges 2 ns apart, then the period
  initial begin
    #3000 divr_close = 1'b1;
    #500 divr_close = 1'b0;
    #1500 divr_close = 1'b1;
    #500 divr_close = 1'b0;
    #7500;
    repeat (6) begin
      divr_close = 1'b1;
      #4000 divr_close = 1'b0;
      #4000;
    end
  end

  initial begin
    #60000;
    // placed edge plus a period less the lag
    check(rise_start > 21579 && rise_start < 21581, $sformatf("start-up edge: reference at %0t", rise_start));
    check(rise_even > 23304 && rise_even < 23306, $sformatf("even divr: reference at %0t", rise_even));
    check(rise_close > 20499 && rise_close < 20501, $sformatf("close edges: reference at %0t", rise_close));
    $display("tb_reference_source: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
