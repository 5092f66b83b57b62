module thermometer #(
  parameter logic [7:0] LEVEL_RESET = 8'd128
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic [7:0]     level,
  input  logic [7:0]     level_borrow,
  input  logic           borrow,
  output logic [254:0]   fine
);
  function automatic logic [254:0] decode(input logic [7:0] value);
    logic [254:0] units;
    for (int k = 0; k < 255; k++) units[k] = 8'(k) < value;
    return units;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fine <= decode(LEVEL_RESET);
    else        fine <= borrow ? decode(level_borrow) : decode(level);
endmodule
