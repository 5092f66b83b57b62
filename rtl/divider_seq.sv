module divider_seq #(
  parameter int NW = 28,
  parameter int DW = 12
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] numerator,
  input  logic [DW-1:0] denominator,
  output logic          done,
  output logic [NW-1:0] quotient
);
  localparam int CW = $clog2(NW + 1);

  logic [DW:0]   remainder;
  logic [DW+1:0] trial;
  logic [CW-1:0] remaining;

  // restoring division, one quotient bit a cycle
  assign trial = {remainder, quotient[NW-1]} - {2'b00, denominator};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      remaining <= '0;
      done      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      quotient  <= numerator;
      remaining <= CW'(NW);
      done      <= 1'b0;
    end else if (remaining != '0) begin
      if (trial[DW+1]) begin
        remainder <= {remainder[DW-1:0], quotient[NW-1]};
        quotient  <= {quotient[NW-2:0], 1'b0};
      end else begin
        remainder <= trial[DW:0];
        quotient  <= {quotient[NW-2:0], 1'b1};
      end
      remaining <= remaining - 1'b1;
      done      <= remaining == CW'(1);
    end else begin
      done <= 1'b0;
    end
endmodule
