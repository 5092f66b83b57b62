`timescale 1ps/1fs

module perlite_model #(
  parameter logic [4:0]  BAND_PRESET = 5'd16,
  parameter logic [15:0] FINE_PRESET = 16'h8000,
  parameter logic [11:0] NORM_PRESET = 12'd0,
  parameter bit          TRACK_START = 1'b0,
  parameter bit          ENABLE_RESET = 1'b1
) (
  input  logic ref_in,
  input  logic rst_n,
  input  logic por,
  input  logic sck, csn, sdi,
  output logic sdo,
  output logic clk_p, clk_n,
  output logic lock, lor, mon_err, cal_fail
);

  // parameters in seconds and hertz, delays kept in ps
  real f_band [32];
  real k_fine [32];
  real tdc_step, tdc_offset, tdc_capture;
  real ref_delay, sync_delay, div8_delay, div32_delay, retime_delay, gate_delay;
  bit loaded = 0;

  // bench controls
  real offset_hz = 0.0;
  real force_hz = 0.0;
  real divr_shift = 0.0;
  bit dco_run = 1;

  logic clk = 0;
  logic div8 = 0, div32 = 0, divr = 0, divr2 = 0;
  logic refb = 0, ref_first = 0, ref_sync = 0, ckr = 0;
  logic [39:0] q = '0;
  logic [4:0] band;
  logic [254:0] fine;
  logic sd;
  logic [1:0] tdc_cal;
  logic gate_en;

  real frequency;
  real period_ps = 250.0;
  int fine_count;
  int code = 0;

  perlite_logic #(
    .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .NORM_PRESET(NORM_PRESET),
    .TRACK_START(TRACK_START), .ENABLE_RESET(ENABLE_RESET)
  ) logic_core (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n, .por, .q, .sck, .csn, .sdi, .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail
  );

  // parameter file
  initial begin
    string path, line, name, index;
    real value;
    int fd, fields, found;
    bit [31:0] band_seen, gain_seen;
    bit one_gain;

    band_seen = 0;
    gain_seen = 0;
    one_gain = 0;
    found = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %g", name, value);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
      if (name.len() > 7 && name.substr(0, 6) == "f_band_") begin
        index = name.substr(7, name.len() - 1);
        f_band[index.atoi()] = value;
        band_seen[index.atoi()] = 1;
      end else if (name.len() > 7 && name.substr(0, 6) == "k_fine_") begin
        index = name.substr(7, name.len() - 1);
        k_fine[index.atoi()] = value;
        gain_seen[index.atoi()] = 1;
      end else begin
        found++;
        if (name == "k_fine") begin
          one_gain = 1;
          foreach (k_fine[b]) k_fine[b] = value;
        end
        else if (name == "tdc_step") tdc_step = value * 1e12;
        else if (name == "tdc_offset") tdc_offset = value * 1e12;
        else if (name == "tdc_capture") tdc_capture = value * 1e12;
        else if (name == "ref_delay") ref_delay = value * 1e12;
        else if (name == "sync_delay") sync_delay = value * 1e12;
        else if (name == "div8_delay") div8_delay = value * 1e12;
        else if (name == "div32_delay") div32_delay = value * 1e12;
        else if (name == "retime_delay") retime_delay = value * 1e12;
        else if (name == "gate_delay") gate_delay = value * 1e12;
        else $fatal(1, "model: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (band_seen != '1) $fatal(1, "model: %s lacks f_band for some of the 32 bands", path);
    if (gain_seen != '1 && !one_gain) $fatal(1, "model: %s lacks k_fine", path);
    if (found != 9 + one_gain) $fatal(1, "model: %s holds %0d of the 9 delay and TDC parameters", path, found - one_gain);
    if (tdc_step <= 0.0) $fatal(1, "model: tdc_step must be positive");
    loaded = 1;
  end

  // dco
  always @(fine) fine_count = $countones(fine);

  function automatic real dco_frequency();
    int b;
    real units;
    if (force_hz > 0.0) return force_hz;
    b = $isunknown(band) ? 16 : band;
    units = ($isunknown(fine) ? 128 : fine_count) + (sd === 1'b1);
    return f_band[b] - k_fine[b] * units + offset_hz;
  endfunction

  initial begin : oscillator
    real t_edge;
    wait (loaded);
    t_edge = $realtime;
    forever begin
      if (!dco_run) begin
        clk = 0;
        wait (dco_run);
        t_edge = $realtime;
      end
      frequency = dco_frequency();
      period_ps = 1e12 / frequency;
      t_edge = t_edge + period_ps / 2.0;
      #(t_edge - $realtime) clk = ~clk;
    end
  end

  // divider and retimer
  int count = 0;
  always @(posedge clk) begin
    if (count % 4 == 0) div8 <= #(div8_delay) (count % 8) < 4;
    if (count % 16 == 0) div32 <= #(div32_delay) count < 16;
    if (count % 16 == 1) divr <= #(retime_delay + divr_shift) count < 16;
    if (count % 16 == 2) divr2 <= #(retime_delay + divr_shift) count < 16;
    count = (count + 1) % 32;
  end

  // reference path
  always @(ref_in) refb <= #(ref_delay) ref_in;

  always @(negedge div8) begin
    ref_first <= #(sync_delay) refb;
    ref_sync <= #(sync_delay) ref_first;
    ckr <= #(sync_delay) ref_sync;
  end

  // tdc
  real t_divr = -1e9, t_divr2 = -1e9;
  always @(posedge divr) t_divr = $realtime;
  always @(posedge divr2) t_divr2 = $realtime;

  real t_start, t_stop;
  bit stop_seen = 0;
  event converted;
  logic [1:0] mode = 2'b00;
  logic start_line, stop_line;
  assign start_line = tdc_cal == 2'b00 ? refb : divr;
  assign stop_line = tdc_cal == 2'b10 ? divr2 : divr;

  always @(posedge start_line) begin
    t_start = $realtime;
    mode = tdc_cal;
    stop_seen = 0;
    if (mode == 2'b01) begin
      t_stop = t_start;
      stop_seen = 1;
    end else if (stop_line === 1'b1) begin
      t_stop = mode == 2'b10 ? t_divr2 : t_divr;
      stop_seen = 1;
    end
    #(tdc_capture);
    if (stop_seen) code = tdc_code(t_stop - t_start);
    else code = 40;
    q = (41'b1 << code) - 1;
    -> converted;
  end

  always @(posedge stop_line)
    if (!stop_seen && mode != 2'b01) begin
      t_stop = $realtime;
      stop_seen = 1;
    end

  function automatic int tdc_code(real delay);
    real steps;
    steps = $floor((delay - tdc_offset) / tdc_step);
    if (steps < 0.0) return 0;
    if (steps > 40.0) return 40;
    return int'(steps);
  endfunction

  // output gate
  logic gate_first, gate_second, gate_open;
  always @(posedge clk or negedge rst_n or posedge por)
    if (por || !rst_n) gate_first <= 0;
    else gate_first <= gate_en;

  always @(posedge clk or posedge por)
    if (por) gate_second <= 0;
    else gate_second <= gate_first;

  always @(clk or gate_second or por)
    if (por) gate_open <= #(gate_delay) 0;
    else if (!clk) gate_open <= #(gate_delay) gate_second;

  assign clk_p = clk & gate_open;
  assign clk_n = ~clk_p;

  // invariant: no short pulse at the output
  int gate_violations = 0;
  real t_output = 0.0;
  logic output_level = 0;
  always @(clk_p)
    if ($isunknown(clk_p)) begin
      assert (por !== 1'b0) else begin
        gate_violations++;
        $error("model: clk_p unknown with por low");
      end
    end else if (clk_p != output_level) begin
      assert ($realtime - t_output >= 0.4 * period_ps) else begin
        gate_violations++;
        $error("model: %s pulse of %.1f ps at clk_p, period %.1f ps",
               clk_p ? "low" : "high", $realtime - t_output, period_ps);
      end
      output_level = clk_p;
      t_output = $realtime;
    end

  // invariant: codes hold while the reference is stopped
  int freeze_violations = 0;
  real t_reference = 0.0;
  // Three div8 periods of retiming at the slowest DCO put the last ckr edge
  // up to about 8 ns after the last reference edge, so codes may settle until 12 ns.
  real freeze_window = 12000.0;
  always @(ref_in) t_reference = $realtime;
  always @(band or fine or sd)
    if (rst_n === 1'b1)
      assert ($realtime - t_reference <= freeze_window) else begin
        freeze_violations++;
        if (freeze_violations <= 10)
          $error("model: codes moved %.1f ns after the last reference edge", ($realtime - t_reference) / 1000.0);
      end

  // invariant: nothing unknown after reset
  int unknown_violations = 0;
  logic [271:0] observed;
  assign observed = {band, fine, sd, tdc_cal, gate_en, lock, lor, mon_err, cal_fail, sdo};
  always @(posedge rst_n or posedge ckr or negedge ckr or posedge div8)
    if (rst_n === 1'b1)
      assert (!$isunknown(observed)) else begin
        unknown_violations++;
        if (unknown_violations <= 10) $error("model: unknown logic output %b", observed);
      end

endmodule
