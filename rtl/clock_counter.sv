module clock_counter #(
  parameter int WIDTH     = 13,
  parameter int LOW_WIDTH = 3
) (
  input  logic             count_clk,
  input  logic             count_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);
  logic [WIDTH-1:0] gray, gray_sync, binary;

  gray_counter #(.WIDTH(WIDTH), .LOW_WIDTH(LOW_WIDTH)) u_counter (
    .clk(count_clk), .rst_n(count_rst_n), .gray(gray)
  );

  // gray code crossing
  sync2 #(.WIDTH(WIDTH)) u_sync (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_sync));

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  assign binary = gray_to_binary(gray_sync);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= binary;
endmodule
