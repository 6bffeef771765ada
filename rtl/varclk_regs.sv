// ----------------------------------------------------------------------
// varclk_regs.sv: register block of the varclk logic
// ----------------------------------------------------------------------
module varclk_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // status and codes in use
  input  logic [15:0] status,
  input  logic [15:0] count_last,
  input  logic [2:0]  band_used,
  input  logic [5:0]  gain_used,
  input  logic [5:0]  trim_used,
  input  logic        locked,

  // control
  output logic        run,
  output logic        entry,
  output logic        clear_err,
  output logic        override_band,
  output logic        override_gain,
  output logic        override_trim,
  output logic        override_preset,
  output logic        override_hold,
  output logic        override_inj,
  output logic [1:0]  preset_value,
  output logic        hold_value,
  output logic        inj_value,
  output logic [2:0]  band_reg,
  output logic [5:0]  gain_reg,
  output logic [5:0]  trim_reg,
  output logic [15:0] cal_target,
  output logic [15:0] settle_n,
  output logic [7:0]  lock_n,
  output logic [5:0]  trim_n,
  output logic        reg_err
);

  // ------------------------------------------------------------------
  // Addresses
  // ------------------------------------------------------------------
  localparam logic [3:0] A_CTRL       = 4'd0;
  localparam logic [3:0] A_STATUS     = 4'd1;
  localparam logic [3:0] A_BAND       = 4'd2;
  localparam logic [3:0] A_GAIN       = 4'd3;
  localparam logic [3:0] A_TRIM       = 4'd4;
  localparam logic [3:0] A_CAL_TARGET = 4'd5;
  localparam logic [3:0] A_COUNT      = 4'd6;
  localparam logic [3:0] A_SETTLE     = 4'd7;
  localparam logic [3:0] A_LOCK_N     = 4'd8;
  localparam logic [3:0] A_TRIM_N     = 4'd9;

  logic [15:0] ctrl;

  assign run             = ctrl[0];
  assign entry           = ctrl[1];
  assign override_band   = ctrl[3];
  assign override_gain   = ctrl[4];
  assign override_trim   = ctrl[5];
  assign override_preset = ctrl[6];
  assign override_hold   = ctrl[7];
  assign override_inj    = ctrl[8];
  assign preset_value    = ctrl[10:9];
  assign hold_value      = ctrl[11];
  assign inj_value       = ctrl[12];

  // ------------------------------------------------------------------
  // Write checks
  // ------------------------------------------------------------------
  logic signed [15:0] wsigned;
  logic               reserved_set;
  logic [15:0]        trim_read;
  logic               bad;

  assign wsigned      = $signed(wdata);
  assign reserved_set = wdata[15:13] != '0;
  assign trim_read    = {{10{trim_used[5]}}, trim_used};

  always_comb begin
    case (addr)
      A_CTRL:       bad = reserved_set;
      A_BAND:       bad = wdata > 16'd7 || (locked && !override_band);
      A_GAIN:       bad = wdata == '0 || wdata > 16'd63 || (locked && !override_gain);
      A_TRIM:       bad = wsigned < -16'sd32 || wsigned > 16'sd31 || (locked && !override_trim);
      A_CAL_TARGET: bad = wdata == '0;
      A_SETTLE:     bad = wdata == '0;
      A_LOCK_N:     bad = wdata == '0 || wdata > 16'd255;
      A_TRIM_N:     bad = wdata > 16'd63 || !wdata[0];
      default:      bad = 1'b1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl       <= '0;
      clear_err  <= 1'b0;
      band_reg   <= 3'd7;
      gain_reg   <= 6'd32;
      trim_reg   <= '0;
      cal_target <= 16'd2212;
      settle_n   <= 16'd64;
      lock_n     <= 8'd16;
      trim_n     <= 6'd15;
      reg_err    <= 1'b0;
    end else begin
      clear_err <= 1'b0;
      if (clear_err)
        reg_err <= 1'b0;
      if (we && bad) begin
        reg_err <= 1'b1;
      end else if (we) begin
        case (addr)
          A_CTRL: begin
            ctrl      <= {wdata[15:3], 1'b0, wdata[1:0]};
            clear_err <= wdata[2];

            // an override starts from the code in use, never from a stale register
            if (wdata[3] && !override_band) band_reg <= band_used;
            if (wdata[4] && !override_gain) gain_reg <= gain_used;
            if (wdata[5] && !override_trim) trim_reg <= trim_used;
          end
          A_BAND:       band_reg   <= wdata[2:0];
          A_GAIN:       gain_reg   <= wdata[5:0];
          A_TRIM:       trim_reg   <= wdata[5:0];
          A_CAL_TARGET: cal_target <= wdata;
          A_SETTLE:     settle_n   <= wdata;
          A_LOCK_N:     lock_n     <= wdata[7:0];
          A_TRIM_N:     trim_n     <= wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  // ------------------------------------------------------------------
  // Read
  // ------------------------------------------------------------------
  always_comb begin
    case (addr)
      A_CTRL:       rdata = ctrl;
      A_STATUS:     rdata = status;
      A_BAND:       rdata = {13'd0, band_used};
      A_GAIN:       rdata = {10'd0, gain_used};
      A_TRIM:       rdata = trim_read;
      A_CAL_TARGET: rdata = cal_target;
      A_COUNT:      rdata = count_last;
      A_SETTLE:     rdata = settle_n;
      A_LOCK_N:     rdata = {8'd0, lock_n};
      A_TRIM_N:     rdata = {10'd0, trim_n};
      default:      rdata = '0;
    endcase
  end

endmodule
