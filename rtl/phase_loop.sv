module phase_loop #(
  parameter logic [15:0] WORD_RESET = 16'h8000
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic [39:0]        thermometer,
  input  logic [5:0]         code,
  input  logic [11:0]        norm,
  input  logic [11:0]        kp,
  input  logic [11:0]        ki,
  input  logic               scale_start,
  output logic               scale_done,
  input  logic               load,
  input  logic [15:0]        load_word,
  output logic [15:0]        word,
  output logic [7:0]         fraction,
  output logic [7:0]         level,
  output logic [7:0]         level_borrow,
  output logic               borrow,
  output logic [15:0]        integral,
  output logic signed [12:0] phase_error
);
  localparam int          CODES     = 41;
  localparam logic [5:0]  CODE_FULL = 6'd40;
  localparam logic [11:0] NORM_MIN  = 12'd32;

  typedef enum logic [1:0] {SCALE_KP, SCALE_KI, FILL, DRAIN} scale_state_t;

  scale_state_t       scale_state;
  logic               divide_start, divide_done, first_pass;
  logic [23:0]        numerator, quotient;
  logic [15:0]        kp_scaled, ki_scaled;
  logic [5:0]         fill_code, fill_code_1, fill_code_2;
  logic               fill_valid_1, fill_valid_2;
  logic [21:0]        fill_sum;
  logic signed [18:0] fill_linear;
  logic signed [17:0] fill_step, prop_table [CODES];

  logic [5:0]         code_1;
  logic [CODES-1:0]   boundary;
  logic signed [17:0] prop_step, prop_select;
  logic [18:0]        integ_low, integ_high;
  logic [21:0]        integ_product;
  logic               integ_clamp, integ_gear, product_clamp, product_gear;
  logic [11:0]        norm_floor;
  logic signed [22:0] integ_step;
  logic [23:0]        integ, integ_next;
  logic [12:0]        integ_lower;
  logic signed [10:0] step_upper;
  logic signed [14:0] upper_sum, upper_borrow, integ_upper;
  logic [8:0]         fraction_sum;
  logic signed [10:0] whole_sum, whole_borrow;
  logic [15:0]        word_track;
  logic               tracking;
  logic signed [9:0]  prop_whole;
  logic [15:0]        word_next;

  function automatic logic [15:0] saturate16(input logic [23:0] value);
    return |value[23:16] ? 16'hffff : value[15:0];
  endfunction

  function automatic logic gear(input logic [5:0] value);
    return value == 6'd0 || value >= CODE_FULL;
  endfunction

  // The gains are scaled by the normalisation as k * 2^12 / norm, and kept
  // fresh so that register writes take effect in tracking. The proportional
  // step is then linear in the code, so it is kept in a table of the 41
  // codes, and the integral step needs only a short product.
  assign numerator = {scale_state == SCALE_KP ? kp : ki, 12'd0};

  divider_seq #(.NW(24), .DW(12)) u_divider (
    .clk(ckr), .rst_n(rst_n), .start(divide_start),
    .numerator(numerator), .denominator(norm_floor),
    .done(divide_done), .quotient(quotient)
  );

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) norm_floor <= NORM_MIN;
    else        norm_floor <= norm < NORM_MIN ? NORM_MIN : norm;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      scale_state  <= SCALE_KP;
      divide_start <= 1'b1;
      first_pass   <= 1'b0;
      scale_done   <= 1'b0;
      kp_scaled    <= '0;
      ki_scaled    <= '0;
      fill_code    <= '0;
    end else begin
      divide_start <= 1'b0;
      scale_done   <= 1'b0;
      if (scale_start) begin
        scale_state  <= SCALE_KP;
        divide_start <= 1'b1;
        first_pass   <= 1'b1;
      end else begin
        case (scale_state)
          SCALE_KP: if (divide_done) begin
            kp_scaled    <= saturate16(quotient);
            scale_state  <= SCALE_KI;
            divide_start <= 1'b1;
          end

          SCALE_KI: if (divide_done) begin
            ki_scaled   <= saturate16(quotient);
            scale_state <= FILL;
            fill_code   <= '0;
          end

          FILL: begin
            if (fill_code == 6'(CODES - 1)) scale_state <= DRAIN;
            else                            fill_code   <= fill_code + 1'b1;
          end

          default: if (!fill_valid_1 && !fill_valid_2) begin
            scale_done   <= first_pass;
            first_pass   <= 1'b0;
            scale_state  <= SCALE_KP;
            divide_start <= 1'b1;
          end
        endcase
      end
    end

  // proportional table, three pipelined steps per entry
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fill_valid_1 <= 1'b0;
      fill_valid_2 <= 1'b0;
      fill_code_1  <= '0;
      fill_code_2  <= '0;
      fill_sum     <= '0;
      fill_linear  <= '0;
      for (int c = 0; c < CODES; c++) prop_table[c] <= '0;
    end else begin
      fill_valid_1 <= scale_state == FILL;
      fill_code_1  <= fill_code;
      fill_sum     <= fill_code == 6'd0 ? 22'd0 : fill_sum + 22'(kp_scaled);

      fill_valid_2 <= fill_valid_1;
      fill_code_2  <= fill_code_1;
      if ({2'b00, fill_code_1, 4'd0} > norm)
        fill_linear <= signed'({4'd0, kp, 3'd0});
      else
        fill_linear <= signed'({1'b0, fill_sum[21:4]}) - signed'({4'd0, kp, 3'd0});

      if (fill_valid_2) prop_table[fill_code_2] <= fill_step;
    end

  assign fill_step = gear(fill_code_2) ? 18'(fill_linear <<< 2) : 18'(fill_linear);

  // The proportional step is selected by the first zero of the thermometer,
  // after a majority vote over neighbouring bits removes single bubbles. This
  // is shallower than the ones count, which the integral path uses.
  function automatic logic [CODES-1:0] first_zero(input logic [39:0] bits);
    logic [41:0] padded;
    logic [39:0] voted, ones_below;
    logic [CODES-1:0] hot;
    padded = {1'b0, bits, 1'b1};
    for (int k = 0; k < 40; k++)
      voted[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);

    // prefix and in six levels
    ones_below = voted;
    for (int span = 1; span < 40; span = span * 2)
      for (int k = 39; k >= span; k--)
        ones_below[k] = ones_below[k] & ones_below[k-span];

    hot[0] = ~voted[0];
    for (int c = 1; c < 40; c++) hot[c] = ones_below[c-1] & ~voted[c];
    hot[40] = ones_below[39];
    return hot;
  endfunction

  assign boundary = first_zero(thermometer);

  always_comb begin
    prop_select = '0;
    for (int c = 0; c < CODES; c++)
      prop_select = prop_select | (boundary[c] ? prop_table[c] : 18'sd0);
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      code_1    <= '0;
      prop_step <= '0;
    end else begin
      code_1    <= code;
      prop_step <= prop_select;
    end

  // The integer part of the word is formed for either borrow from the
  // fraction and decoded before the borrow is known, because one subtraction
  // and the decode in series do not fit a 6 ns ckr period at the slow corner.
  function automatic logic [7:0] clip8(input logic signed [10:0] value);
    if (value < 0)             return 8'h00;
    else if (|value[10:8])     return 8'hff;
    else                       return value[7:0];
  endfunction

  function automatic logic [15:0] clip16(input logic signed [10:0] whole, input logic [7:0] low);
    if (whole < 0)             return 16'h0000;
    else if (|whole[10:8])     return 16'hffff;
    else                       return {whole[7:0], low};
  endfunction

  assign tracking     = run && !load;
  assign fraction_sum = {1'b0, integ[15:8]} - {1'b0, prop_step[7:0]};
  assign prop_whole   = prop_step[17:8];
  assign whole_sum    = signed'({3'b000, integ[23:16]}) - 11'(prop_whole);
  assign whole_borrow = signed'({3'b000, integ[23:16]}) + 11'(~prop_whole);
  assign borrow       = tracking && fraction_sum[8];
  assign word_track   = fraction_sum[8] ? clip16(whole_borrow, fraction_sum[7:0])
                                        : clip16(whole_sum, fraction_sum[7:0]);
  assign word_next    = load ? load_word : run ? word_track : word;
  assign fraction     = word_next[7:0];
  assign level        = tracking ? clip8(whole_sum) : word_next[15:8];
  assign level_borrow = clip8(whole_borrow);
  assign integral     = integ[23:8];

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) word <= WORD_RESET;
    else        word <= word_next;

  // integral path, four cycles behind the code
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      phase_error   <= '0;
      integ_low     <= '0;
      integ_high    <= '0;
      integ_clamp   <= 1'b0;
      integ_gear    <= 1'b0;
      integ_product <= '0;
      product_clamp <= 1'b0;
      product_gear  <= 1'b0;
      integ_step    <= '0;
      integ         <= {WORD_RESET, 8'h00};
    end else begin
      if ({2'b00, code_1, 5'd0} > {norm, 1'b0}) phase_error <= signed'({1'b0, norm});
      else                                      phase_error <= signed'({2'b00, code_1, 5'd0}) - signed'({1'b0, norm});

      integ_low   <= ki_scaled * code_1[2:0];
      integ_high  <= ki_scaled * code_1[5:3];
      integ_clamp <= {2'b00, code_1, 4'd0} > norm;
      integ_gear  <= gear(code_1);

      integ_product <= {3'b000, integ_low} + {integ_high, 3'b000};
      product_clamp <= integ_clamp;
      product_gear  <= integ_gear;

      if (product_clamp)
        integ_step <= product_gear ? signed'({4'd0, ki, 7'd0}) <<< 2 : signed'({4'd0, ki, 7'd0});
      else if (product_gear)
        integ_step <= (signed'({1'b0, integ_product}) - signed'({4'd0, ki, 7'd0})) <<< 2;
      else
        integ_step <= signed'({1'b0, integ_product}) - signed'({4'd0, ki, 7'd0});

      if (load)     integ <= {load_word, 8'h00};
      else if (run) integ <= integ_next;
    end

  // integrator sum, with the upper half formed for either borrow
  assign integ_lower  = {1'b0, integ[11:0]} - {1'b0, integ_step[11:0]};
  assign step_upper   = integ_step[22:12];
  assign upper_sum    = signed'({3'b000, integ[23:12]}) - 15'(step_upper);
  assign upper_borrow = signed'({3'b000, integ[23:12]}) + 15'(~step_upper);
  assign integ_upper  = integ_lower[12] ? upper_borrow : upper_sum;
  assign integ_next   = integ_upper < 0 ? 24'h000000 : |integ_upper[14:12] ? 24'hffffff
                                                     : {integ_upper[11:0], integ_lower[11:0]};
endmodule
