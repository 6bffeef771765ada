// ----------------------------------------------------------------------
// varclk_logic.sv: varclk control logic, top level
// ----------------------------------------------------------------------
module varclk_logic (
  input  logic        por_n,
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        miss,
  input  logic        late,
  input  logic        inwin,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        clk_div4,
  output logic [2:0]  band,
  output logic [5:0]  gain,
  output logic [5:0]  trim,
  output logic        hold,
  output logic [1:0]  preset,
  output logic [1:0]  kick_req,
  output logic        kick_fine,
  output logic        div_rst_n,
  output logic        inj_en,
  output logic        align,
  output logic        locked
);

  // ------------------------------------------------------------------
  // REF/4 from REF's falling edge
  // ------------------------------------------------------------------
  logic [1:0] ref_phase;

  always_ff @(negedge ref_clk or negedge por_n) begin
    if (!por_n)
      ref_phase <= '0;
    else
      ref_phase <= ref_phase + 2'd1;
  end

  assign clk_div4 = ref_phase[1];

  // ------------------------------------------------------------------
  // Resets: asserted at once, released on each domain's own clock
  // ------------------------------------------------------------------
  logic rst_n;
  logic div_rst_sync_n;

  varclk_sync u_rst     (.clk(clk_div4), .rst_n(por_n), .d(1'b1), .q(rst_n));
  varclk_sync u_div_rst (.clk(div_clk),  .rst_n(por_n), .d(1'b1), .q(div_rst_sync_n));

  // ------------------------------------------------------------------
  // REF/16 beat for the watchdog
  // ------------------------------------------------------------------
  logic [1:0] beat;

  always_ff @(posedge clk_div4 or negedge rst_n) begin
    if (!rst_n)
      beat <= '0;
    else
      beat <= beat + 2'd1;
  end

  // ------------------------------------------------------------------
  // div_clk domain
  // ------------------------------------------------------------------
  logic        count_en;
  logic        lost_clear;
  logic [15:0] count;
  logic [7:0]  longest;
  logic        ref_lost;

  varclk_refmon u_refmon (
    .div_clk    (div_clk),
    .rst_n      (div_rst_sync_n),
    .miss       (miss),
    .count_en   (count_en),
    .inj_en     (inj_en),
    .lost_clear (lost_clear),
    .ref_tick   (beat[1]),
    .count      (count),
    .longest    (longest),
    .ref_lost   (ref_lost)
  );

  // ------------------------------------------------------------------
  // Retiming into REF/4
  // ------------------------------------------------------------------
  logic late_s, inwin_s, ref_lost_s;

  varclk_sync u_late  (.clk(clk_div4), .rst_n(rst_n), .d(late),     .q(late_s));
  varclk_sync u_inwin (.clk(clk_div4), .rst_n(rst_n), .d(inwin),    .q(inwin_s));
  varclk_sync u_lost  (.clk(clk_div4), .rst_n(rst_n), .d(ref_lost), .q(ref_lost_s));

  // ------------------------------------------------------------------
  // Count window
  // ------------------------------------------------------------------
  logic        meter_start;
  logic [10:0] meter_ticks;
  logic        meter_done;
  logic        meter_valid;
  logic [15:0] meter_value;

  varclk_meter u_meter (
    .clk      (clk_div4),
    .rst_n    (rst_n),
    .start    (meter_start),
    .ticks    (meter_ticks),
    .ref_lost (ref_lost_s),
    .count    (count),
    .longest  (longest),
    .count_en (count_en),
    .done     (meter_done),
    .valid    (meter_valid),
    .value    (meter_value)
  );

  // ------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------
  logic        run, entry, clear_err, reg_err;
  logic        override_band, override_gain, override_trim;
  logic        override_preset, override_hold, override_inj;
  logic [1:0]  preset_value;
  logic        hold_value, inj_value;
  logic [2:0]  band_reg;
  logic [5:0]  gain_reg, trim_reg;
  logic [15:0] cal_target, settle_n;
  logic [7:0]  lock_n;
  logic [5:0]  trim_n;
  logic [15:0] status;
  logic [15:0] count_last;
  logic        locked_s;
  logic [5:0]  trim_code;

  // the lock flag is cleared by ref_lost from the div_clk domain
  varclk_sync u_locked (.clk(clk_div4), .rst_n(rst_n), .d(locked), .q(locked_s));

  varclk_regs u_regs (
    .clk             (clk_div4),
    .rst_n           (rst_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .status          (status),
    .count_last      (count_last),
    .band_used       (band),
    .gain_used       (gain),
    .trim_used       (trim_code),
    .locked          (locked_s),
    .run             (run),
    .entry           (entry),
    .clear_err       (clear_err),
    .override_band   (override_band),
    .override_gain   (override_gain),
    .override_trim   (override_trim),
    .override_preset (override_preset),
    .override_hold   (override_hold),
    .override_inj    (override_inj),
    .preset_value    (preset_value),
    .hold_value      (hold_value),
    .inj_value       (inj_value),
    .band_reg        (band_reg),
    .gain_reg        (gain_reg),
    .trim_reg        (trim_reg),
    .cal_target      (cal_target),
    .settle_n        (settle_n),
    .lock_n          (lock_n),
    .trim_n          (trim_n),
    .reg_err         (reg_err)
  );

  // ------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------
  logic [3:0] state;
  logic [2:0] seq_band;
  logic [5:0] seq_gain, seq_trim;
  logic       seq_dither, seq_hold, seq_inj_en, seq_align, seq_div_rst_n, seq_locked;
  logic [1:0] seq_preset, seq_kick_req;
  logic       seq_kick_fine;
  logic       calibrated, band_err, cal_err, trim_err, lock_err, lor_seen;
  logic [1:0] lol_count;

  varclk_seq u_seq (
    .clk         (clk_div4),
    .rst_n       (rst_n),
    .run         (run),
    .entry       (entry),
    .clear_err   (clear_err),
    .band_reg    (band_reg),
    .gain_reg    (gain_reg),
    .trim_reg    (trim_reg),
    .cal_target  (cal_target),
    .settle_n    (settle_n),
    .lock_n      (lock_n),
    .trim_n      (trim_n),
    .late_s      (late_s),
    .inwin_s     (inwin_s),
    .ref_lost_s  (ref_lost_s),
    .meter_start (meter_start),
    .meter_ticks (meter_ticks),
    .meter_done  (meter_done),
    .meter_valid (meter_valid),
    .meter_value (meter_value),
    .state       (state),
    .band        (seq_band),
    .gain        (seq_gain),
    .trim        (seq_trim),
    .dither      (seq_dither),
    .hold        (seq_hold),
    .preset      (seq_preset),
    .kick_req    (seq_kick_req),
    .kick_fine   (seq_kick_fine),
    .inj_en      (seq_inj_en),
    .align       (seq_align),
    .div_rst_n   (seq_div_rst_n),
    .locked      (seq_locked),
    .lost_clear  (lost_clear),
    .calibrated  (calibrated),
    .band_err    (band_err),
    .cal_err     (cal_err),
    .trim_err    (trim_err),
    .lock_err    (lock_err),
    .lol_count   (lol_count),
    .lor_seen    (lor_seen),
    .count_last  (count_last)
  );

  assign status = {1'b0, reg_err, lor_seen, lol_count, ref_lost_s, lock_err, trim_err,
                   cal_err, band_err, calibrated, locked, state};

  // ------------------------------------------------------------------
  // Output flops with manual overrides
  // ------------------------------------------------------------------
  logic       hold_q, inj_en_q, dither_q;
  logic [1:0] kick_req_q;
  logic [5:0] trim_target, trim_next;

  assign trim_target = override_trim ? trim_reg : seq_trim;

  // A held loop takes a new trim at once; a closed one steps it one LSB a tick.
  always_comb begin
    if (hold_q || trim_target == trim_code)
      trim_next = trim_target;
    else if ($signed(trim_target) > $signed(trim_code))
      trim_next = trim_code + 6'd1;
    else
      trim_next = trim_code - 6'd1;
  end

  always_ff @(posedge clk_div4 or negedge rst_n) begin
    if (!rst_n) begin
      band       <= 3'd7;
      gain       <= 6'd32;
      trim_code  <= '0;
      dither_q   <= 1'b0;
      hold_q     <= 1'b1;
      preset     <= 2'd2;
      kick_req_q <= '0;
      kick_fine  <= 1'b0;
      div_rst_n  <= 1'b0;
      inj_en_q   <= 1'b0;
      align      <= 1'b0;
    end else begin
      band       <= override_band ? band_reg : seq_band;
      gain       <= override_gain ? gain_reg : seq_gain;
      trim_code  <= trim_next;
      hold_q     <= override_hold ? hold_value : seq_hold;
      preset     <= override_preset ? preset_value : seq_preset;
      kick_req_q <= seq_kick_req;
      kick_fine  <= seq_kick_fine;
      div_rst_n  <= seq_div_rst_n;
      inj_en_q   <= override_inj ? inj_value : seq_inj_en;
      align      <= seq_align;
      // the dither waits until the code in use is the sequencer's lower code
      dither_q   <= seq_dither && !override_trim && trim_next == seq_trim;
    end
  end

  // ------------------------------------------------------------------
  // Trim output: the tick's code, dithered while clk_div4 is low
  // ------------------------------------------------------------------
  // The trim pins are clocked by REF's fall. At the fall that raises clk_div4 they load the code
  // that trim_code takes at that edge, as a clk_div4 flop would. While dithering they hold
  // trim_code + 1 for the two REF periods that clk_div4 is low, so the pump sees the two codes'
  // mean. TRIM samples the late of the tick's last REF edge, which follows one edge at the upper
  // code and two at the lower, where the ripple of the loop's skew crosses its mean. One code a
  // REF period would put the lower code before every sampled edge and read the skew low by up
  // to a sixth of a step, because the loop corrects a fifth to a half of its error each cycle.
  logic tick_fall;
  assign tick_fall = ref_phase == 2'b01;

  always_ff @(negedge ref_clk or negedge por_n) begin
    if (!por_n)
      trim <= '0;
    else if (tick_fall)
      trim <= trim_next;
    else if (dither_q && ref_phase[1] == ref_phase[0])
      trim <= trim_code + 6'd1;
    else
      trim <= trim_code;
  end

  // A loss of reference acts after the REF/4 flops, because REF/4 stops with REF.
  assign hold     = hold_q | ref_lost;
  assign inj_en   = inj_en_q & ~ref_lost;
  assign kick_req = kick_req_q & {2{~ref_lost}};
  assign locked   = seq_locked & ~ref_lost;

endmodule
