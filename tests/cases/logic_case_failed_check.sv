module logic_case;
  initial begin
    $display("fail monitor missed a -0.55%% error");
    $display("measure monitor_flag 0");
    $display("measure lor_periods 2.470");
    $display("done monitor failures 1");
    $finish;
  end
endmodule
