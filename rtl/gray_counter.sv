module gray_counter #(
  parameter int WIDTH     = 13,
  parameter int LOW_WIDTH = 3
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);
  localparam int HIGH_WIDTH = WIDTH - LOW_WIDTH;
  localparam int SPLIT      = HIGH_WIDTH / 2;

  logic [LOW_WIDTH-1:0]  low, low_next;
  logic [HIGH_WIDTH-1:0] high, high_plus, high_next;
  logic [SPLIT:0]        high_lower;
  logic                  low_last;
  logic [WIDTH-1:0]      binary_next;

  // The high part takes an increment prepared over the two cycles after it
  // last changed, so no carry runs through the whole width within one period.
  // A LOW_WIDTH of 2 or more leaves it three cycles at least.
  always_comb begin
    low_next    = low + 1'b1;
    high_next   = low_last ? high_plus : high;
    binary_next = {high_next, low_next};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low        <= '0;
      high       <= '0;
      high_lower <= (SPLIT + 1)'(1);
      high_plus  <= HIGH_WIDTH'(1);
      low_last   <= 1'b0;
      gray       <= '0;
    end else begin
      low        <= low_next;
      high       <= high_next;
      high_lower <= {1'b0, high[SPLIT-1:0]} + 1'b1;
      high_plus  <= {high[HIGH_WIDTH-1:SPLIT] + (HIGH_WIDTH - SPLIT)'(high_lower[SPLIT]), high_lower[SPLIT-1:0]};
      low_last   <= &low_next;
      gray       <= binary_next ^ (binary_next >> 1);
    end
endmodule
