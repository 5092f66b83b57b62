module dco_watchdog #(
  parameter int TIMEOUT = 4
) (
  input  logic refb,
  input  logic refb_rst_n,
  input  logic div32,
  input  logic div32_rst_n,
  output logic dead
);
  logic [1:0] div_gray, div_seen, div_last;
  logic [2:0] idle;
  logic       moved;

  // two-bit gray count of div32 edges, read on refb
  always_ff @(posedge div32 or negedge div32_rst_n)
    if (!div32_rst_n) div_gray <= 2'b00;
    else              div_gray <= {div_gray[0], ~div_gray[1]};

  sync2 #(.WIDTH(2)) u_sync (.clk(refb), .rst_n(refb_rst_n), .d(div_gray), .q(div_seen));

  assign moved = div_seen != div_last;

  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) begin
      div_last <= '0;
      idle     <= '0;
      dead     <= 1'b0;
    end else begin
      div_last <= div_seen;
      if (moved) begin
        idle <= '0;
        dead <= 1'b0;
      end else if (idle != 3'(TIMEOUT)) begin
        idle <= idle + 1'b1;
        if (idle == 3'(TIMEOUT - 1)) dead <= 1'b1;
      end
    end
endmodule
