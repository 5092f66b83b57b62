module logic_case;
  initial begin
    $display("measure lor_periods 2.470");
    $finish;
  end
endmodule
