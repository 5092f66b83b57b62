module ones_count (
  input  logic [39:0] bits,
  output logic [5:0]  count
);
  logic [2:0] group_count [8];
  logic [3:0] pair_count [4];
  logic [4:0] quad_count [2];

  // balanced tree, so the count settles in a few adder delays
  always_comb begin
    for (int g = 0; g < 8; g++)
      group_count[g] = 3'(bits[5*g]) + 3'(bits[5*g+1]) + 3'(bits[5*g+2]) + 3'(bits[5*g+3]) + 3'(bits[5*g+4]);
    for (int p = 0; p < 4; p++)
      pair_count[p] = 4'(group_count[2*p]) + 4'(group_count[2*p+1]);
    for (int r = 0; r < 2; r++)
      quad_count[r] = 5'(pair_count[2*r]) + 5'(pair_count[2*r+1]);
    count = 6'(quad_count[0]) + 6'(quad_count[1]);
  end
endmodule
