module sequencer (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       track_start,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       acquire_done,
  input  logic       acquire_fail,
  input  logic       normalise_done,
  input  logic       normalise_fail,
  input  logic       scale_done,
  output logic       cancel,
  output logic       preset_load,
  output logic       centre_load,
  output logic       band_start,
  output logic       acquire_start,
  output logic       normalise_start,
  output logic       scale_start,
  output logic       run,
  output logic       fail,
  output logic [3:0] state_code
);
  typedef enum logic [3:0] {
    START     = 4'd0,
    BAND      = 4'd1,
    ACQUIRE   = 4'd2,
    NORMALISE = 4'd3,
    SCALE     = 4'd4,
    TRACK     = 4'd5,
    FAIL      = 4'd6,
    PRESET    = 4'd7
  } state_t;

  state_t state;

  assign state_code = state;
  assign run        = state == TRACK;
  assign fail       = state == FAIL;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state           <= START;
      cancel          <= 1'b0;
      preset_load     <= 1'b0;
      centre_load     <= 1'b0;
      band_start      <= 1'b0;
      acquire_start   <= 1'b0;
      normalise_start <= 1'b0;
      scale_start     <= 1'b0;
    end else begin
      cancel          <= 1'b0;
      preset_load     <= 1'b0;
      centre_load     <= 1'b0;
      band_start      <= 1'b0;
      acquire_start   <= 1'b0;
      normalise_start <= 1'b0;
      scale_start     <= 1'b0;

      if (restart) begin
        cancel <= 1'b1;
        state  <= START;
      end else begin
        case (state)
          // presets go straight to tracking, otherwise calibrate from band 16 and fine code 128
          START: begin
            if (track_start) begin
              preset_load <= 1'b1;
              state       <= PRESET;
            end else begin
              centre_load <= 1'b1;
              band_start  <= 1'b1;
              state       <= BAND;
            end
          end

          BAND: begin
            if (band_done) begin
              if (band_fail) begin
                state <= FAIL;
              end else begin
                acquire_start <= 1'b1;
                state         <= ACQUIRE;
              end
            end
          end

          ACQUIRE: begin
            if (acquire_done) begin
              if (acquire_fail) begin
                state <= FAIL;
              end else begin
                normalise_start <= 1'b1;
                state           <= NORMALISE;
              end
            end
          end

          NORMALISE: begin
            if (normalise_done) begin
              if (normalise_fail) begin
                state <= FAIL;
              end else begin
                scale_start <= 1'b1;
                state       <= SCALE;
              end
            end
          end

          PRESET: begin
            scale_start <= 1'b1;
            state       <= SCALE;
          end

          SCALE: if (scale_done) state <= TRACK;

          default: ;
        endcase
      end
    end
endmodule
