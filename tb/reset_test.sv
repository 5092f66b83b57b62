`timescale 1ps/1ps

module reset_test;

  logic ckr, refb, div8, div32, ref_sync, rst_n, por;
  logic [39:0] q;
  logic sck, csn, sdi;
  wire sdo, sd, gate_en, lock, lor, mon_err, cal_fail;
  wire [4:0] band;
  wire [254:0] fine;
  wire [1:0] tdc_cal;

  perlite_logic dut (
    .ckr, .refb, .div8, .div32, .ref_sync, .rst_n, .por, .q, .sck, .csn, .sdi, .sdo,
    .band, .fine, .sd, .tdc_cal, .gate_en, .lock, .lor, .mon_err, .cal_fail
  );

  wire [268:0] observed = {sdo, band, fine, sd, tdc_cal, gate_en, lock, lor, mon_err, cal_fail};
  logic [268:0] unknown = '0;
  bit clocks = 0;

  function automatic string output_name(input int k);
    if (k == 268) return "sdo";
    if (k >= 263) return $sformatf("band[%0d]", k - 263);
    if (k >= 8) return $sformatf("fine[%0d]", k - 8);
    if (k == 7) return "sd";
    if (k >= 5) return $sformatf("tdc_cal[%0d]", k - 5);
    return k == 4 ? "gate_en" : k == 3 ? "lock" : k == 2 ? "lor" : k == 1 ? "mon_err" : "cal_fail";
  endfunction

  // reset by rst_n, or with +by_por by the power-on flag alone while rst_n is tied high
  bit by_por;
  initial by_por = $test$plusargs("by_por");
  wire released = by_por ? por === 1'b0 : rst_n === 1'b1;

  // clocks of a 4 GHz dco and a 125 MHz reference once they start
  initial begin
    {ckr, refb, div8, div32, ref_sync, rst_n, por, q, sck, csn, sdi} = 'x;
    if (by_por) begin
      rst_n = 1;
      por = 1;
    end else begin
      por = 0;
      #20000 rst_n = 0;
    end
    #40000;
    {ckr, refb, div8, div32, ref_sync} = '0;
    q = 40'h00000fffff;
    {sck, csn, sdi} = 3'b010;
    clocks = 1;
  end

  always begin
    wait (clocks);
    #1000 div8 = ~div8;
  end

  always begin
    wait (clocks);
    #4000 div32 = ~div32;
    refb = div32;
  end

  always @(refb) begin
    ref_sync <= #3000 refb;
    ckr <= #5000 refb;
  end

  // every output known at each clock edge after the release
  always @(posedge ckr or negedge ckr or posedge div8)
    if (released)
      for (int k = 0; k < 269; k++)
        if (observed[k] !== 1'b0 && observed[k] !== 1'b1) unknown[k] = 1;

  initial begin
    #200000 if (by_por) por = 0; else rst_n = 1;
    #2400000;
    for (int k = 0; k < 269; k++)
      if (unknown[k]) $display("unknown %s", output_name(k));
    $display("reset_unknown %0d", $countones(unknown));
    $finish;
  end

endmodule
