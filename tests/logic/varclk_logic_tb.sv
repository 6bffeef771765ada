// ----------------------------------------------------------------------
// varclk_logic_tb.sv: logic testbench closed around the plant model
// ----------------------------------------------------------------------
`timescale 1fs/1fs

module varclk_logic_tb;
  import varclk_params::*;

  // ------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------
  localparam real PS = 1.0e3;
  localparam real NS = 1.0e6;

  localparam logic [3:0] S_RESET   = 4'd0;
  localparam logic [3:0] S_BAND    = 4'd2;
  localparam logic [3:0] S_FLL     = 4'd3;
  localparam logic [3:0] S_GAINCAL = 4'd4;
  localparam logic [3:0] S_ALIGN   = 4'd5;
  localparam logic [3:0] S_TRIM    = 4'd8;
  localparam logic [3:0] S_LOCKED  = 4'd9;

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

  localparam int ST_LOCKED    = 4;
  localparam int ST_CAL       = 5;
  localparam int ST_BAND_ERR  = 6;
  localparam int ST_CAL_ERR   = 7;
  localparam int ST_TRIM_ERR  = 8;
  localparam int ST_LOCK_ERR  = 9;
  localparam int ST_REF_LOST  = 10;
  localparam int ST_LOR_SEEN  = 13;
  localparam int ST_REG_ERR   = 14;

  // limits, in REF/4 ticks
  localparam int BRINGUP_TICKS = 40000;
  localparam int RELOCK_TICKS  = 4000;
  localparam int HOLD_TICKS    = 256;

  // entry at ALIGN, and TRIM's handover
  localparam int ENTRY_LOCK_N   = 16;
  localparam int HELD_DECISIONS = 8;
  localparam int TRIM_OFFSET    = 6;

  // frequency error allowed at ALIGN: the FLL's window (M/128) and a count of quantisation
  localparam real ALIGN_ERROR_SEARCH = 1.0 / 128.0 + 2.0 / 1024.0;
  localparam real ALIGN_ERROR_RELOCK = 1.0 / 128.0 + 1.0 / 128.0;

  // ------------------------------------------------------------------
  // REF source
  // ------------------------------------------------------------------
  logic   ref_clk = 1'b0;
  real    ref_period = 2000.0 * PS;
  bit     stop_low = 1'b0;
  bit     stop_high = 1'b0;
  int     drop = 0;
  real    shift = 0.0;
  longint ref_cycles = 0;

  initial forever begin
    if (stop_low || stop_high) begin
      ref_clk = stop_high;
      #(10.0 * PS);
    end else begin
      if (drop > 0) begin
        drop--;
        ref_clk = 1'b0;
      end else begin
        ref_clk = 1'b1;
      end
      #(ref_period / 2.0);
      if (!stop_high) begin
        ref_clk = 1'b0;
        #(ref_period / 2.0 + shift);
        shift = 0.0;
      end
      ref_cycles++;
    end
  end

  // ------------------------------------------------------------------
  // Logic and plant
  // ------------------------------------------------------------------
  logic        por_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        clk_div4, hold, div_rst_n, inj_en, align, locked;
  logic [2:0]  band;
  logic [5:0]  gain, trim;
  logic [1:0]  preset, kick_req;
  logic        kick_fine;
  logic        late_p, inwin_p, miss_p, div_clk, clkout, sel, fb;
  real         vc;

  // disturbances the plant does not make itself
  bit   force_late = 1'b0;
  bit   force_inwin = 1'b0;
  logic late_value = 1'b0;
  logic inwin_value = 1'b0;
  logic late_l, inwin_l;

  assign late_l  = force_late ? late_value : late_p;
  assign inwin_l = force_inwin ? inwin_value : inwin_p;

  varclk_logic dut (
    .por_n     (por_n),
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .miss      (miss_p),
    .late      (late_l),
    .inwin     (inwin_l),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .clk_div4  (clk_div4),
    .band      (band),
    .gain      (gain),
    .trim      (trim),
    .hold      (hold),
    .preset    (preset),
    .kick_req  (kick_req),
    .kick_fine (kick_fine),
    .div_rst_n (div_rst_n),
    .inj_en    (inj_en),
    .align     (align),
    .locked    (locked)
  );

  varclk_plant u_plant (
    .ref_clk   (ref_clk),
    .band      (band),
    .gain      (gain),
    .trim      (trim),
    .hold      (hold),
    .preset    (preset),
    .kick_req  (kick_req),
    .kick_fine (kick_fine),
    .div_rst_n (div_rst_n),
    .inj_en    (inj_en),
    .align     (align),
    .late      (late_p),
    .inwin     (inwin_p),
    .miss      (miss_p),
    .div_clk   (div_clk),
    .clkout    (clkout),
    .sel       (sel),
    .fb        (fb),
    .vc        (vc)
  );

  logic [3:0]  state;
  logic [3:0]  step;
  logic [15:0] status;
  logic        ref_lost;
  logic [15:0] ctrl;

  assign state    = dut.u_seq.state;
  assign step     = dut.u_seq.step;
  assign status   = dut.status;
  assign ref_lost = dut.ref_lost;
  assign ctrl     = dut.u_regs.ctrl;

  // ------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------
  int    failures = 0;
  int    scenarios = 0;
  int    scenario_start = 0;
  int    plant_start = 0;
  string scenario = "";

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("FAIL [%s] %s (t = %0.3f us)", scenario, what, $realtime / (1000.0 * NS));
    end
  endfunction

  function automatic void note(string what);
    $display("# [%s] %s", scenario, what);
  endfunction

  // states entered in this scenario
  int  entries [16];
  bit  band_restarted = 1'b0;
  int  lock_drops = 0;
  int  lock_rises = 0;
  real align_error = 0.0;
  real align_error_worst = 0.0;
  int  align_entries = 0;

  bit trace = 1'b0;

  always @(state) begin
    if (trace)
      $display("# %0.3f us state %0d band %0d G %0d trim %0d vc %0.4f count %0d",
               $realtime / (1000.0 * NS), state, band, gain, $signed(trim), vc,
               dut.u_seq.count_last);
    entries[state]++;
    if (state == S_ALIGN && scenario != "") begin
      align_error = line_frequency(vc, band) * ref_period / (8.0 * 1.0e15) - 1.0;
      if (align_error < 0.0) align_error = -align_error;
      if (align_error > align_error_worst) align_error_worst = align_error;
      align_entries++;
    end
  end

  always @(miss_p or ref_lost or inj_en or hold or align) if (trace && state >= S_ALIGN)
    $display("#   %0.4f us miss %b ref_lost %b inj_en %b hold %b align %b sel %b div_rst_n %b",
             $realtime / (1000.0 * NS), miss_p, ref_lost, inj_en, hold, align, sel, div_rst_n);

  always @(negedge locked) if (por_n) lock_drops++;

  always @(posedge clk_div4) if (trace && state == S_FLL && dut.u_seq.meter_done)
    $display("#   %0.3f us FLL count %0d (M %0d), next round G %0d x %0d kicks%s",
             $realtime / (1000.0 * NS), dut.u_seq.meter_value, dut.u_seq.fll_m,
             dut.u_seq.aim_gain, dut.u_seq.aim_kicks, dut.u_seq.meter_valid ? "" : ", not valid");

  // count change of a fine FLL kick, and vc's excursion in GAINCAL, from the plant's own table
  real fine_step_worst = 0.0;
  real fine_step_relock = 0.0;
  real cal_excursion = 0.0;
  real cal_vc_start = 0.0;

  always @(posedge kick_req[1] or posedge kick_req[0]) if (state == S_FLL && kick_fine && gain == 6'd1) begin
    automatic real f_before = line_frequency(vc, band);
    automatic real f_after;
    automatic real step_counts;
    ticks(1);
    f_after = line_frequency(vc, band);
    step_counts = (f_after - f_before) / f_before;
    if (step_counts < 0.0) step_counts = -step_counts;
    if (dut.u_seq.calibrated) begin
      if (128.0 * step_counts > fine_step_relock) fine_step_relock = 128.0 * step_counts;
    end else if (1024.0 * step_counts > fine_step_worst) begin
      fine_step_worst = 1024.0 * step_counts;
    end
  end

  always @(state) if (state == S_GAINCAL) cal_vc_start = vc;
  always @(vc) if (state == S_GAINCAL && vc - cal_vc_start > cal_excursion)
    cal_excursion = vc - cal_vc_start;

  // missed windows that close with the loop still closed after REF stops
  bit counting_windows = 1'b0;
  int open_windows = 0;
  always @(negedge sel) if (counting_windows && !hold) begin
    #(1.0 * PS);
    if (miss_p) open_windows++;
  end
  always @(posedge locked) lock_rises++;

  // TRIM's start and handover, and the trim's last step
  bit  inwin_at_trim = 1'b0;
  real locked_at = 0.0;
  real trim_moved_at = 0.0;

  always @(state) begin
    if (state == S_LOCKED) locked_at = $realtime;
    if (state == S_TRIM) begin
      #(1.0 * PS);
      inwin_at_trim = inwin_p && dut.inwin_s;
    end
  end

  logic [2:0] band_mid = 3'd7;
  always @(band) begin
    if (state == S_BAND && band == 3'd7 && band_mid != 3'd7) band_restarted = 1'b1;
    band_mid = band;
  end

  // ------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------
  logic hold_mid = 1'b1;
  logic align_mid = 1'b0;
  logic [15:0] ctrl_mid = '0;
  logic [15:0] ctrl_mid2 = '0;
  logic [5:0]  trim_last = '0;

  // ALIGN: hold from entry until a tick after align falls; inj_en rises as align falls
  always @(negedge clk_div4) if (por_n) begin
    check(!(align && !hold), "hold low while align is high");
    if (align_mid && !align) begin
      check(hold, "hold fell with align, not a tick later");
      check(inj_en || ref_lost, "inj_en did not rise as align fell");
    end
    hold_mid  = hold;
    align_mid = align;
    ctrl_mid2 = ctrl_mid;
    ctrl_mid  = ctrl;
  end

  // REF/4 outputs change in REF's low phase, away from the injection
  always @(band or gain or trim or preset or kick_req or kick_fine or align or div_rst_n)
    if (por_n) check(ref_clk == 1'b0, "a REF/4 output changed while REF was high");

  // a loss of reference holds the loop and drops the flag at once
  always @(posedge ref_lost) begin
    #(1.0 * PS);
    check(hold && !inj_en && !locked && kick_req == 2'b00,
          "ref_lost did not force hold, inj_en, kick_req and the flag");
  end

  // the trim moves one LSB at a time in a closed loop
  always @(trim) begin
    automatic int delta = $signed(trim) - $signed(trim_last);
    if (por_n && !hold_mid)
      check(delta == 1 || delta == -1, $sformatf("trim stepped %0d -> %0d in a closed loop",
                                                 $signed(trim_last), $signed(trim)));
    trim_last = trim;
    trim_moved_at = $realtime;
  end

  // band and G change only while the loop is held, unless overridden
  always @(band) if (por_n && !hold_mid && !ctrl[3] && !ctrl_mid[3] && !ctrl_mid2[3])
    check(1'b0, "band changed in a closed loop");
  always @(gain) if (por_n && !hold_mid && !ctrl[4] && !ctrl_mid[4] && !ctrl_mid2[4])
    check(1'b0, "G changed in a closed loop");

  // ------------------------------------------------------------------
  // Register port
  // ------------------------------------------------------------------
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_div4);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_div4);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_div4);
    reg_addr = address;
    #(1.0 * PS);
    data = reg_rdata;
  endtask

  // ------------------------------------------------------------------
  // Waiting, by counts of REF/4 ticks of the source's own period
  // ------------------------------------------------------------------
  task automatic ticks(input int count);
    #(4.0 * ref_period * count);
  endtask

  task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      ticks(1);
      reached = state == target;
      if (!reached && state == S_RESET && status[9:6] != 4'd0) begin
        check(1'b0, $sformatf("halted on error flags %b while waiting for state %0d",
                              status[9:6], target));
        break;
      end
    end
    // the outputs follow the state a tick later
    if (reached) ticks(2);
  endtask

  // a relock: the sequencer leaves LOCKED once REF/4 runs again, then locks
  task automatic wait_relock(input int limit, output bit reached);
    bit left = 1'b0;
    for (int i = 0; i < 64 && !left; i++) begin
      ticks(1);
      left = state != S_LOCKED;
    end
    check(left, "the sequencer did not leave LOCKED");
    wait_state(S_LOCKED, limit, reached);
  endtask

  task automatic wait_status(input int bit_index, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      ticks(1);
      reached = status[bit_index];
    end
  endtask

  // ------------------------------------------------------------------
  // Scenario frame
  // ------------------------------------------------------------------
  task automatic begin_scenario(input string name, input real f_ref);
    scenario = name;
    scenario_start = failures;
    plant_start = u_plant.assertion_failures;
    scenarios++;
    por_n = 1'b0;
    reg_we = 1'b0;
    stop_low = 1'b0;
    stop_high = 1'b0;
    drop = 0;
    shift = 0.0;
    u_plant.leak_a = 0.0;
    ref_period = 1.0e15 / f_ref;
    #(200.0 * NS);
    for (int i = 0; i < 16; i++) entries[i] = 0;
    band_restarted = 1'b0;
    lock_drops = 0;
    lock_rises = 0;
    align_error_worst = 0.0;
    align_entries = 0;
    fine_step_worst = 0.0;
    fine_step_relock = 0.0;
    cal_excursion = 0.0;
    por_n = 1'b1;
    ticks(4);
  endtask

  task automatic next_scenario(input string name);
    scenario = name;
    scenario_start = failures;
    plant_start = u_plant.assertion_failures;
    scenarios++;
    for (int i = 0; i < 16; i++) entries[i] = 0;
    lock_drops = 0;
    lock_rises = 0;
    align_error_worst = 0.0;
    align_entries = 0;
  endtask

  task automatic end_scenario();
    check(u_plant.assertion_failures == plant_start,
          $sformatf("%0d plant assertions failed", u_plant.assertion_failures - plant_start));
    $display("scenario %s: %s", scenario, failures == scenario_start ? "pass" : "FAIL");
    force_late = 1'b0;
    force_inwin = 1'b0;
  endtask

  // ------------------------------------------------------------------
  // Codes at 500 MHz for the scenarios that enter at ALIGN
  // ------------------------------------------------------------------
  logic [2:0] band_500 = 3'd0;
  logic [5:0] gain_500 = 6'd32;
  logic [5:0] trim_500 = 6'd0;
  real        vc_500 = 0.225;
  bit         found_500 = 1'b0;

  // when no bring-up has locked: the band whose table holds 4 GHz nearest its middle
  task automatic table_codes(input real f_target);
    automatic real best = 1.0e30;
    for (int b = 0; b < 8; b++) begin
      automatic real f_mid = line_frequency(LF_VMID, 3'(b));
      automatic real distance = f_mid > f_target ? f_mid - f_target : f_target - f_mid;
      if (distance < best) begin
        best = distance;
        band_500 = 3'(b);
      end
    end
    vc_500 = LF_VLO;
    for (int i = 0; i <= 200; i++) begin
      automatic real v = LF_VLO + (LF_VHI - LF_VLO) * i / 200.0;
      if (line_frequency(v, band_500) <= f_target) vc_500 = v;
    end
  endtask

  // ALIGN entry with the 500 MHz codes, vc placed at its lock value once the preset lets go
  task automatic enter_at_align(input string name, input bit wait_lock, output bit reached);
    begin_scenario(name, 500.0e6);
    write_reg(A_SETTLE, 16'd32);
    write_reg(A_LOCK_N, 16'(ENTRY_LOCK_N));
    write_reg(A_TRIM_N, 16'd3);
    write_reg(A_BAND, {13'd0, band_500});
    write_reg(A_GAIN, {10'd0, gain_500});
    write_reg(A_TRIM, {{10{trim_500[5]}}, trim_500});
    write_reg(A_CTRL, 16'h0003);
    for (int i = 0; i < 16 && preset != 2'd0; i++) ticks(1);
    check(preset == 2'd0, "preset not released at ALIGN entry");
    u_plant.vc_kick = vc_500 - vc;
    reached = 1'b0;
    if (wait_lock) begin
      wait_state(S_LOCKED, RELOCK_TICKS, reached);
      check(reached, "no lock after ALIGN entry");
    end
    align_error_worst = 0.0;
    align_entries = 0;
  endtask

  // every ALIGN after a relock FLL lands inside the injection's capture
  function automatic void check_relock_frequency();
    check(align_entries > 0 && align_error_worst < ALIGN_ERROR_RELOCK,
          $sformatf("frequency error at ALIGN after the relock FLL %0.2f %% (%0d entries)",
                    100.0 * align_error_worst, align_entries));
  endfunction

  // ------------------------------------------------------------------
  // Scenarios
  // ------------------------------------------------------------------
  // a lock after a search: no error flag, and every ALIGN inside the FLL's window
  function automatic void check_search_lock();
    check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
    check(align_entries > 0 && align_error_worst < ALIGN_ERROR_SEARCH,
          $sformatf("frequency error at ALIGN %0.2f %%", 100.0 * align_error_worst));
  endfunction

  // g_target for a 25 MHz bandwidth at this reference, as the bring-up code writes it
  function automatic logic [15:0] cal_target_for(input real f_ref);
    return 16'($rtoi(8192.0 * (1.0 - $exp(-2.0 * 3.14159265 * 25.0e6 / f_ref)) + 0.5));
  endfunction

  // first bring-up with no pump leakage and no DN offset, at references where the FLL's rounds
  // once limit-cycled at the fast corner
  task automatic bring_up_clean(input real f_ref);
    bit reached;
    real leakage = CP_LEAKAGE;
    real offset = CP_DN_OFFSET;
    CP_LEAKAGE = 0.0;
    CP_DN_OFFSET = 0.0;
    begin_scenario($sformatf("bring-up at %0d MHz with no leakage or DN offset",
                             $rtoi(f_ref / 1.0e6 + 0.5)), f_ref);
    write_reg(A_CAL_TARGET, cal_target_for(f_ref));
    write_reg(A_CTRL, 16'h0001);
    wait_state(S_LOCKED, BRINGUP_TICKS, reached);
    check(reached, "did not lock");
    if (reached) begin
      check_search_lock();
      note($sformatf("band %0d, G %0d, trim %0d, %0.1f us", band, gain, $signed(trim),
                     $realtime / (1000.0 * NS)));
    end
    end_scenario();
    CP_LEAKAGE = leakage;
    CP_DN_OFFSET = offset;
  endtask

  task automatic bring_up(input real f_ref);
    bit reached;
    int megahertz = $rtoi(f_ref / 1.0e6 + 0.5);
    begin_scenario($sformatf("bring-up at %0d MHz", megahertz), f_ref);
    write_reg(A_CAL_TARGET, cal_target_for(f_ref));
    write_reg(A_CTRL, 16'h0001);
    wait_state(S_LOCKED, BRINGUP_TICKS, reached);
    check(reached, "did not lock");
    if (reached) begin
      check(status[ST_LOCKED] && locked, "lock flag low in LOCKED");
      check(status[ST_CAL], "calibrated not set");
      check(gain >= 6'd1 && gain <= 6'd63, "G outside 1..63");
      check_search_lock();
      note($sformatf("band %0d, G %0d, trim %0d, vc %0.4f V, ALIGN frequency error %0.3f %%, %0.1f us",
                     band, gain, $signed(trim), vc, 100.0 * align_error_worst,
                     $realtime / (1000.0 * NS)));
      note($sformatf("largest fine kick %0.2f counts at M = 1024, GAINCAL's UP kick %0.1f mV",
                     fine_step_worst, 1000.0 * cal_excursion));
      lock_drops = 0;
      ticks(HOLD_TICKS);
      check(lock_drops == 0 && locked && state == S_LOCKED, "lock not held");
      if (f_ref == 500.0e6) begin
        band_500  = band;
        gain_500  = gain;
        trim_500  = trim;
        vc_500    = vc;
        found_500 = 1'b1;
      end
    end
    end_scenario();
    if (reached && f_ref == 500.0e6) override_after_lock();
    if (reached) relock_after_loss(f_ref);

    // Each fine kick must move the count by less than half the FLL's exit window (M/256 on each
    // side in search, M/128 at relock), or a round can jump across it.
    next_scenario($sformatf("fine kicks under half the exit window at %0d MHz", megahertz));
    check(fine_step_worst > 0.0, "no fine kick seen at M = 1024");
    check(fine_step_worst < 4.5, $sformatf("a fine kick moved the count by %0.2f at M = 1024 (half the window 4.5)",
                                          fine_step_worst));
    check(fine_step_relock < 1.5, $sformatf("a fine kick moved the count by %0.2f at M = 128 (half the window 1.5)",
                                           fine_step_relock));
    note($sformatf("largest fine kick %0.2f counts at M = 1024, %0.2f at M = 128",
                   fine_step_worst, fine_step_relock));
    end_scenario();
  endtask

  // Setting an override loads its register from the code in use, so the loop stays locked.
  task automatic override_after_lock();
    logic [2:0] band_before;
    logic [5:0] gain_before, trim_before;
    next_scenario("override after lock stays locked");
    band_before = band;
    gain_before = gain;
    trim_before = trim;
    write_reg(A_CTRL, 16'h0039);
    ticks(4);
    check(band == band_before && gain == gain_before && trim == trim_before,
          $sformatf("codes moved by the override: band %0d -> %0d, G %0d -> %0d, trim %0d -> %0d",
                    band_before, band, gain_before, gain, $signed(trim_before), $signed(trim)));
    check(!status[ST_REG_ERR], "the override write was refused");
    ticks(HOLD_TICKS);
    check(lock_drops == 0 && locked && state == S_LOCKED && entries[S_FLL] == 0,
          "lock lost under the override");
    write_reg(A_CTRL, 16'h0001);
    ticks(HOLD_TICKS);
    check(lock_drops == 0 && locked && state == S_LOCKED, "lock lost when the override was released");
    end_scenario();
  endtask

  // REF lost 2 us with vc drifting 40 mV, then relock with the reset values of SETTLE, LOCK_N
  // and TRIM_N; the relock must take no more than 2 us from REF's return to the flag
  task automatic relock_after_loss(input real f_ref);
    bit reached;
    real vc_stop, t_back, relock_us;
    logic [2:0] band_before;
    logic [5:0] gain_before, trim_before;
    next_scenario($sformatf("relock at %0d MHz with the reset values", $rtoi(f_ref / 1.0e6 + 0.5)));
    band_before = band;
    gain_before = gain;
    trim_before = trim;
    @(negedge ref_clk);
    stop_low = 1'b1;
    vc_stop = vc;
    u_plant.leak_a = LF_C_LOOP * 0.040 / 2.0e-6;
    #(2000.0 * NS);
    u_plant.leak_a = 0.0;
    check(vc_stop - vc > 0.035, $sformatf("vc drifted %0.1f mV, not 35 to 45", 1000.0 * (vc_stop - vc)));
    stop_low = 1'b0;
    t_back = $realtime;
    wait_relock(RELOCK_TICKS, reached);
    check(reached, "no relock after the loss");
    if (reached) begin
      relock_us = (locked_at - t_back) / (1000.0 * NS);
      note($sformatf("relock %0.2f us after REF returned (SETTLE %0d, LOCK_N %0d, TRIM_N %0d)",
                     relock_us, dut.settle_n, dut.lock_n, dut.trim_n));
      check(relock_us <= 2.0, $sformatf("relock took %0.2f us, over 2 us", relock_us));
      check(band == band_before && gain == gain_before && trim == trim_before,
            "codes changed by the relock");
      check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
      check_relock_frequency();
      ticks(HOLD_TICKS);
      check(state == S_LOCKED && locked, "lock not held after the relock");
    end
    end_scenario();
  endtask

  task automatic no_valid_band();
    bit reached;
    real f_top = 0.0;
    real f_bottom = 1.0e30;
    for (int b = 0; b < 8; b++) begin
      for (int i = 0; i < VC_POINTS; i++) begin
        if (F_TABLE[b][i] > f_top) f_top = F_TABLE[b][i];
        if (F_TABLE[b][i] < f_bottom) f_bottom = F_TABLE[b][i];
      end
    end

    // above band 0's top
    begin_scenario("no valid band", 1.3 * f_top / 8.0);
    write_reg(A_CTRL, 16'h0001);
    wait_status(ST_BAND_ERR, BRINGUP_TICKS, reached);
    check(reached, "band_err not raised above the top band");
    ticks(16);
    check(state == S_RESET && hold && !inj_en && !locked && entries[S_FLL] == 0,
          "not held in RESET after band_err (above)");

    // below band 7's bottom
    por_n = 1'b0;
    ref_period = 8.0e15 / (0.7 * f_bottom);
    #(200.0 * NS);
    por_n = 1'b1;
    ticks(4);
    write_reg(A_CTRL, 16'h0001);
    wait_status(ST_BAND_ERR, BRINGUP_TICKS, reached);
    check(reached, "band_err not raised below the bottom band");
    ticks(16);
    check(state == S_RESET && hold && !inj_en && !locked && entries[S_FLL] == 0,
          "not held in RESET after band_err (below)");

    // cleared and retried: raised again
    write_reg(A_CTRL, 16'h0005);
    ticks(2);
    check(!status[ST_BAND_ERR], "clear did not clear band_err");
    wait_status(ST_BAND_ERR, BRINGUP_TICKS, reached);
    check(reached, "band_err not raised again after clear");
    end_scenario();
  endtask

  task automatic cal_cannot_succeed();
    bit reached;
    begin_scenario("calibration that can't succeed", 500.0e6);

    // a loop gain target G > 63 would need
    write_reg(A_CAL_TARGET, 16'hffff);
    write_reg(A_CTRL, 16'h0001);
    wait_status(ST_CAL_ERR, BRINGUP_TICKS, reached);
    check(reached, "cal_err not raised for G above 63");
    ticks(8);
    check(state == S_RESET && hold && !inj_en && !locked && !status[ST_CAL],
          "not held in RESET after cal_err");
    check(entries[S_ALIGN] == 0, "the loop was closed after cal_err");
    check(dut.u_seq.gain_cal != 6'd63, "G clamped at 63");

    // a target below half a code
    write_reg(A_CAL_TARGET, 16'd1);
    write_reg(A_CTRL, 16'h0005);
    ticks(2);
    check(!status[ST_CAL_ERR], "clear did not clear cal_err");
    wait_status(ST_CAL_ERR, BRINGUP_TICKS, reached);
    check(reached, "cal_err not raised for G below 1");
    check(entries[S_ALIGN] == 0, "the loop was closed after cal_err");
    end_scenario();
  endtask

  task automatic trim_at_rail();
    bit reached;
    // late stuck high: the majority never reverses
    force_late = 1'b1;
    late_value = 1'b1;
    enter_at_align("trim at its rail", 1'b0, reached);
    wait_status(ST_TRIM_ERR, RELOCK_TICKS, reached);
    check(reached, "trim_err not raised");
    ticks(4);
    check($signed(trim) == -32, $sformatf("trim %0d, not saturated at -32", $signed(trim)));
    ticks(64);
    check($signed(trim) == -32, "trim left its rail");
    end_scenario();
  endtask

  // wait for TRIM after an entry at ALIGN
  task automatic wait_trim(output bit reached);
    reached = 1'b0;
    for (int i = 0; i < RELOCK_TICKS && !reached; i++) begin
      ticks(1);
      reached = state == S_TRIM;
      if (state == S_RESET) break;
    end
    check(reached, "TRIM not reached");
    check(!reached || inwin_at_trim, "inwin low as TRIM started");
  endtask

  task automatic trim_waits_for_reversal();
    bit reached;
    int direction;
    int moved = 0;
    int further;
    int inwin_run = 0;
    int inwin_longest = 0;
    real t_release;
    logic [5:0] trim_held;

    // late held one way, towards the middle of the range, with the plant's own inwin high
    direction = $signed(trim_500) >= 0 ? -1 : 1;
    force_late = 1'b1;
    late_value = direction < 0;
    enter_at_align("TRIM waits for the late majority to reverse", 1'b0, reached);
    wait_trim(reached);
    if (reached) begin
      trim_held = trim;
      for (int i = 0; i < 32 * HELD_DECISIONS && moved < HELD_DECISIONS; i++) begin
        ticks(1);
        moved = direction * ($signed(trim) - $signed(trim_held));
        inwin_run = inwin_l ? inwin_run + 1 : 0;
        if (inwin_run > inwin_longest) inwin_longest = inwin_run;
        if (state != S_TRIM || locked) break;
      end
      check(state == S_TRIM && !locked && lock_rises == 0 && entries[S_LOCKED] == 0,
            $sformatf("left TRIM with the late majority not reversed (trim moved %0d LSB)", moved));
      check(moved == HELD_DECISIONS,
            $sformatf("trim moved %0d LSB of %0d with the majority held", moved, HELD_DECISIONS));
      check(inwin_longest >= ENTRY_LOCK_N,
            $sformatf("inwin high for only %0d ticks in a row while the majority was held",
                      inwin_longest));

      // the plant's own late: the majority reverses, then LOCK_N inwin samples
      force_late = 1'b0;
      t_release = $realtime;
      trim_held = trim;
      wait_state(S_LOCKED, 4 * ENTRY_LOCK_N + 64, reached);
      check(reached, "no lock after the late majority reversed");
      if (reached) begin
        // The reversal is read at the held code, or one LSB on if a decision sampled the forced
        // late. The plant's null lies far back, so the half-step decision then keeps the upper
        // code of the two, the held code or the one back towards the null.
        further = direction * ($signed(trim) - $signed(trim_held));
        check(further == 0 || further == -1,
              $sformatf("trim moved %0d LSB after the release, not 0 or -1", further));
        check(locked_at - t_release >= 4.0 * ref_period * ENTRY_LOCK_N,
              $sformatf("LOCKED entered %0.1f ticks from the release, under LOCK_N",
                        (locked_at - t_release) / (4.0 * ref_period)));
        check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
        note($sformatf("trim %0d to %0d held, locked %0.1f ticks after the release",
                       $signed(trim_500), $signed(trim), (locked_at - t_release) / (4.0 * ref_period)));
        lock_drops = 0;
        ticks(64);
        check(lock_drops == 0 && locked && state == S_LOCKED, "lock not held");
      end
    end
    end_scenario();
  endtask

  task automatic trim_preset_off_null();
    bit reached;
    int offset;
    int moved;
    logic [5:0] trim_null;

    // trim entered TRIM_OFFSET LSB off the bring-up's trim, on the side with room
    trim_null = trim_500;
    offset = $signed(trim_500) + TRIM_OFFSET <= 31 ? TRIM_OFFSET : -TRIM_OFFSET;
    trim_500 = 6'($signed(trim_null) + offset);
    enter_at_align("trim preset off the null with inwin high", 1'b0, reached);
    trim_500 = trim_null;
    wait_trim(reached);
    if (reached) begin
      wait_state(S_LOCKED, 4 * ENTRY_LOCK_N + 64 + 16 * TRIM_OFFSET, reached);
      check(reached, "no lock after TRIM");
      if (reached) begin
        // Approached from the other side, TRIM stops at the code on this side of the late
        // majority's reversal, so it ends within one LSB of the bring-up's code. A decision that
        // samples late before its last step has reached the pump walks one LSB further.
        moved = (offset > 0 ? -1 : 1) * ($signed(trim) - ($signed(trim_null) + offset));
        check(moved >= TRIM_OFFSET - 1 && moved <= TRIM_OFFSET + 1,
              $sformatf("trim moved %0d LSB towards the null before the lock, not %0d +- 1",
                        moved, TRIM_OFFSET));
        check(locked_at - trim_moved_at >= 4.0 * ref_period * ENTRY_LOCK_N,
              $sformatf("locked %0.1f ticks after the trim's last step, under LOCK_N",
                        (locked_at - trim_moved_at) / (4.0 * ref_period)));
        check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
        note($sformatf("trim %0d to %0d, locked %0.1f ticks after its last step",
                       $signed(trim_null) + offset, $signed(trim),
                       (locked_at - trim_moved_at) / (4.0 * ref_period)));
        lock_drops = 0;
        ticks(64);
        check(lock_drops == 0 && locked && state == S_LOCKED, "lock not held");
      end
    end
    end_scenario();
  endtask

  task automatic lock_timeout();
    bit reached;
    // inwin stuck low: the lock is never qualified
    force_inwin = 1'b1;
    inwin_value = 1'b0;
    enter_at_align("lock timeout", 1'b0, reached);
    wait_status(ST_LOCK_ERR, RELOCK_TICKS, reached);
    check(reached, "lock_err not raised");
    ticks(8);
    check(state == S_RESET && hold && !inj_en, "not held after lock_err");
    check(lock_rises == 0, "lock flag rose without inwin");
    end_scenario();
  endtask

  task automatic loss_of_lock();
    bit reached;
    enter_at_align("loss of lock", 1'b1, reached);
    if (reached) begin
      for (int n = 1; n <= 3; n++) begin
        lock_drops = 0;
        force_inwin = 1'b1;
        inwin_value = 1'b0;
        ticks(10);
        force_inwin = 1'b0;
        check(lock_drops == 1, $sformatf("LOL %0d: lock flag did not fall", n));
        check(status[12:11] == 2'(n), $sformatf("LOL count %0d, not %0d", status[12:11], n));
        if (n < 3) begin
          check(entries[S_FLL] == n && entries[S_BAND] == 0,
                $sformatf("LOL %0d: not FLL", n));
          wait_state(S_LOCKED, RELOCK_TICKS, reached);
          check(reached, $sformatf("no relock after LOL %0d", n));
          check_relock_frequency();
          check(band == band_500 && gain == gain_500, "codes changed by the relock");
        end else begin
          ticks(4);
          check(entries[S_BAND] == 1, "third LOL did not restart band search");
        end
      end
    end
    end_scenario();
  endtask

  task automatic long_loss_of_reference();
    bit reached;
    real vc_stop, vc_back, t_back;
    logic [2:0] band_before;
    logic [5:0] gain_before, trim_before;
    enter_at_align("long loss of reference with vc drift", 1'b1, reached);
    if (reached) begin
      band_before = band;
      gain_before = gain;
      trim_before = trim;
      lock_drops = 0;
      @(negedge ref_clk);
      stop_low = 1'b1;
      vc_stop = vc;
      open_windows = 0;
      counting_windows = 1'b1;

      // 40 mV of drift over 2 us on C_loop
      u_plant.leak_a = LF_C_LOOP * 0.040 / 2.0e-6;
      #(200.0 * NS);
      counting_windows = 1'b0;
      check(ref_lost && hold && !inj_en && !locked, "not held 200 ns into the loss");
      check(open_windows <= 2, $sformatf("%0d missed windows before hold", open_windows));
      #(1800.0 * NS);
      u_plant.leak_a = 0.0;
      vc_back = vc;
      note($sformatf("vc drifted %0.1f mV", 1000.0 * (vc_stop - vc_back)));
      check(vc_stop - vc_back > 0.035, "vc drifted less than 35 mV");
      stop_low = 1'b0;
      t_back = $realtime;
      wait_relock(RELOCK_TICKS, reached);
      check(reached, "no relock after the loss");
      if (reached) begin
        note($sformatf("relock %0.2f us after REF returned (SETTLE 32, LOCK_N 16)",
                       ($realtime - t_back) / (1000.0 * NS)));
        check(lock_drops == 1 && locked, "lock flag not low in between and high after");
        check(entries[S_FLL] >= 1 && entries[S_BAND] == 0, "relock not through FLL");
        check(band == band_before && gain == gain_before && trim == trim_before,
              "codes changed by the relock");
        check(!ref_lost && status[ST_LOR_SEEN], "ref_lost not cleared or not recorded");
        check_relock_frequency();
        check(dut.u_seq.meter_ticks == 11'd32, "relock FLL not at M = 128");
        ticks(HOLD_TICKS);
        check(state == S_LOCKED && locked, "lock not held after the relock");
      end
    end
    end_scenario();
  endtask

  task automatic two_edge_dropout();
    bit reached;
    enter_at_align("two-edge dropout", 1'b1, reached);
    if (reached) begin
      lock_drops = 0;
      @(negedge ref_clk);
      drop = 2;
      open_windows = 0;
      counting_windows = 1'b1;
      ticks(8);
      counting_windows = 1'b0;
      check(status[ST_LOR_SEEN], "the dropout was not seen");
      check(open_windows <= 2, $sformatf("%0d missed windows before hold", open_windows));
      wait_relock(RELOCK_TICKS, reached);
      check(reached, "no relock after the dropout");
      check_relock_frequency();
      check(lock_drops == 1, "lock flag not low in between");
      ticks(HOLD_TICKS);
      check(state == S_LOCKED && locked, "not locked after the dropout");
    end
    end_scenario();
  endtask

  task automatic ref_stopped_high();
    bit reached;
    real vc_stop;
    enter_at_align("REF stopped high", 1'b1, reached);
    if (reached) begin
      lock_drops = 0;
      @(posedge ref_clk);
      stop_high = 1'b1;
      vc_stop = vc;
      open_windows = 0;
      counting_windows = 1'b1;
      for (int i = 0; i < 3000 && !hold; i++) #(10.0 * PS);
      counting_windows = 1'b0;
      check(hold && ref_lost, "not held after REF stopped high");
      check(open_windows <= 2, $sformatf("%0d missed windows before hold", open_windows));
      note($sformatf("vc moved %0.2f mV from the stop to hold, %0d missed windows",
                     1000.0 * (vc - vc_stop), open_windows));
      #(1000.0 * NS);
      stop_high = 1'b0;
      wait_relock(RELOCK_TICKS, reached);
      check(reached, "no relock after REF returned");
      check_relock_frequency();
      check(lock_drops == 1, "lock flag not low in between");
    end
    end_scenario();
  endtask

  task automatic ref_lost_in_band();
    bit reached;
    begin_scenario("REF lost in BAND", 500.0e6);
    write_reg(A_CTRL, 16'h0001);
    for (int i = 0; i < BRINGUP_TICKS && !(state == S_BAND && band <= 3'd5)
                    && !(state == S_RESET && status[9:6] != 4'd0); i++) ticks(1);
    check(state == S_BAND, "band search not reached");
    @(negedge ref_clk);
    stop_low = 1'b1;
    #(1000.0 * NS);
    check(ref_lost && hold, "loss not seen in BAND");
    stop_low = 1'b0;
    ticks(16);
    check(band_restarted, "band search did not restart");
    wait_state(S_LOCKED, BRINGUP_TICKS, reached);
    check(reached, "no lock after the loss");
    check(status[9:6] == 4'd0, "error flags after the loss");
    if (found_500) check(band == band_500, "another band than the clean bring-up");
    end_scenario();
  endtask

  task automatic ref_lost_in_gaincal();
    bit reached;
    begin_scenario("REF lost in GAINCAL", 500.0e6);
    write_reg(A_CTRL, 16'h0001);
    for (int i = 0; i < BRINGUP_TICKS && !(state == S_GAINCAL && step == 4'd3)
                    && !(state == S_RESET && status[9:6] != 4'd0); i++) ticks(1);
    check(state == S_GAINCAL && step == 4'd3, "GAINCAL's middle count not reached");
    ticks(100);
    @(negedge ref_clk);
    stop_low = 1'b1;
    #(1000.0 * NS);
    stop_low = 1'b0;
    ticks(16);
    check(entries[S_BAND] == 2, "GAINCAL did not go back to BAND");
    wait_state(S_LOCKED, BRINGUP_TICKS, reached);
    check(reached, "no lock after the loss");
    check(status[9:6] == 4'd0, "error flags after the loss");
    if (found_500) begin
      automatic int difference = int'(gain) - int'(gain_500);
      check(difference >= -2 && difference <= 2,
            $sformatf("G %0d against %0d from the clean bring-up", gain, gain_500));
    end
    end_scenario();
  endtask

  // a REF gap shorter than the watchdog inside a count window: the window is discarded
  task automatic ref_gap(input string where);
    bit reached;
    bit in_gaincal = where == "GAINCAL";
    string window = "the last FLL count";
    if (in_gaincal) window = "GAINCAL's middle count";
    begin_scenario($sformatf("40 ns REF gap in %s", window), 500.0e6);
    write_reg(A_CAL_TARGET, cal_target_for(500.0e6));
    write_reg(A_CTRL, 16'h0001);
    for (int i = 0; i < BRINGUP_TICKS; i++) begin
      ticks(1);
      if (in_gaincal && state == S_GAINCAL && step == 4'd3) break;
      if (!in_gaincal && state == S_FLL && dut.u_seq.cal_done && dut.u_meter.count_en) break;
      if (state == S_RESET && status[9:6] != 4'd0) break;
    end
    check(in_gaincal ? state == S_GAINCAL && step == 4'd3
                     : state == S_FLL && dut.u_meter.count_en, "the count window was not reached");
    ticks(100);
    @(negedge ref_clk);
    stop_low = 1'b1;
    #(40.0 * NS);
    stop_low = 1'b0;
    check(!ref_lost, "the watchdog caught the 40 ns gap, so this case does not test the window");
    wait_state(S_LOCKED, BRINGUP_TICKS, reached);
    check(reached, "no lock after the gap");
    if (reached) begin
      check_search_lock();
      if (found_500) begin
        automatic int difference = int'(gain) - int'(gain_500);
        check(difference >= -2 && difference <= 2,
              $sformatf("G %0d against %0d from the clean bring-up", gain, gain_500));
      end
      note($sformatf("G %0d (clean bring-up %0d), ALIGN frequency error %0.3f %%", gain, gain_500,
                     100.0 * align_error_worst));
    end
    end_scenario();
  endtask

  // The trim exactly on its null: no leakage, no DN offset and no arbiter offset, trim 0. The
  // odd TRIM_N leaves no tie, so TRIM ends and locks.
  // the trim cases' bring-up code and pump and arbiter parameters, put back
  task automatic restore_trim_case(input logic [5:0] trim_saved, input real leakage,
                                   input real offset, input real late_offset);
    trim_500 = trim_saved;
    CP_LEAKAGE = leakage;
    CP_DN_OFFSET = offset;
    PFD_LATE_OFFSET = late_offset;
  endtask

  task automatic trim_on_null();
    bit reached;
    real leakage = CP_LEAKAGE;
    real offset = CP_DN_OFFSET;
    real late_offset = PFD_LATE_OFFSET;
    logic [5:0] trim_saved = trim_500;
    CP_LEAKAGE = 0.0;
    CP_DN_OFFSET = 0.0;
    PFD_LATE_OFFSET = 0.0;
    trim_500 = 6'd0;
    enter_at_align("trim that starts on its null", 1'b0, reached);
    wait_state(S_LOCKED, RELOCK_TICKS, reached);
    check(reached, "no lock with the trim on its null");
    check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
    check($signed(trim) >= -1 && $signed(trim) <= 1,
          $sformatf("trim ended at %0d, not within one LSB of its null 0", $signed(trim)));
    note($sformatf("trim 0 to %0d, %0d decisions", $signed(trim), dut.u_seq.decisions));
    end_scenario();
    restore_trim_case(trim_saved, leakage, offset, late_offset);
  endtask

  // late forced as a fraction of its samples by trim code: TRIM must end on the code of the two
  // around the reversal whose late fraction was nearer one half
  int late_phase = 0;
  int fraction_code = 0;
  int fraction_late = 0;
  bit fraction_on = 1'b0;

  // late samples in three at a code
  function automatic int lates_at(input int code);
    if (code > fraction_code) return 3;
    if (code < fraction_code) return 0;
    return fraction_late;
  endfunction

  // While the trim dithers, late takes the mean of the two codes' fractions, rounded up to
  // whole samples in three.
  always @(negedge clk_div4) if (fraction_on) begin
    automatic int code = $signed(dut.trim_code);
    late_phase = (late_phase + 1) % 3;
    if (dut.dither_q)
      late_value = 2 * late_phase < lates_at(code) + lates_at(code + 1);
    else
      late_value = late_phase < lates_at(code);
  end

  task automatic trim_nearer_half(input int late_in_three);
    bit reached;
    logic [5:0] trim_saved = trim_500;

    // One late in three at the middle code makes it the reversal's code, and it is nearer one
    // half than the code above it. Two in three step on to a code with none late, which is
    // farther. The dither's mean then reads two in three late or one in three, so the half-step
    // decision keeps the middle code either way.
    fraction_code = $signed(trim_500) + (late_in_three == 2 ? 1 : 0);
    fraction_late = late_in_three;
    trim_500 = 6'(fraction_code + 2);
    force_late = 1'b1;
    fraction_on = 1'b1;
    enter_at_align($sformatf("TRIM keeps the code nearer one half (%0d late in 3 at the null code)",
                             late_in_three), 1'b0, reached);
    wait_state(S_LOCKED, RELOCK_TICKS, reached);
    check(reached, "no lock");
    check($signed(trim) == fraction_code,
          $sformatf("trim ended at %0d, not %0d", $signed(trim), fraction_code));
    check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
    fraction_on = 1'b0;
    trim_500 = trim_saved;
    end_scenario();
  endtask

  // The null placed between two codes: no leakage and no arbiter offset, so late turns at zero
  // skew, and a DN offset that puts DN/UP at the null's fraction of the way between the two
  // codes' ratios. The locked skew is linear in DN/UP, so the null sits that fraction of a step
  // above the lower code. TRIM must end on the nearer code from either side.
  task automatic trim_between_codes(input string label, input real null_code, input int start);
    bit reached;
    int below = $rtoi($floor(null_code));
    real fraction = null_code - below;
    int nearer = fraction < 0.5 ? below : below + 1;
    real leakage = CP_LEAKAGE;
    real offset = CP_DN_OFFSET;
    real late_offset = PFD_LATE_OFFSET;
    real skew_ps;
    logic [5:0] trim_saved = trim_500;
    CP_LEAKAGE = 0.0;
    PFD_LATE_OFFSET = 0.0;
    CP_DN_OFFSET = 1.0 / (1.0 + CP_DN[below] + fraction * (CP_DN[below + 1] - CP_DN[below])) - 1.0;
    trim_500 = 6'(start);
    enter_at_align($sformatf("TRIM ends on the nearer code (null %s, trim from %0d)", label, start),
                   1'b0, reached);
    wait_state(S_LOCKED, RELOCK_TICKS, reached);
    check(reached, "no lock");
    check($signed(trim) == nearer,
          $sformatf("trim ended at %0d, not %0d, nearer the null at %0.2f", $signed(trim), nearer,
                    null_code));
    check(status[9:6] == 4'd0, $sformatf("error flags %b", status[9:6]));
    if (reached) begin
      ticks(32);
      skew_ps = (u_plant.u_pfd.fb_time - u_plant.u_pfd.ref_time) * 1.0e12;
      note($sformatf("trim %0d to %0d, %0.2f step from the null, fb - refr %0.3f ps at lock",
                     start, $signed(trim), $signed(trim) - null_code, skew_ps));
    end
    end_scenario();
    restore_trim_case(trim_saved, leakage, offset, late_offset);
  endtask

  task automatic ref_step_at_lock();
    bit reached;
    enter_at_align("20 ps REF step at lock", 1'b1, reached);
    if (reached) begin
      ticks(64);
      lock_drops = 0;
      @(negedge ref_clk);
      shift = 20.0 * PS;
      ticks(HOLD_TICKS);
      check(lock_drops == 0 && state == S_LOCKED && status[12:11] == 2'd0,
            "the step raised loss of lock");
    end
    end_scenario();
  endtask

  task automatic registers_while_locked();
    bit reached;
    logic [15:0] snapshot [10];
    logic [15:0] after_value;
    logic [15:0] bad_address [14];
    logic [15:0] bad_data [14];
    enter_at_align("writes and overrides while locked", 1'b1, reached);
    if (reached) begin
      // bad writes: nothing changes, reg_err is raised
      bad_address = '{A_BAND, A_GAIN, A_GAIN, A_GAIN, A_TRIM, A_TRIM, A_TRIM, A_STATUS, A_COUNT,
                      4'd10, 4'd15, A_CTRL, A_LOCK_N, A_TRIM_N};
      bad_data    = '{16'd3, 16'd20, 16'd0, 16'd64, 16'd1, 16'd32, 16'hffdf, 16'h0001, 16'h0010,
                      16'h0001, 16'h0001, 16'h2003, 16'd0, 16'd64};
      for (int k = 0; k < 14; k++) begin
        for (int a = 0; a < 10; a++) read_reg(4'(a), snapshot[a]);
        write_reg(bad_address[k][3:0], bad_data[k]);
        ticks(2);
        check(status[ST_REG_ERR], $sformatf("write %h to %0d not flagged", bad_data[k],
                                            bad_address[k]));
        for (int a = 0; a < 10; a++) begin
          if (a != 1 && a != 6) begin
            read_reg(4'(a), after_value);
            check(after_value == snapshot[a], $sformatf("register %0d changed by a bad write", a));
          end
        end
        check(locked && state == S_LOCKED, "lock lost by a bad write");
        write_reg(A_CTRL, 16'h0007);
        ticks(2);
        check(!status[ST_REG_ERR], "reg_err not cleared");
      end

      // good writes while locked
      write_reg(A_SETTLE, 16'd40);
      write_reg(A_LOCK_N, 16'd20);
      write_reg(A_TRIM_N, 16'd7);
      write_reg(A_CAL_TARGET, 16'd2000);
      ticks(2);
      check(!status[ST_REG_ERR], "a good write flagged");

      // overrides: G, then trim stepped one LSB a tick
      write_reg(A_CTRL, 16'h0013);
      write_reg(A_GAIN, {10'd0, gain_500 + 6'd2});
      ticks(4);
      check(gain == gain_500 + 6'd2, "G override not applied");
      write_reg(A_CTRL, 16'h0033);
      write_reg(A_TRIM, 16'($signed(trim) + 3));
      ticks(8);
      check(!status[ST_REG_ERR], "override writes flagged");
      ticks(HOLD_TICKS);
      check(locked && state == S_LOCKED, "lock lost under overrides");
      write_reg(A_CTRL, 16'h0003);
      ticks(4);
      check(gain == gain_500, "G not back after the override");
    end
    end_scenario();
  endtask

  `include "varclk_bringup.svh"
  `include "varclk_measure.svh"

  // ------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------
  string only = "";
  string params = "";
  string measurement = "";

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "varclk_logic_tb: no +params=FILE");
    varclk_params::load(params);
    if (!$value$plusargs("only=%s", only)) only = "";
    trace = $test$plusargs("trace");
    table_codes(4.0e9);
    por_n = 1'b0;
    #(100.0 * NS);

    if ($value$plusargs("measure=%s", measurement)) begin
      measure(measurement);
      $finish;
    end

    if (only == "" || only == "bringup") begin
      bring_up(500.0e6);
      bring_up(400.0e6);
      bring_up(450.0e6);
      bring_up(550.0e6);
      bring_up(600.0e6);
      bring_up_clean(406.0e6);
      bring_up_clean(407.0e6);
      bring_up_clean(416.0e6);
    end
    if (only == "" || only == "bringup_code") begin
      bringup_code(400.0e6);
      bringup_code(500.0e6);
      bringup_code(600.0e6);
      bringup_bad_writes();
    end
    if (only == "" || only == "errors") begin
      no_valid_band();
      cal_cannot_succeed();
      trim_at_rail();
      lock_timeout();
    end
    if (only == "" || only == "trim") begin
      trim_waits_for_reversal();
      trim_preset_off_null();
      trim_on_null();
      trim_nearer_half(1);
      trim_nearer_half(2);
      trim_between_codes("a quarter step above code 0", 0.25, 3);
      trim_between_codes("a quarter step above code 0", 0.25, -3);
      trim_between_codes("three quarters of a step above code 0", 0.75, 3);
      trim_between_codes("three quarters of a step above code 0", 0.75, -3);
      trim_between_codes("a quarter step below code 0", -0.25, 3);
      trim_between_codes("a quarter step below code 0", -0.25, -3);
      trim_between_codes("three quarters of a step below code 0", -0.75, 3);
      trim_between_codes("three quarters of a step below code 0", -0.75, -3);
    end
    if (only == "" || only == "lol") loss_of_lock();
    if (only == "" || only == "lor") begin
      long_loss_of_reference();
      two_edge_dropout();
      ref_stopped_high();
      ref_lost_in_band();
      ref_lost_in_gaincal();
      ref_gap("GAINCAL");
      ref_gap("FLL");
    end
    if (only == "" || only == "lock") begin
      ref_step_at_lock();
      registers_while_locked();
    end

    $display("failures = %0d", failures);
    $display("scenarios = %0d", scenarios);
    $finish;
  end

  // backstop: a limit on simulated time, as a count of 2 ns REF periods
  initial begin
    #(1.0e15 * 2.0e-9 * 1500000.0);
    $display("TIMEOUT: the scenarios did not finish within 1500000 REF periods of 2 ns");
    $fatal(1, "timeout");
  end

endmodule
