`timescale 1ns/1ps
module tb_register_block;
  logic        ckr = 1'b0, rst_n = 1'b0;
  logic        sck = 1'b0, csn = 1'b1, sdi = 1'b0, sdo;
  logic        enable, autogate_off, track_start, restart;
  logic [4:0]  band_preset;
  logic [15:0] fine_preset;
  logic [11:0] norm_preset, kp, ki, fine_gain;
  logic [15:0] status = 16'h0a5c;
  logic [4:0]  band = 5'd19;
  logic [15:0] word = 16'hbeef;
  logic [11:0] norm = 12'h2b7;
  logic [11:0] monitor_count = 12'd1027;
  int          passed = 0, failed = 0, restarts = 0;
  real         ckr_half = 5.0;

  register_block #(
    .BAND_PRESET(5'd7), .FINE_PRESET(16'h1234), .NORM_PRESET(12'h155),
    .TRACK_START(1'b1), .ENABLE_RESET(1'b0)
  ) dut (.*);

  always #(ckr_half) ckr = ~ckr;
  always @(posedge ckr) restarts += restart;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // mode 0 at 10 MHz: data set on the falling edge, sampled on the rising edge
  task automatic frame(input bit read, input logic [6:0] address, input logic [15:0] data,
                       output logic [15:0] result, input int length = 24);
    logic [23:0] bits;
    bits = {read, address, data};
    result = '0;
    csn = 1'b0;
    #50;
    for (int i = 23; i > 23 - length; i--) begin
      sdi = bits[i];
      #50 sck = 1'b1;
      if (i < 16) result[i] = sdo;
      #50 sck = 1'b0;
    end
    #50 csn = 1'b1;
    #100;
  endtask

  task automatic write(input logic [6:0] address, input logic [15:0] data);
    logic [15:0] unused;
    frame(1'b0, address, data, unused);
  endtask

  task automatic expect_read(input logic [6:0] address, input logic [15:0] value, input string name);
    logic [15:0] result;
    frame(1'b1, address, 16'h0000, result);
    check(result === value, $sformatf("%s read %h, expected %h", name, result, value));
  endtask

  task automatic pass_all(input real half);
    ckr_half = half;
    // reset values from the parameters
    expect_read(7'h00, 16'h0004, "control after reset");
    expect_read(7'h01, 16'h0007, "band preset after reset");
    expect_read(7'h02, 16'h1234, "fine preset after reset");
    expect_read(7'h03, 16'h0155, "norm preset after reset");
    expect_read(7'h04, 16'h0160, "kp after reset");
    expect_read(7'h05, 16'h006c, "ki after reset");
    expect_read(7'h06, 16'h047b, "fine gain after reset");

    // read-only status
    expect_read(7'h08, 16'h0a5c, "status");
    expect_read(7'h09, 16'h0013, "band");
    expect_read(7'h0a, 16'hbeef, "fine word");
    expect_read(7'h0b, 16'h02b7, "norm");
    expect_read(7'h0c, 16'd1027, "monitor count");
    expect_read(7'h07, 16'h0000, "unused address");

    // write and read back
    write(7'h01, 16'hffff);
    expect_read(7'h01, 16'h001f, "band preset");
    write(7'h02, 16'ha5a5);
    expect_read(7'h02, 16'ha5a5, "fine preset");
    write(7'h03, 16'hf0f0);
    expect_read(7'h03, 16'h00f0, "norm preset");
    write(7'h04, 16'h0321);
    expect_read(7'h04, 16'h0321, "kp");
    write(7'h05, 16'h0abc);
    expect_read(7'h05, 16'h0abc, "ki");
    write(7'h06, 16'h0555);
    expect_read(7'h06, 16'h0555, "fine gain");
    check(band_preset == 5'h1f && fine_preset == 16'ha5a5 && norm_preset == 12'h0f0 &&
          kp == 12'h321 && ki == 12'habc && fine_gain == 12'h555, "register outputs do not follow writes");

    write(7'h00, 16'h0003);
    expect_read(7'h00, 16'h0003, "control");
    check(enable && autogate_off && !track_start, "control outputs do not follow the write");

    // restart pulses once and reads back zero
    restarts = 0;
    write(7'h00, 16'h000d);
    check(restarts == 1, $sformatf("restart pulsed %0d times", restarts));
    expect_read(7'h00, 16'h0005, "control after restart");

    // read-only addresses ignore writes, a short frame writes nothing
    write(7'h09, 16'h0001);
    expect_read(7'h09, 16'h0013, "band after a write");
    begin
      logic [15:0] unused;
      frame(1'b0, 7'h02, 16'h0f0f, unused, 20);
    end
    expect_read(7'h02, 16'ha5a5, "fine preset after a short frame");
    check(sdo === 1'b0, "sdo not low between frames");
  endtask

  initial begin
    #30 rst_n = 1'b1;
    #100;
    pass_all(5.0);

    // again at the fastest ckr before lock, from reset
    rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #100;
    pass_all(3.0);

    $display("tb_register_block: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_register_block failed");
    $finish;
  end
endmodule
