`timescale 1ns/1ps
module tb_thermometer;
  logic         clk = 1'b0, rst_n = 1'b0;
  logic [7:0]   level = 8'd0, level_borrow = 8'd0;
  logic         borrow = 1'b0;
  logic [254:0] fine;
  int           passed = 0, failed = 0;

  thermometer #(.LEVEL_RESET(8'd128)) dut (
    .clk(clk), .rst_n(rst_n), .level(level), .level_borrow(level_borrow), .borrow(borrow), .fine(fine)
  );

  always #4 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic bit decoded(input logic [254:0] units, input int value);
    for (int k = 0; k < 255; k++)
      if (units[k] !== (k < value)) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int ones(input logic [254:0] units);
    int total = 0;
    for (int k = 0; k < 255; k++) total += units[k];
    return total;
  endfunction

  initial begin
    #6 check(decoded(fine, 128), "reset level is not 128");
    #14 rst_n = 1'b1;

    // every level, then a descending pass
    for (int value = 0; value < 256; value++) begin
      @(negedge clk) level = 8'(value);
      @(negedge clk);
      check(decoded(fine, value) && ones(fine) == value, $sformatf("level %0d decoded to %0d units", value, ones(fine)));
    end
    for (int value = 255; value >= 0; value -= 17) begin
      @(negedge clk) level = 8'(value);
      @(negedge clk);
      check(decoded(fine, value), $sformatf("level %0d wrong after a step down", value));
    end

    // the borrow selects the second level
    for (int value = 0; value < 256; value += 5) begin
      @(negedge clk) begin
        level        = 8'(value);
        level_borrow = 8'(255 - value);
        borrow       = value[0];
      end
      @(negedge clk);
      check(decoded(fine, value[0] ? 255 - value : value), $sformatf("level %0d with borrow %0d", value, value[0]));
    end
    borrow = 1'b0;

    // registered, follows one clock after the level
    @(negedge clk) level = 8'd10;
    @(negedge clk) level = 8'd200;
    #1 check(decoded(fine, 10), "output changed before the clock edge");
    @(negedge clk);
    check(decoded(fine, 200), "output missed the clock edge");

    $display("tb_thermometer: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_thermometer failed");
    $finish;
  end
endmodule
