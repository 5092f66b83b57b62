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

  // servo against a tdc of 17 ps steps and a 10 ps offset, estimated at 16 ps: after three coarse and
  // five halving periods the reference sits on the edge between codes 7 and 8, 146 ps before divr
  logic divr_servo = 1'b0, ref_servo;
  logic [5:0] code_servo = 6'd0;
  integer placed_servo;
  realtime settled_delay = -1;
  reference_source #(.FIRST_PS(2000.0), .LAG_PS(95.0), .SERVO_PERIODS(8), .COARSE_PERIODS(3),
                     .TARGET_CODE(7.5), .STEP_ESTIMATE_PS(16.0)) servo (
    .divr(divr_servo), .code(code_servo), .reference(ref_servo), .reset_n(), .prepare(), .placed(placed_servo));

  initial begin
    #7805;
    repeat (16) begin
      divr_servo = 1'b1;
      #4000 divr_servo = 1'b0;
      #4000;
    end
  end

  always @(posedge ref_servo) begin
    automatic realtime delay = 7805.0 + 8000.0 * $ceil(($realtime - 7805.0) / 8000.0) - $realtime;
    code_servo = 6'($floor((delay - 10.0) / 17.0));
    if (placed_servo == 8) settled_delay = delay;
  end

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
    #130000;
    // placed edge plus a period less the lag
    check(rise_start > 21579 && rise_start < 21581, $sformatf("start-up edge: reference at %0t", rise_start));
    check(rise_even > 23304 && rise_even < 23306, $sformatf("even divr: reference at %0t", rise_even));
    check(rise_close > 20499 && rise_close < 20501, $sformatf("close edges: reference at %0t", rise_close));
    check(settled_delay > 145.0 && settled_delay < 147.0, $sformatf("servo: reference %0.2f ps before divr", settled_delay));
    $display("tb_reference_source: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
