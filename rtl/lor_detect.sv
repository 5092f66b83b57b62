module lor_detect #(
  parameter int LIMIT = 6
) (
  input  logic div8,
  input  logic rst_n,
  input  logic ref_sync,
  output logic lor
);
  logic       ref_level, ref_last, ref_edge;
  logic [2:0] count;

  sync2 u_sync (.clk(div8), .rst_n(rst_n), .d(ref_sync), .q(ref_level));

  assign ref_edge = ref_level & ~ref_last;

  // div8 edges since the last reference edge
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      ref_last <= 1'b0;
      count    <= '0;
      lor      <= 1'b0;
    end else begin
      ref_last <= ref_level;
      if (ref_edge) begin
        count <= '0;
        lor   <= 1'b0;
      end else if (count != 3'(LIMIT)) begin
        count <= count + 1'b1;
        if (count == 3'(LIMIT - 1)) lor <= 1'b1;
      end
    end
endmodule
