// ----------------------------------------------------------------------
// varclk_seq.sv: start-up sequencer, FLL, gain calibration, trim, lock
// ----------------------------------------------------------------------
module varclk_seq (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        run,
  input  logic        entry,
  input  logic        clear_err,
  input  logic [2:0]  band_reg,
  input  logic [5:0]  gain_reg,
  input  logic [5:0]  trim_reg,
  input  logic [15:0] cal_target,
  input  logic [15:0] settle_n,
  input  logic [7:0]  lock_n,
  input  logic [5:0]  trim_n,

  // plant, retimed
  input  logic        late_s,
  input  logic        inwin_s,
  input  logic        ref_lost_s,

  // count window
  output logic        meter_start,
  output logic [10:0] meter_ticks,
  input  logic        meter_done,
  input  logic        meter_valid,
  input  logic [15:0] meter_value,

  // codes and loop controls
  output logic [3:0]  state,
  output logic [2:0]  band,
  output logic [5:0]  gain,
  output logic [5:0]  trim,
  output logic        dither,
  output logic        hold,
  output logic [1:0]  preset,
  output logic [1:0]  kick_req,
  output logic        kick_fine,
  output logic        inj_en,
  output logic        align,
  output logic        div_rst_n,
  output logic        locked,
  output logic        lost_clear,

  // status
  output logic        calibrated,
  output logic        band_err,
  output logic        cal_err,
  output logic        trim_err,
  output logic        lock_err,
  output logic [1:0]  lol_count,
  output logic        lor_seen,
  output logic [15:0] count_last
);

  // ------------------------------------------------------------------
  // States and constants
  // ------------------------------------------------------------------
  localparam logic [3:0] S_RESET   = 4'd0;
  localparam logic [3:0] S_PRESET  = 4'd1;
  localparam logic [3:0] S_BAND    = 4'd2;
  localparam logic [3:0] S_FLL     = 4'd3;
  localparam logic [3:0] S_GAINCAL = 4'd4;
  localparam logic [3:0] S_ALIGN   = 4'd5;
  localparam logic [3:0] S_CLOSE   = 4'd6;
  localparam logic [3:0] S_SETTLE  = 4'd7;
  localparam logic [3:0] S_TRIM    = 4'd8;
  localparam logic [3:0] S_LOCKED  = 4'd9;

  localparam logic [1:0] P_RELEASE = 2'd0;
  localparam logic [1:0] P_VLO     = 2'd1;
  localparam logic [1:0] P_VMID    = 2'd2;
  localparam logic [1:0] P_VHI     = 2'd3;

  localparam logic [15:0] M_SEARCH    = 16'd1024;
  localparam logic [10:0] TICKS_CAL   = 11'd1024;
  localparam logic [5:0]  G_FINE      = 6'd1;
  localparam logic [5:0]  G_COARSE    = 6'd8;
  localparam logic [5:0]  G_CAL       = 6'd3;
  localparam logic [15:0] PRESET_WAIT = 16'd16;
  localparam logic [15:0] LEVEL_WAIT  = 16'd8;
  localparam logic [15:0] CLEAR_WAIT  = 16'd4;
  localparam logic [15:0] ALIGN_WAIT  = 16'd0;   // align high one tick: three REF falls reach tap1
  localparam logic [6:0]  FLL_LIMIT   = 7'd64;
  localparam logic [6:0]  TRIM_LIMIT  = 7'd127;
  // A step reaches the pump one tick after its decision (the trim output register), and late_s
  // lags late by two ticks (the synchroniser), so TRIM skips four ticks: the next decision's
  // sample is taken two ticks (about 2.5 loop time constants) after the step took effect. The
  // half-step decision and the lock qualification skip as many after their own code changes.
  localparam logic [2:0]  TRIM_SKIP   = 3'd4;

  // ------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------
  logic [3:0]  step;
  logic [15:0] timer;
  logic        cal_done;
  logic        trim_done;
  logic [5:0]  gain_cal;
  logic [1:0]  lol_run;

  logic [2:0]  best_band;
  logic [15:0] best_margin;
  logic        found;
  logic [15:0] count_lo;

  logic [6:0]  fll_iter;
  logic [3:0]  kicks_left;
  logic        kick_up;
  logic [6:0]  fine_units;
  logic [15:0] count_round;
  logic [15:0] unit_delta;
  logic [6:0]  unit_count;
  logic [3:0]  unit_order;
  logic        fll_short;
  logic        unit_valid;
  logic        kick_phase;

  logic [15:0] count0;
  logic [15:0] count1;
  logic [25:0] div_rem;
  logic [25:0] div_den;
  logic [2:0]  div_bit;
  logic [5:0]  quotient;

  logic [5:0]  samples;
  logic [5:0]  lates;
  logic [2:0]  skip;
  logic        have_dir;
  logic        prev_down;
  logic [6:0]  decisions;
  logic [7:0]  qualified;
  logic [10:0] watch;
  logic [6:0]  history;

  // ------------------------------------------------------------------
  // Decisions
  // ------------------------------------------------------------------
  logic [3:0]  fll_order;
  logic [15:0] fll_m;
  logic [15:0] fll_tol;
  logic [16:0] fll_err;
  logic [15:0] fll_abs;

  // M = 2^fll_order. A relock counts over M = 64 while it is more than two counts off there,
  // then over M = 128, because its rounds at M = 128 take longer than the relock allows at 400 MHz
  assign fll_order = !calibrated ? 4'd10 : fll_short ? 4'd6 : 4'd7;
  assign fll_m     = 16'd1 << fll_order;
  // exit window: M/256 in search (leakage drifts the ring over the long count), M/128 at relock
  assign fll_tol  = calibrated ? fll_m >> 7 : fll_m >> 8;
  assign fll_err  = {1'b0, meter_value} - {1'b0, fll_m};
  assign fll_abs  = fll_err[16] ? 16'(-fll_err) : fll_err[15:0];

  // Fine rounds: short kicks (kick_fine), their total aimed at half the error (rounded), in units
  // of one G = 1 short kick, from the counts per unit measured by the last fine round that moved
  // the count the right way (this FLL's, or the one kept from an earlier FLL), rescaled to this M.
  // With no measurement yet a round is one unit. A round that overshot (the error changed sign)
  // halves the units of the round before, and one that did not move the count the right way
  // (drift from leakage can outrun one unit) doubles them. A round is at most 4 kicks, of G = 1,
  // 2, 4, 8 or 16, because a kick takes two ticks.
  logic [16:0] round_step;
  logic        round_moved;
  logic        overshot;
  logic [15:0] estimate_delta;
  logic [6:0]  estimate_units;
  logic [3:0]  estimate_order;
  logic [23:0] aim_num;
  logic [23:0] aim_den;
  logic [6:0]  aim_units;
  logic [2:0]  aim_order;
  logic [5:0]  aim_gain;
  logic [3:0]  aim_kicks;

  assign round_step  = kick_up ? {1'b0, meter_value} - {1'b0, count_round}
                               : {1'b0, count_round} - {1'b0, meter_value};
  assign round_moved = fine_units != '0 && !round_step[16] && round_step[15:0] != '0;
  assign overshot    = fine_units != '0 && fll_err[16] != kick_up;

  assign estimate_delta  = round_moved ? round_step[15:0] : unit_delta;
  assign estimate_units  = round_moved ? fine_units : unit_count;
  assign estimate_order  = round_moved ? fll_order : unit_order;

  // round(a / b), at most 127
  function automatic logic [6:0] quotient_of(input logic [23:0] a, input logic [23:0] b);
    logic [24:0] remainder;
    logic [6:0]  q;
    if ({1'b0, a} >= {1'b0, b} << 7) return 7'd127;
    remainder = {a, 1'b0} + {1'b0, b};
    q = '0;
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      if (remainder >= ({1'b0, b} << (bit_index + 1))) begin
        remainder = remainder - ({1'b0, b} << (bit_index + 1));
        q[bit_index] = 1'b1;
      end
    return q;
  endfunction

  always_comb begin
    aim_num = 24'(fll_abs) * 24'(estimate_units);
    aim_den = 24'(estimate_delta) << 1;
    // counts per unit scale with M, a power of two
    if (estimate_order > fll_order) aim_num = aim_num << (estimate_order - fll_order);
    if (estimate_order < fll_order) aim_den = aim_den << (fll_order - estimate_order);

    if (overshot)
      aim_units = fine_units > 7'd1 ? fine_units >> 1 : 7'd1;
    else if (fine_units != '0 && !round_moved)
      aim_units = fine_units >= 7'd32 ? 7'd64 : fine_units << 1;
    else if (round_moved || unit_valid)
      aim_units = quotient_of(aim_num, aim_den);
    else
      aim_units = 7'd1;
    if (aim_units == '0) aim_units = 7'd1;
    if (aim_units > 7'd64) aim_units = 7'd64;

    // the smallest G of 1, 2, 4, 8 or 16 that makes the round four kicks or fewer
    aim_order = 3'd0;
    for (int order = 1; order <= 4; order++)
      if (aim_units > (7'd4 << (order - 1))) aim_order = 3'(order);
    aim_gain  = 6'd1 << aim_order;
    aim_kicks = 4'((aim_units + ((7'd1 << aim_order) >> 1)) >> aim_order);
  end

  logic        band_fits;
  logic [15:0] band_margin;
  logic        band_last;

  assign band_fits   = count_lo <= M_SEARCH && meter_value >= M_SEARCH;
  assign band_margin = (M_SEARCH - count_lo) < (meter_value - M_SEARCH)
                     ? (M_SEARCH - count_lo) : (meter_value - M_SEARCH);
  assign band_last   = count_lo > M_SEARCH || band == 3'd0;

  // Twice the mean step of the two kicks: 2*c1 - c0 - c2, drift cancels
  logic signed [19:0] cal_step2;
  logic        [25:0] cal_num;
  logic        [25:0] cal_den;

  assign cal_step2 = 20'sd2 * $signed({4'd0, count1}) - $signed({4'd0, count0})
                   - $signed({4'd0, meter_value});
  assign cal_num   = 26'd6 * {10'd0, cal_target} + 26'(cal_step2);
  assign cal_den   = 26'(cal_step2) << 1;

  // TRIM_N is odd (the register refuses an even count), so a majority never ties
  logic [5:0] lates_now;
  logic [6:0] lates_twice;
  logic       late_major;

  assign lates_now   = lates + {5'd0, late_s};
  assign lates_twice = {lates_now, 1'b0};
  assign late_major  = lates_twice > {1'b0, trim_n};

  // TRIM step 2: the output stage alternates trim and trim + 1 a REF period
  assign dither = state == S_TRIM && step == 4'd2;

  // a relock settles for an eighth of SETTLE
  logic [15:0] relock_settle;
  assign relock_settle = settle_n < 16'd8 ? 16'd1 : settle_n >> 3;

  logic [7:0] history_next;
  logic [3:0] fails;

  always_comb begin
    history_next = {history, inwin_s};
    fails = '0;
    for (int i = 0; i < 8; i++)
      fails = fails + {3'd0, !history_next[i]};
  end

  logic halted;
  assign halted = band_err || cal_err || lock_err;

  logic lost_acts;
  assign lost_acts = state != S_RESET && state != S_PRESET
                  && !(state == S_BAND && step == 4'd0)
                  && !(state == S_FLL && step == 4'd0);

  // ------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_RESET;
      step        <= '0;
      timer       <= '0;
      band        <= 3'd7;
      gain        <= 6'd32;
      trim        <= '0;
      hold        <= 1'b1;
      preset      <= P_VMID;
      kick_req    <= '0;
      inj_en      <= 1'b0;
      align       <= 1'b0;
      div_rst_n   <= 1'b0;
      locked      <= 1'b0;
      lost_clear  <= 1'b0;
      meter_start <= 1'b0;
      meter_ticks <= '0;
      calibrated  <= 1'b0;
      band_err    <= 1'b0;
      cal_err     <= 1'b0;
      trim_err    <= 1'b0;
      lock_err    <= 1'b0;
      lol_count   <= '0;
      lor_seen    <= 1'b0;
      count_last  <= '0;
      cal_done    <= 1'b0;
      trim_done   <= 1'b0;
      gain_cal    <= 6'd32;
      lol_run     <= '0;
      best_band   <= '0;
      best_margin <= '0;
      found       <= 1'b0;
      count_lo    <= '0;
      fll_iter    <= '0;
      kicks_left  <= '0;
      kick_up     <= 1'b0;
      fine_units  <= '0;
      count_round <= '0;
      unit_delta  <= '0;
      unit_count  <= '0;
      unit_order  <= '0;
      fll_short   <= 1'b0;
      unit_valid  <= 1'b0;
      kick_fine   <= 1'b0;
      kick_phase  <= 1'b0;
      count0      <= '0;
      count1      <= '0;
      div_rem     <= '0;
      div_den     <= '0;
      div_bit     <= '0;
      quotient    <= '0;
      samples     <= '0;
      lates       <= '0;
      skip        <= '0;
      have_dir    <= 1'b0;
      prev_down   <= 1'b0;
      decisions   <= '0;
      qualified   <= '0;
      watch       <= '0;
      history     <= '1;
    end else begin
      meter_start <= 1'b0;
      if (meter_done && meter_valid)
        count_last <= meter_value;

      // sticky flags
      if (clear_err) begin
        band_err  <= 1'b0;
        cal_err   <= 1'b0;
        trim_err  <= 1'b0;
        lock_err  <= 1'b0;
        lor_seen  <= 1'b0;
        lol_count <= '0;
      end
      if (ref_lost_s)
        lor_seen <= 1'b1;

      if (!run || (state == S_RESET && halted)) begin
        // ---- stopped or halted on an error
        state      <= S_RESET;
        step       <= '0;
        hold       <= 1'b1;
        preset     <= P_VMID;
        kick_req   <= '0;
        kick_fine  <= 1'b0;
        inj_en     <= 1'b0;
        align      <= 1'b0;
        div_rst_n  <= 1'b0;
        locked     <= 1'b0;
        lost_clear <= 1'b0;
      end else if (ref_lost_s && lost_acts) begin
        // ---- loss of reference: relock if calibrated, else search again
        locked     <= 1'b0;
        hold       <= 1'b1;
        inj_en     <= 1'b0;
        align      <= 1'b0;
        kick_req   <= '0;
        kick_fine  <= 1'b0;
        preset     <= P_RELEASE;
        lost_clear <= 1'b0;
        timer      <= CLEAR_WAIT;
        step       <= '0;
        state      <= calibrated ? S_FLL : S_BAND;
      end else begin
        case (state)

          // ---- reset: wait for run
          S_RESET: begin
            hold      <= 1'b1;
            preset    <= P_VMID;
            inj_en    <= 1'b0;
            align     <= 1'b0;
            kick_req  <= '0;
            locked    <= 1'b0;
            div_rst_n <= 1'b0;
            if (!halted) begin
              div_rst_n <= 1'b1;
              lol_run   <= '0;
              if (entry) begin
                band       <= band_reg;
                gain       <= gain_reg;
                gain_cal   <= gain_reg;
                trim       <= trim_reg;
                calibrated <= 1'b1;
                cal_done   <= 1'b1;
                trim_done  <= 1'b0;
                preset     <= P_RELEASE;
                align      <= 1'b1;
                timer      <= ALIGN_WAIT;
                step       <= '0;
                state      <= S_ALIGN;
              end else begin
                timer <= PRESET_WAIT;
                state <= S_PRESET;
              end
            end
          end

          // ---- preset: vc to vmid, ring started
          S_PRESET: begin
            unit_valid <= 1'b0;
            preset     <= P_VMID;
            calibrated <= 1'b0;
            cal_done   <= 1'b0;
            trim_done  <= 1'b0;
            trim       <= trim_reg;
            if (timer == '0) begin
              lost_clear <= 1'b0;
              timer      <= CLEAR_WAIT;
              step       <= '0;
              state      <= S_BAND;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          // ---- band search, slowest band first, count at vlo and vhi
          S_BAND: begin
            hold   <= 1'b1;
            inj_en <= 1'b0;
            case (step)
              4'd0: begin
                lost_clear <= (timer <= 16'd2);
                preset     <= P_VMID;
                if (timer != '0)
                  timer <= timer - 16'd1;
                else if (!ref_lost_s) begin
                  lost_clear  <= 1'b0;
                  band        <= 3'd7;
                  found       <= 1'b0;
                  best_margin <= '0;
                  calibrated  <= 1'b0;
                  cal_done    <= 1'b0;
                  trim_done   <= 1'b0;
                  lol_run     <= '0;
                  preset      <= P_VLO;
                  timer       <= LEVEL_WAIT;
                  step        <= 4'd1;
                end
              end
              4'd1, 4'd3: begin
                if (timer != '0)
                  timer <= timer - 16'd1;
                else begin
                  meter_start <= 1'b1;
                  meter_ticks <= 11'(M_SEARCH >> 2);
                  step        <= step + 4'd1;
                end
              end
              4'd2: begin
                if (meter_done && !meter_valid) begin
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                end else if (meter_done) begin
                  count_lo <= meter_value;
                  preset   <= P_VHI;
                  timer    <= LEVEL_WAIT;
                  step     <= 4'd3;
                end
              end
              4'd4: begin
                if (meter_done && !meter_valid) begin
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                end else if (meter_done) begin
                  if (band_fits && (!found || band_margin > best_margin)) begin
                    best_band   <= band;
                    best_margin <= band_margin;
                    found       <= 1'b1;
                  end
                  if (!band_last) begin
                    band   <= band - 3'd1;
                    preset <= P_VLO;
                    timer  <= LEVEL_WAIT;
                    step   <= 4'd1;
                  end else if (found || band_fits) begin
                    if (!(band_fits && (!found || band_margin > best_margin)))
                      band <= best_band;
                    preset <= P_VMID;
                    timer  <= LEVEL_WAIT;
                    step   <= 4'd5;
                  end else begin
                    band_err <= 1'b1;
                    state    <= S_RESET;
                    step     <= '0;
                  end
                end
              end
              default: begin
                if (timer != '0)
                  timer <= timer - 16'd1;
                else begin
                  preset     <= P_RELEASE;
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                  state      <= S_FLL;
                end
              end
            endcase
          end

          // ---- FLL: count with inj_en 0, signed one-period kicks
          S_FLL: begin
            inj_en <= 1'b0;
            align  <= 1'b0;
            preset <= P_RELEASE;
            case (step)
              4'd0: begin
                lost_clear <= (timer <= 16'd2);
                hold       <= 1'b1;
                kick_req   <= '0;
                if (timer != '0)
                  timer <= timer - 16'd1;
                else if (!ref_lost_s) begin
                  lost_clear <= 1'b0;
                  fll_iter   <= '0;
                  fine_units <= '0;
                  fll_short  <= calibrated;
                  step       <= 4'd1;
                end
              end
              4'd1: begin
                meter_start <= 1'b1;
                meter_ticks <= 11'(fll_m >> 2);
                step        <= 4'd2;
              end
              4'd2: begin
                if (meter_done) begin
                  if (meter_valid && round_moved) begin
                    unit_delta  <= round_step[15:0];
                    unit_count  <= fine_units;
                    unit_order  <= fll_order;
                    unit_valid  <= 1'b1;
                  end
                  if (!meter_valid) begin
                    lost_clear <= 1'b0;
                    timer      <= CLEAR_WAIT;
                    step       <= '0;
                  end else if (fll_short && fll_abs <= 16'd2) begin
                    fll_short  <= 1'b0;
                    fine_units <= '0;
                    step       <= 4'd1;
                  end else if (!fll_short && fll_abs <= fll_tol) begin
                    step <= 4'd5;
                  end else if (fll_iter == FLL_LIMIT) begin
                    lock_err <= 1'b1;
                    state    <= S_RESET;
                    step     <= '0;
                  end else begin
                    fll_iter    <= fll_iter + 7'd1;
                    kick_up     <= fll_err[16];
                    count_round <= meter_value;
                    kick_phase  <= 1'b0;
                    step        <= 4'd3;
                    if (fll_abs > (fll_m >> 3)) begin
                      timer      <= gain == G_COARSE && !kick_fine ? 16'd0 : 16'd2;
                      gain       <= G_COARSE;
                      kick_fine  <= 1'b0;
                      kicks_left <= 4'd1;
                      fine_units <= '0;
                    end else begin
                      timer      <= gain == aim_gain && kick_fine ? 16'd0 : 16'd2;
                      gain       <= aim_gain;
                      kick_fine  <= 1'b1;
                      kicks_left <= aim_kicks;
                      fine_units <= 7'(aim_kicks) * 7'(aim_gain);
                    end
                  end
                end
              end
              4'd3: begin
                if (timer != '0)
                  timer <= timer - 16'd1;
                else
                  step <= 4'd4;
              end
              4'd4: begin
                hold <= 1'b0;
                if (!kick_phase) begin
                  kick_req   <= kick_up ? 2'b10 : 2'b01;
                  kick_phase <= 1'b1;
                end else begin
                  kick_req   <= '0;
                  kick_phase <= 1'b0;
                  if (kicks_left == 4'd1) begin
                    hold <= 1'b1;
                    step <= 4'd1;
                  end else begin
                    kicks_left <= kicks_left - 4'd1;
                  end
                end
              end
              default: begin
                hold      <= 1'b1;
                kick_fine <= 1'b0;
                if (!cal_done) begin
                  gain  <= G_CAL;
                  timer <= 16'd2;
                  step  <= '0;
                  state <= S_GAINCAL;
                end else begin
                  gain  <= gain_cal;
                  align <= 1'b1;
                  timer <= ALIGN_WAIT;
                  step  <= '0;
                  state <= S_ALIGN;
                end
              end
            endcase
          end

          // ---- loop-gain calibration: count, UP kick, count, DN kick, count
          S_GAINCAL: begin
            case (step)
              4'd0: begin
                if (timer != '0)
                  timer <= timer - 16'd1;
                else begin
                  meter_start <= 1'b1;
                  meter_ticks <= TICKS_CAL;
                  step        <= 4'd1;
                end
              end
              4'd1, 4'd3: begin
                if (meter_done && !meter_valid) begin
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                  state      <= S_BAND;
                end else if (meter_done) begin
                  if (step == 4'd1)
                    count0 <= meter_value;
                  else
                    count1 <= meter_value;
                  kick_phase <= 1'b0;
                  step       <= step + 4'd1;
                end
              end
              4'd2, 4'd4: begin
                if (!kick_phase) begin
                  hold       <= 1'b0;
                  kick_req   <= step == 4'd2 ? 2'b10 : 2'b01;
                  kick_phase <= 1'b1;
                end else begin
                  hold        <= 1'b1;
                  kick_req    <= '0;
                  kick_phase  <= 1'b0;
                  meter_start <= 1'b1;
                  meter_ticks <= TICKS_CAL;
                  step        <= step + 4'd1;
                end
              end
              4'd5: begin
                if (meter_done && !meter_valid) begin
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                  state      <= S_BAND;
                end else if (meter_done) begin
                  if (cal_step2 <= 0 || cal_num >= (cal_den << 6)) begin
                    cal_err <= 1'b1;
                    state   <= S_RESET;
                    step    <= '0;
                  end else begin
                    div_rem  <= cal_num;
                    div_den  <= cal_den;
                    div_bit  <= 3'd5;
                    quotient <= '0;
                    step     <= 4'd6;
                  end
                end
              end
              4'd6: begin
                if (div_rem >= (div_den << div_bit)) begin
                  div_rem            <= div_rem - (div_den << div_bit);
                  quotient[div_bit]  <= 1'b1;
                end
                if (div_bit == '0)
                  step <= 4'd7;
                else
                  div_bit <= div_bit - 3'd1;
              end
              default: begin
                if (quotient == '0) begin
                  cal_err <= 1'b1;
                  state   <= S_RESET;
                  step    <= '0;
                end else begin
                  gain_cal   <= quotient;
                  cal_done   <= 1'b1;
                  gain       <= G_FINE;
                  lost_clear <= 1'b0;
                  timer      <= CLEAR_WAIT;
                  step       <= '0;
                  state      <= S_FLL;
                end
              end
            endcase
          end

          // ---- align: div8 restarts from a REF edge, loop held
          S_ALIGN: begin
            hold     <= 1'b1;
            kick_req <= '0;
            preset   <= P_RELEASE;
            if (step == '0) begin
              align  <= 1'b1;
              inj_en <= 1'b0;
              if (timer != '0)
                timer <= timer - 16'd1;
              else begin
                align  <= 1'b0;
                inj_en <= 1'b1;
                step   <= 4'd1;
              end
            end else begin
              hold  <= 1'b0;
              step  <= '0;
              state <= S_CLOSE;
            end
          end

          // ---- close the loop
          S_CLOSE: begin
            hold   <= 1'b0;
            inj_en <= 1'b1;
            timer  <= trim_done ? relock_settle : settle_n;
            state  <= S_SETTLE;
          end

          S_SETTLE: begin
            if (timer > 16'd1)
              timer <= timer - 16'd1;
            else begin
              samples   <= '0;
              lates     <= '0;
              skip      <= '0;
              have_dir  <= 1'b0;
              decisions <= '0;
              qualified <= '0;
              watch     <= '0;
              step      <= trim_done ? 4'd1 : 4'd0;
              state     <= S_TRIM;
            end
          end

          // ---- trim: bang-bang on the late majority, a half-step decision, lock qualification
          S_TRIM: begin
            if (step == 4'd0 || step == 4'd2) begin
              if (skip != '0)
                skip <= skip - 3'd1;
              else if (samples + 6'd1 < trim_n) begin
                samples <= samples + 6'd1;
                lates   <= lates_now;
              end else begin
                samples <= '0;
                lates   <= '0;
                skip    <= TRIM_SKIP;
                if (step == 4'd2) begin
                  // Half-step decision on the two codes' mean: late puts the null below the
                  // mean, so the lower code is kept; otherwise the upper one.
                  if (!late_major)
                    trim <= trim + 6'd1;
                  trim_done <= 1'b1;
                  step      <= 4'd1;
                end else begin
                  decisions <= decisions + 7'd1;
                  if (decisions == TRIM_LIMIT) begin
                    lock_err <= 1'b1;
                    state    <= S_RESET;
                    step     <= '0;
                  end else if (have_dir && prev_down != late_major) begin
                    // Reversal: the null lies between this code and the one before. The trim
                    // holds the lower of the two while the output dithers up to the other.
                    if (!prev_down)
                      trim <= trim - 6'd1;
                    step <= 4'd2;
                  end else begin
                    have_dir  <= 1'b1;
                    prev_down <= late_major;
                    if (late_major) begin
                      if (trim == 6'b100000) begin
                        trim_err  <= 1'b1;
                        trim_done <= 1'b1;
                        step      <= 4'd1;
                      end else
                        trim <= trim - 6'd1;
                    end else begin
                      if (trim == 6'b011111) begin
                        trim_err  <= 1'b1;
                        trim_done <= 1'b1;
                        step      <= 4'd1;
                      end else
                        trim <= trim + 6'd1;
                    end
                  end
                end
              end
            end else if (skip != '0) begin
              skip <= skip - 3'd1;
            end else begin
              watch <= watch + 11'd1;
              if (inwin_s) begin
                qualified <= qualified + 8'd1;
                if (qualified + 8'd1 >= lock_n) begin
                  locked     <= 1'b1;
                  calibrated <= 1'b1;
                  history    <= '1;
                  state      <= S_LOCKED;
                end
              end else begin
                qualified <= '0;
              end
              if (watch == {1'b0, lock_n, 2'b00} + 11'd64) begin
                lock_err <= 1'b1;
                state    <= S_RESET;
                step     <= '0;
              end
            end
          end

          // ---- locked: loss of lock when inwin fails 4 of the last 8
          S_LOCKED: begin
            locked  <= 1'b1;
            history <= history_next[6:0];
            if (fails >= 4'd4) begin
              locked    <= 1'b0;
              hold      <= 1'b1;
              inj_en    <= 1'b0;
              lol_count <= lol_count == 2'd3 ? 2'd3 : lol_count + 2'd1;
              lol_run   <= lol_run + 2'd1;
              timer     <= CLEAR_WAIT;
              step      <= '0;
              if (lol_run == 2'd2) begin
                calibrated <= 1'b0;
                lost_clear <= 1'b0;
                state      <= S_BAND;
              end else begin
                lost_clear <= 1'b0;
                state      <= S_FLL;
              end
            end
          end

          default: begin
            state <= S_RESET;
            step  <= '0;
          end
        endcase
      end
    end
  end

endmodule
