`timescale 1ns/1ps
module tb_sigma_delta;
  logic       clk = 1'b0, rst_n = 1'b0, sd;
  logic [7:0] fraction = '0;
  int         passed = 0, failed = 0;

  sigma_delta dut (.clk(clk), .rst_n(rst_n), .fraction(fraction), .sd(sd));

  always #4 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // ones over whole 256-cycle spans must equal the fraction exactly
  task automatic run_fraction(input logic [7:0] value);
    int ones, spans;
    fraction = value;
    repeat (300) @(posedge clk);
    for (spans = 0; spans < 3; spans++) begin
      ones = 0;
      repeat (256) begin
        @(posedge clk);
        #1 ones += sd;
      end
      check(ones == value, $sformatf("fraction %0d gave %0d ones in 256 cycles", value, ones));
    end
  endtask

  // first-order modulator, no run of ones or zeros longer than the fraction allows
  task automatic run_spread(input logic [7:0] value);
    int gap, longest;
    fraction = value;
    repeat (300) @(posedge clk);
    gap = 0;
    longest = 0;
    repeat (1024) begin
      @(posedge clk);
      #1 if (sd) gap = 0;
      else begin
        gap++;
        if (gap > longest) longest = gap;
      end
    end
    check(longest <= (256 + value - 1) / value, $sformatf("fraction %0d has a gap of %0d cycles", value, longest));
  endtask

  initial begin
    #6 check(sd === 1'b0, "sd not low in reset");
    #14 rst_n = 1'b1;
    run_fraction(8'd0);
    run_fraction(8'd1);
    run_fraction(8'd37);
    run_fraction(8'd128);
    run_fraction(8'd200);
    run_fraction(8'd255);
    run_spread(8'd3);
    run_spread(8'd64);
    run_spread(8'd129);
    $display("tb_sigma_delta: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_sigma_delta failed");
    $finish;
  end
endmodule
