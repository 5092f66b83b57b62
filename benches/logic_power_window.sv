`timescale 1ps/1fs

module logic_power_window;
  int settled = 16;
  string path;

  // every net of the gates, from the period after lock has held
  initial begin
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "logic_power_window: no +vcd=FILE");
    void'($value$plusargs("settled=%d", settled));
    wait (model_run.locked_count >= settled);
    $dumpfile(path);
    $dumpvars(0, model_run.dut.logic_core);
    $display("logic_power_window from %.3f ps", $realtime);
  end
endmodule
