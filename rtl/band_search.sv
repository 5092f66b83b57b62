module band_search #(
  parameter logic [4:0] BAND_RESET = 5'd16
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              start,
  input  logic              cancel,
  input  logic              abort,
  input  logic [12:0]       count,
  input  logic [4:0]        reach,
  input  logic              load,
  input  logic [4:0]        load_band,
  output logic [4:0]        band,
  output logic              done,
  output logic              fail,
  output logic signed [7:0] error
);
  typedef enum logic [2:0] {
    IDLE, SETTLE, WINDOW, MEASURE, DECIDE, CHOOSE
  } state_t;

  localparam int SETTLE_CYCLES = 4;
  localparam logic [12:0] FINAL_TARGET = 13'd1024;

  state_t      state;
  logic        final_window;
  logic [2:0]  step;
  logic [1:0]  settle;
  logic [7:0]  window, window_last;
  logic [12:0] start_count, measured, target;
  logic [4:0]  bit_mask, trial_band;
  logic        above, slow, trial_slow;
  logic [12:0] distance, trial_distance;
  logic        take_final;

  // windows of 64, 64, 128, 256 and 256 reference periods, 4 div8 edges each
  always_comb begin
    case (step)
      3'd0, 3'd1: window_last = 8'd63;
      3'd2:       window_last = 8'd127;
      default:    window_last = 8'd255;
    endcase
    target   = {3'b000, window_last, 2'b00} + 13'd4;
    bit_mask = 5'b10000 >> step;
  end

  assign take_final = distance < trial_distance;

  function automatic logic signed [7:0] signed_error(input logic negative, input logic [12:0] size);
    logic [6:0] clipped;
    clipped = |size[12:7] ? 7'd127 : size[6:0];
    return negative ? -signed'({1'b0, clipped}) : signed'({1'b0, clipped});
  endfunction

  function automatic logic out_of_reach(input logic [4:0] final_band, input logic negative,
                                        input logic [12:0] size, input logic [4:0] limit);
    return size > {8'd0, limit} && ((final_band == 5'd0 && negative) || (final_band == 5'd31 && !negative));
  endfunction

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      final_window   <= 1'b0;
      band           <= BAND_RESET;
      step           <= '0;
      settle         <= '0;
      window         <= '0;
      start_count    <= '0;
      measured       <= '0;
      above          <= 1'b0;
      slow           <= 1'b0;
      distance       <= '0;
      trial_band     <= '0;
      trial_slow     <= 1'b0;
      trial_distance <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
      error          <= '0;
    end else begin
      done <= 1'b0;

      if (cancel) begin
        state <= IDLE;
      end else if (load) begin
        band <= load_band;
      end else if (start) begin
        state        <= SETTLE;
        final_window <= 1'b0;
        band         <= 5'd16;
        step         <= '0;
        settle       <= '0;
        fail         <= 1'b0;
      end else if (abort && state != IDLE) begin
        // a window cut by a reference dropout is measured again
        state  <= SETTLE;
        settle <= '0;
      end else begin
        case (state)
          SETTLE: begin
            if (settle == 2'(SETTLE_CYCLES - 1)) begin
              start_count <= count;
              window      <= '0;
              state       <= WINDOW;
            end else begin
              settle <= settle + 1'b1;
            end
          end

          WINDOW: begin
            if (window != window_last) begin
              window <= window + 1'b1;
            end else begin
              measured <= count - start_count;
              state    <= MEASURE;
            end
          end

          // distance from the target of 1024 edges in 256 periods
          MEASURE: begin
            above    <= measured > target;
            slow     <= measured < FINAL_TARGET;
            distance <= measured < FINAL_TARGET ? FINAL_TARGET - measured : measured - FINAL_TARGET;
            if (final_window) state <= CHOOSE;
            else              state <= DECIDE;
          end

          // binary search, band up lowers the frequency
          DECIDE: begin
            settle <= '0;
            if (step != 3'd4) begin
              band  <= (above ? band : band & ~bit_mask) | (bit_mask >> 1);
              step  <= step + 1'b1;
              state <= SETTLE;
            end else begin
              trial_band     <= band;
              trial_slow     <= slow;
              trial_distance <= distance;
              if (above && band == 5'd31) begin
                error <= signed_error(slow, distance);
                fail  <= out_of_reach(band, slow, distance, reach);
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                band         <= above ? band + 1'b1 : band - 1'b1;
                final_window <= 1'b1;
                state        <= SETTLE;
              end
            end
          end

          // neighbour on the other side of the target, nearer band kept
          CHOOSE: begin
            if (take_final) begin
              error <= signed_error(slow, distance);
              fail  <= out_of_reach(band, slow, distance, reach);
            end else begin
              band  <= trial_band;
              error <= signed_error(trial_slow, trial_distance);
              fail  <= out_of_reach(trial_band, trial_slow, trial_distance, reach);
            end
            done  <= 1'b1;
            state <= IDLE;
          end

          default: ;
        endcase
      end
    end
endmodule
