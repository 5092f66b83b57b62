module lock_detect #(
  parameter int GOOD_CYCLES = 64,
  parameter int BAD_CYCLES  = 4,
  parameter int END_CYCLES  = 64
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               hold_n,
  input  logic               run,
  input  logic signed [12:0] phase_error,
  input  logic [11:0]        norm,
  input  logic [15:0]        integral,
  output logic               lock,
  output logic               end_fail
);
  logic [11:0] size, near, far;
  logic [17:0] near_part;
  logic [5:0]  good_count, end_count;
  logic [1:0]  bad_count;
  logic        good, bad, at_end;

  // The error counts 1/32 steps and norm 1/16 steps, so 0.1 and 0.25 of a
  // period are 51/256 and 1/2 of norm.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      near_part <= '0;
      near      <= '0;
      far       <= '0;
      size      <= '0;
    end else begin
      near_part <= {1'b0, norm, 5'd0} + {2'b00, norm, 4'd0};
      near      <= 12'((near_part + {5'd0, norm, 1'b0} + {6'd0, norm}) >> 8);
      far       <= {1'b0, norm[11:1]};
      size      <= phase_error < 0 ? 12'(-phase_error) : 12'(phase_error);
    end

  assign good   = size < near;
  assign bad    = size > far;
  assign at_end = integral == 16'h0000 || integral == 16'hffff;

  // The integral path is watched rather than the fine word, because the
  // proportional path swings the word off its end while the phase beats.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      end_count <= '0;
      end_fail  <= 1'b0;
    end else if (!run || !at_end) begin
      end_count <= '0;
      end_fail  <= 1'b0;
    end else if (end_count == 6'(END_CYCLES - 1)) begin
      end_fail <= 1'b1;
    end else begin
      end_count <= end_count + 1'b1;
    end

  // held cleared while the reference or the dco is lost
  always_ff @(posedge ckr or negedge hold_n)
    if (!hold_n) begin
      lock       <= 1'b0;
      good_count <= '0;
      bad_count  <= '0;
    end else if (!run || end_fail) begin
      lock       <= 1'b0;
      good_count <= '0;
      bad_count  <= '0;
    end else if (!lock) begin
      bad_count <= '0;
      if (!good) begin
        good_count <= '0;
      end else if (good_count == 6'(GOOD_CYCLES - 1)) begin
        lock       <= 1'b1;
        good_count <= '0;
      end else begin
        good_count <= good_count + 1'b1;
      end
    end else begin
      good_count <= '0;
      if (!bad) begin
        bad_count <= '0;
      end else if (bad_count == 2'(BAD_CYCLES - 1)) begin
        lock      <= 1'b0;
        bad_count <= '0;
      end else begin
        bad_count <= bad_count + 1'b1;
      end
    end
endmodule
