module sigma_delta (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] fraction,
  output logic       sd
);
  logic [7:0] accumulator;
  logic [8:0] sum;

  assign sum = {1'b0, accumulator} + {1'b0, fraction};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      sd          <= 1'b0;
    end else begin
      accumulator <= sum[7:0];
      sd          <= sum[8];
    end
endmodule
