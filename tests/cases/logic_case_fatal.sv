module logic_case;
  initial begin
    $display("measure monitor_flag 1");
    $fatal(1, "monitor needs +error_pct");
  end
endmodule
