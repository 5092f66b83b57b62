module freq_monitor #(
  parameter int WINDOW    = 1024,
  parameter int TOLERANCE = 3
) (
  input  logic        div32,
  input  logic        div32_rst_n,
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        hold_n,
  output logic        mon_err,
  output logic [11:0] last_count
);
  logic [11:0] count, start_count, measured;
  logic [9:0]  window;
  logic        primed, window_end, evaluate;
  logic signed [12:0] deviation;

  localparam logic signed [12:0] LIMIT = 13'(TOLERANCE);

  clock_counter #(.WIDTH(12), .LOW_WIDTH(3)) u_count (
    .count_clk(div32), .count_rst_n(div32_rst_n), .clk(ckr), .rst_n(rst_n), .count(count)
  );

  assign window_end = primed && window == 10'(WINDOW - 1);
  assign deviation  = signed'({1'b0, measured}) - 13'sd1024;

  // window, held cleared while the reference or the dco is lost
  always_ff @(posedge ckr or negedge hold_n)
    if (!hold_n) begin
      primed      <= 1'b0;
      window      <= '0;
      start_count <= '0;
      measured    <= '0;
      evaluate    <= 1'b0;
    end else begin
      evaluate <= window_end;
      if (window_end) measured <= count - start_count;
      if (!primed || window_end) begin
        primed      <= 1'b1;
        window      <= '0;
        start_count <= count;
      end else begin
        window <= window + 1'b1;
      end
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      mon_err    <= 1'b0;
      last_count <= '0;
    end else if (evaluate) begin
      mon_err    <= deviation > LIMIT || deviation < -LIMIT;
      last_count <= measured;
    end
endmodule
