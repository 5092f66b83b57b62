`timescale 1ns/1ps
module tb_band_search;
  logic              ckr = 1'b0, rst_n = 1'b0;
  logic              start = 1'b0, cancel = 1'b0, abort = 1'b0, load = 1'b0;
  logic [12:0]       count = '0;
  logic [4:0]        band;
  logic              done, fail;
  logic signed [7:0] error;
  int                passed = 0, failed = 0;
  int                seed = 11;

  // tank: frequency in MHz at fine code 128 falls with the band code
  real top_mhz, step_mhz, phase;
  real jump = 0.0;

  band_search dut (
    .ckr(ckr), .rst_n(rst_n), .start(start), .cancel(cancel), .abort(abort),
    .count(count), .reach(5'd8), .load(load), .load_band(5'd0),
    .band(band), .done(done), .fail(fail), .error(error)
  );

  always #4 ckr = ~ckr;

  function automatic real frequency(input int code);
    return top_mhz - step_mhz * code * (1.0 - 0.004 * code);
  endfunction

  // div8 edges seen by ckr, 4 a reference period at 4 GHz
  always @(posedge ckr) begin
    phase = phase + frequency(band) / 1000.0 + jump;
    jump  = 0.0;
    count <= 13'($rtoi(phase) % 8192);
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // nearest band of the tank model
  function automatic int nearest();
    int best = 0;
    for (int b = 1; b < 32; b++)
      if ($abs(frequency(b) - 4000.0) < $abs(frequency(best) - 4000.0)) best = b;
    return best;
  endfunction

  task automatic search(input real top, input real step, input int dropout_cycle);
    int   cycles, expect_band;
    real  miss, best_miss, tolerance;
    bit   expect_fail;
    top_mhz  = top;
    step_mhz = step;
    phase    = ($random(seed) & 1023) / 1024.0;
    @(negedge ckr) start = 1'b1;
    @(negedge ckr) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 3000) begin
      @(negedge ckr);
      cycles++;
      // ckr stops while div8 runs on: the count jumps and the window is discarded
      if (cycles == dropout_cycle) begin
        jump  = 600.0;
        abort = 1'b1;
      end else if (cycles == dropout_cycle + 3) begin
        abort = 1'b0;
      end
    end
    expect_band = nearest();
    best_miss   = frequency(expect_band) - 4000.0;
    miss        = frequency(band) - 4000.0;
    // one count in 256 periods is 3.9 MHz, and each window is read to a count
    tolerance   = 2.0 * 3.906;
    expect_fail = (expect_band == 0 && best_miss < -8 * 3.906) ||
                  (expect_band == 31 && best_miss > 8 * 3.906);
    check(done, $sformatf("top %.1f MHz: search did not finish", top));
    check($abs(miss) <= $abs(best_miss) + tolerance,
          $sformatf("top %.1f step %.1f: band %0d misses by %.1f MHz, band %0d by %.1f", top, step, band, miss, expect_band, best_miss));
    if (expect_band != 0 && expect_band != 31)
      check(!fail, $sformatf("top %.1f: fail raised at band %0d", top, band));
    else if ($abs(best_miss) > 8 * 3.906 + tolerance)
      check(fail == expect_fail, $sformatf("top %.1f: fail %0d at band %0d, %.1f MHz off", top, fail, band, best_miss));
    // error in counts of 256 periods, 0.256 a MHz
    check($abs(miss * 0.256 - error) < 1.5 || (error == 8'sd127 && miss > 0) || (error == -8'sd127 && miss < 0),
          $sformatf("top %.1f: error %0d counts for %.1f MHz", top, error, miss));
    // 1024 periods and a few settling cycles, plus the window measured again after a dropout
    check(cycles < (dropout_cycle == 0 ? 1075 : 1340), $sformatf("top %.1f: search took %0d cycles", top, cycles));
    @(negedge ckr);
  endtask

  initial begin
    #14 rst_n = 1'b1;
    #1 check(band == 5'd16, "band not 16 after reset");

    // target swept across the bank in steps of a fifth of a band
    for (int i = 0; i <= 160; i++)
      search(3990.0 + 21.0 * i / 5.0, 21.0, 0);

    // slow and fast bank steps
    for (int i = 0; i < 20; i++) search(4150.0 + 9.0 * i, 16.0, 0);
    for (int i = 0; i < 20; i++) search(4300.0 + 17.0 * i, 27.5, 0);

    // tanks out of reach at both ends
    search(3900.0, 21.0, 0);
    search(3950.0, 21.0, 0);
    search(4700.0, 21.0, 0);
    search(5000.0, 21.0, 0);

    // dropouts in early, late and final windows
    search(4321.0, 21.0, 30);
    search(4321.0, 21.0, 500);
    search(4321.0, 21.0, 900);
    search(4100.0, 21.0, 1000);

    $display("tb_band_search: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_band_search failed");
    $finish;
  end
endmodule
