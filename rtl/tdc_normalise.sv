module tdc_normalise #(
  parameter logic [11:0] NORM_RESET = 12'd0
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,
  input  logic        abort,
  input  logic [5:0]  code,
  input  logic        load,
  input  logic [11:0] load_norm,
  output logic [1:0]  tdc_cal,
  output logic [11:0] norm,
  output logic        done,
  output logic        fail
);
  typedef enum logic [1:0] {IDLE, PERIOD, ZERO, FINISH} state_t;

  localparam logic [1:0] CAL_OFF    = 2'b00;
  localparam logic [1:0] CAL_ZERO   = 2'b01;
  localparam logic [1:0] CAL_PERIOD = 2'b10;

  // the stale code and the first three conversions after a mux change are dropped
  localparam int DISCARD = 4;

  // below two TDC steps a period the loop gain is meaningless
  localparam logic [11:0] NORM_MIN = 12'd32;

  state_t      state;
  logic [2:0]  discard;
  logic [5:0]  sample;
  logic [3:0]  samples;
  logic [9:0]  period_sum, zero_sum;
  logic [10:0] difference;

  assign difference = {1'b0, period_sum} - {1'b0, zero_sum};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      tdc_cal    <= CAL_OFF;
      sample     <= '0;
      discard    <= '0;
      samples    <= '0;
      period_sum <= '0;
      zero_sum   <= '0;
      norm       <= NORM_RESET;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done   <= 1'b0;
      sample <= code;

      if (cancel) begin
        state   <= IDLE;
        tdc_cal <= CAL_OFF;
      end else if (load) begin
        norm <= load_norm;
      end else if (start || (abort && state != IDLE)) begin
        state      <= PERIOD;
        tdc_cal    <= CAL_PERIOD;
        discard    <= '0;
        samples    <= '0;
        period_sum <= '0;
        zero_sum   <= '0;
        fail       <= 1'b0;
      end else begin
        case (state)
          // one DCO period, divr against divr2
          PERIOD: begin
            if (discard != 3'(DISCARD)) begin
              discard <= discard + 1'b1;
            end else begin
              period_sum <= period_sum + 10'(sample);
              samples    <= samples + 1'b1;
              if (samples == 4'd15) begin
                state   <= ZERO;
                tdc_cal <= CAL_ZERO;
                discard <= '0;
              end
            end
          end

          // zero
          ZERO: begin
            if (discard != 3'(DISCARD)) begin
              discard <= discard + 1'b1;
            end else begin
              zero_sum <= zero_sum + 10'(sample);
              samples  <= samples + 1'b1;
              if (samples == 4'd15) begin
                state   <= FINISH;
                tdc_cal <= CAL_OFF;
              end
            end
          end

          FINISH: begin
            state <= IDLE;
            norm  <= difference[10] ? 12'd0 : {1'b0, difference};
            fail  <= difference[10] || {1'b0, difference} < NORM_MIN;
            done  <= 1'b1;
          end

          default: ;
        endcase
      end
    end
endmodule
