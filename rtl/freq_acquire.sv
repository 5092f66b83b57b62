module freq_acquire #(
  parameter int MAX_WINDOWS = 6
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              start,
  input  logic              cancel,
  input  logic              abort,
  input  logic [12:0]       count,
  input  logic signed [7:0] initial_error,
  input  logic [11:0]       fine_gain,
  input  logic [15:0]       word,
  output logic              load,
  output logic [15:0]       load_word,
  output logic              done,
  output logic              fail
);
  typedef enum logic [3:0] {
    IDLE, SIZE, SCALE, SHIFT, DIVIDE, ROUND, STEP, SETTLE, WINDOW, MEASURE
  } state_t;

  localparam int SETTLE_CYCLES = 4;
  localparam logic [12:0] TARGET = 13'd4096;

  state_t             state;
  logic signed [13:0] error;
  logic               coarse, stepped, last_positive, final_step;
  logic [1:0]         damping;
  logic [2:0]         windows;
  logic [1:0]         settle;
  logic [9:0]         window;
  logic [12:0]        start_count, measured;
  logic [5:0]         error_size;
  logic [15:0]        error_mhz;
  logic [27:0]        numerator, quotient;
  logic [11:0]        gain;
  logic [15:0]        step_size, step;
  logic [16:0]        raised, lowered;
  logic               divide_start, divide_done;

  // One div8 count is 1000/W MHz over a window of W reference periods, and the
  // fine gain is held in MHz per integer code (0.12), so the step in 1/256 codes
  // is |e| * 1000 * 2^20 / (W * gain).
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) gain <= 12'd64;
    else        gain <= fine_gain < 12'd64 ? 12'd64 : fine_gain;

  // a step that overshoots halves the steps after it
  assign step_size = |quotient[27:16] ? 16'hffff : quotient[15:0] >> damping;
  assign raised    = {1'b0, word} + {1'b0, step};
  assign lowered   = {1'b0, word} - {1'b0, step};

  divider_seq #(.NW(28), .DW(12)) u_divider (
    .clk(ckr), .rst_n(rst_n), .start(divide_start),
    .numerator(numerator), .denominator(gain),
    .done(divide_done), .quotient(quotient)
  );

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      error         <= '0;
      coarse        <= 1'b0;
      stepped       <= 1'b0;
      last_positive <= 1'b0;
      final_step    <= 1'b0;
      damping       <= '0;
      windows       <= '0;
      settle        <= '0;
      window        <= '0;
      start_count   <= '0;
      measured      <= '0;
      error_size    <= '0;
      error_mhz     <= '0;
      numerator     <= '0;
      step          <= '0;
      divide_start  <= 1'b0;
      load          <= 1'b0;
      load_word     <= 16'h8000;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      load         <= 1'b0;
      done         <= 1'b0;

      if (cancel) begin
        state <= IDLE;
      end else if (start) begin
        error         <= 14'(initial_error);
        coarse        <= 1'b1;
        stepped       <= initial_error != 8'sd0;
        last_positive <= initial_error > 8'sd0;
        final_step    <= 1'b0;
        damping       <= '0;
        windows       <= '0;
        settle        <= '0;
        fail          <= 1'b0;
        if (initial_error == 8'sd0) state <= SETTLE;
        else                        state <= SIZE;
      end else if (abort && (state == SETTLE || state == WINDOW)) begin
        state  <= SETTLE;
        settle <= '0;
      end else begin
        case (state)
          // step size, over three cycles
          SIZE: begin
            if (error < -14'sd63 || error > 14'sd63) error_size <= 6'd63;
            else if (error < 0)                      error_size <= 6'(-error);
            else                                     error_size <= 6'(error);
            state <= SCALE;
          end

          SCALE: begin
            error_mhz <= {error_size, 10'd0} - {6'd0, error_size, 4'd0} - {7'd0, error_size, 3'd0};
            state     <= SHIFT;
          end

          SHIFT: begin
            numerator    <= (coarse ? {error_mhz, 12'd0} : {2'b00, error_mhz, 10'd0}) + 28'(gain >> 1);
            divide_start <= 1'b1;
            state        <= DIVIDE;
          end

          DIVIDE: if (divide_done) state <= ROUND;

          ROUND: begin
            step  <= step_size;
            state <= STEP;
          end

          // fast DCO raises the fine word, which lowers the frequency
          STEP: begin
            settle <= '0;
            if ((error > 0 && word == 16'hffff) || (error < 0 && word == 16'h0000)) begin
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              load      <= 1'b1;
              load_word <= error > 0 ? (raised[16] ? 16'hffff : raised[15:0])
                                     : (lowered[16] ? 16'h0000 : lowered[15:0]);
              done      <= final_step;
              if (final_step) state <= IDLE;
              else            state <= SETTLE;
            end
          end

          SETTLE: begin
            if (settle == 2'(SETTLE_CYCLES - 1)) begin
              start_count <= count;
              window      <= '0;
              state       <= WINDOW;
            end else begin
              settle <= settle + 1'b1;
            end
          end

          // windows of 1024 periods, one count near 1 MHz
          WINDOW: begin
            if (window != 10'd1023) begin
              window <= window + 1'b1;
            end else begin
              measured <= count - start_count;
              state    <= MEASURE;
            end
          end

          MEASURE: begin
            windows       <= windows + 1'b1;
            error         <= signed'({1'b0, measured}) - signed'({1'b0, TARGET});
            coarse        <= 1'b0;
            stepped       <= 1'b1;
            last_positive <= measured > TARGET;
            if (stepped && (measured > TARGET) != last_positive && damping != 2'd3)
              damping <= damping + 1'b1;
            // within one count the residual is under 1 MHz, inside the phase loop's pull-in
            if ((measured + 13'd1 >= TARGET && measured <= TARGET + 13'd1) || windows == 3'(MAX_WINDOWS - 1)) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              // A step sized from a whole window within four counts leaves well under 1 MHz, so
              // it is taken without a window to confirm it.
              final_step <= measured + 13'd4 >= TARGET && measured <= TARGET + 13'd4;
              state      <= SIZE;
            end
          end

          default: ;
        endcase
      end
    end
endmodule
