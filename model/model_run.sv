`timescale 1ps/1fs

module model_run #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter bit          TRACK_START = 1'b0
);

  localparam real REFERENCE_PS = 8000.0;

  logic ref_in = 0, rst_n, por;
  logic sck = 0, csn = 1, sdi = 0;
  logic clk_p, clk_n, lock, lor, mon_err, cal_fail, sdo;

  perlite_model #(
    .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .NORM_PRESET(NORM_PRESET),
    .TRACK_START(TRACK_START)
  ) dut (
    .ref_in, .rst_n, .por, .sck, .csn, .sdi, .sdo,
    .clk_p, .clk_n, .lock, .lor, .mon_err, .cal_fail
  );

  int log_file;
  int periods = 300;
  int step_after = 16;
  real step_ps = 0.0;
  real phase_ps = 0.0;
  int period_count = 0;
  int stop_locked = 0;
  int locked_count = 0;

  // reference
  initial begin
    real t_first, t_second, divided;
    void'($value$plusargs("phase_ps=%g", phase_ps));

    // aligned start: refb half a DCO period ahead of the third divr edge
    if ($test$plusargs("align")) begin
      @(posedge dut.divr) t_first = $realtime;
      @(posedge dut.divr) t_second = $realtime;
      divided = t_second - t_first;
      phase_ps = t_second + divided - divided / 64.0 - dut.ref_delay - $realtime;
    end
    #(phase_ps);
    forever begin
      ref_in = 1;
      #(REFERENCE_PS / 2.0);
      ref_in = 0;
      #(REFERENCE_PS / 2.0);
    end
  end

  // register read at 5 MHz: read flag, address, then 16 bits out on sdo
  task automatic read_register(input logic [6:0] address, output logic [15:0] data);
    logic [23:0] frame;
    frame = {1'b1, address, 16'd0};
    csn = 0;
    #400000;
    for (int k = 23; k >= 0; k--) begin
      sdi = frame[k];
      #100000 sck = 1;
      if (k < 16) data[k] = sdo;
      #100000 sck = 0;
    end
    #400000 csn = 1;
    #400000;
  endtask

  // edge log
  always @(posedge dut.refb) $fdisplay(log_file, "R %.3f", $realtime);
  always @(posedge dut.divr) $fdisplay(log_file, "D %.3f", $realtime);
  always @(posedge dut.ckr) if (rst_n) begin
    $fdisplay(log_file, "C %.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, dut.code, dut.fine_count,
              dut.sd, dut.band, lock, dut.tdc_cal, lor, cal_fail, mon_err);
    period_count++;
    locked_count = lock ? locked_count + 1 : 0;
  end

  always @(dut.converted) if (rst_n) $fdisplay(log_file, "Q %.3f %0d %0d", $realtime, dut.mode, dut.code);

  initial begin
    string path;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "model_run: no +log=FILE");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "model_run: cannot write %s", path);
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("step_ps=%g", step_ps));
    void'($value$plusargs("step_after=%d", step_after));
    void'($value$plusargs("stop_locked=%d", stop_locked));

    // Both resets are unknown until the supply is up, so their first level is an edge the flops see.
    #1 rst_n = 0;
    por = 1;
    #1999 por = 0;
    #20000 rst_n = 1;

    // a phase step once the loop has held lock, then the settling periods
    if (step_ps != 0.0) begin
      wait (locked_count >= step_after || period_count >= periods);
      if (locked_count >= step_after) begin
        dut.divr_shift = step_ps;
        $fdisplay(log_file, "S %.3f %.3f %0d", $realtime, step_ps, period_count);
        periods = period_count + periods;
      end
    end

    wait (period_count >= periods || (stop_locked > 0 && locked_count >= stop_locked));
    if ($test$plusargs("read_codes")) begin
      logic [15:0] word, norm;
      read_register(7'h0a, word);
      read_register(7'h0b, norm);
      $fdisplay(log_file, "W %.3f %0d %0d %0d %0d", $realtime, dut.band, word, norm, lock);
    end
    $fdisplay(log_file, "E %.3f %0d %0d %0d %0d", $realtime, dut.gate_violations, dut.freeze_violations,
              dut.unknown_violations, period_count);
    $fclose(log_file);
    $finish;
  end

endmodule
