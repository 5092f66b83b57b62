module register_block #(
  parameter logic [4:0]  BAND_PRESET  = 5'd16,
  parameter logic [15:0] FINE_PRESET  = 16'h8000,
  parameter logic [11:0] NORM_PRESET  = 12'd0,
  parameter bit          TRACK_START  = 1'b0,
  parameter bit          ENABLE_RESET = 1'b1
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        sck,
  input  logic        csn,
  input  logic        sdi,
  output logic        sdo,
  output logic        enable,
  output logic        autogate_off,
  output logic        track_start,
  output logic        restart,
  output logic [4:0]  band_preset,
  output logic [15:0] fine_preset,
  output logic [11:0] norm_preset,
  output logic [11:0] kp,
  output logic [11:0] ki,
  output logic [11:0] fine_gain,
  input  logic [15:0] status,
  input  logic [4:0]  band,
  input  logic [15:0] word,
  input  logic [11:0] norm,
  input  logic [11:0] monitor_count
);
  // 22 codes per period (8.4) and 0.42 codes per period per cycle (4.8)
  localparam logic [11:0] KP_RESET   = 12'h160;
  localparam logic [11:0] KI_RESET   = 12'h06c;
  // 0.28 MHz per code (0.12)
  localparam logic [11:0] GAIN_RESET = 12'h47b;

  localparam logic [6:0] ADDR_CONTROL     = 7'h00;
  localparam logic [6:0] ADDR_BAND_PRESET = 7'h01;
  localparam logic [6:0] ADDR_FINE_PRESET = 7'h02;
  localparam logic [6:0] ADDR_NORM_PRESET = 7'h03;
  localparam logic [6:0] ADDR_KP          = 7'h04;
  localparam logic [6:0] ADDR_KI          = 7'h05;
  localparam logic [6:0] ADDR_FINE_GAIN   = 7'h06;
  localparam logic [6:0] ADDR_STATUS      = 7'h08;
  localparam logic [6:0] ADDR_BAND        = 7'h09;
  localparam logic [6:0] ADDR_FINE        = 7'h0a;
  localparam logic [6:0] ADDR_NORM        = 7'h0b;
  localparam logic [6:0] ADDR_MONITOR     = 7'h0c;

  logic        sck_level, csn_level, sdi_level, sck_last;
  logic        sck_rise, sck_fall, selected;
  logic [4:0]  bits;
  logic [22:0] shift_in;
  logic [15:0] shift_out, read_data;
  logic        reading;
  logic [6:0]  address, write_address;
  logic [15:0] write_data;
  logic        write;

  // port oversampled by ckr
  sync2 #(.WIDTH(3)) u_sync (
    .clk(ckr), .rst_n(rst_n),
    .d({sck, ~csn, sdi}), .q({sck_level, selected, sdi_level})
  );

  assign csn_level = ~selected;
  assign sck_rise  = selected && sck_level && !sck_last;
  assign sck_fall  = selected && !sck_level && sck_last;
  assign address   = {shift_in[5:0], sdi_level};

  assign write         = sck_rise && bits == 5'd23 && !shift_in[22];
  assign write_address = shift_in[21:15];
  assign write_data    = {shift_in[14:0], sdi_level};

  always_comb begin
    case (address)
      ADDR_CONTROL:     read_data = {13'd0, track_start, autogate_off, enable};
      ADDR_BAND_PRESET: read_data = {11'd0, band_preset};
      ADDR_FINE_PRESET: read_data = fine_preset;
      ADDR_NORM_PRESET: read_data = {4'd0, norm_preset};
      ADDR_KP:          read_data = {4'd0, kp};
      ADDR_KI:          read_data = {4'd0, ki};
      ADDR_FINE_GAIN:   read_data = {4'd0, fine_gain};
      ADDR_STATUS:      read_data = status;
      ADDR_BAND:        read_data = {11'd0, band};
      ADDR_FINE:        read_data = word;
      ADDR_NORM:        read_data = {4'd0, norm};
      ADDR_MONITOR:     read_data = {4'd0, monitor_count};
      default:          read_data = '0;
    endcase
  end

  // frame of 24 bits, msb first: read flag, 7-bit address, 16-bit data
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      sck_last  <= 1'b0;
      bits      <= '0;
      shift_in  <= '0;
      shift_out <= '0;
      reading   <= 1'b0;
      sdo       <= 1'b0;
    end else begin
      sck_last <= sck_level;
      if (csn_level) begin
        bits    <= '0;
        reading <= 1'b0;
        sdo     <= 1'b0;
      end else if (sck_rise) begin
        shift_in <= {shift_in[21:0], sdi_level};
        bits     <= bits + 1'b1;
        if (bits == 5'd7) begin
          reading   <= shift_in[6];
          shift_out <= read_data;
        end
      end else if (sck_fall && bits >= 5'd8 && reading) begin
        sdo       <= shift_out[15];
        shift_out <= {shift_out[14:0], 1'b0};
      end
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      enable       <= ENABLE_RESET;
      autogate_off <= 1'b0;
      track_start  <= TRACK_START;
      restart      <= 1'b0;
      band_preset  <= BAND_PRESET;
      fine_preset  <= FINE_PRESET;
      norm_preset  <= NORM_PRESET;
      kp           <= KP_RESET;
      ki           <= KI_RESET;
      fine_gain    <= GAIN_RESET;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (write_address)
          ADDR_CONTROL: begin
            enable       <= write_data[0];
            autogate_off <= write_data[1];
            track_start  <= write_data[2];
            restart      <= write_data[3];
          end
          ADDR_BAND_PRESET: band_preset <= write_data[4:0];
          ADDR_FINE_PRESET: fine_preset <= write_data;
          ADDR_NORM_PRESET: norm_preset <= write_data[11:0];
          ADDR_KP:          kp          <= write_data[11:0];
          ADDR_KI:          ki          <= write_data[11:0];
          ADDR_FINE_GAIN:   fine_gain   <= write_data[11:0];
          default: ;
        endcase
      end
    end
endmodule
