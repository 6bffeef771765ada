// ------------------------------------------------------------------
// lf.sv: loop capacitor with presets and rail clamp
// ------------------------------------------------------------------
`timescale 1fs/1fs

module lf (
  input  real        icp,
  input  logic [1:0] preset,
  input  real        leak,
  input  real        step,
  output real        vc
);
  import varclk_params::*;

  // vc is kept exactly as a ramp (pump) or an exponential (preset) from the last change of
  // its inputs; the output is refreshed often enough to move by at most LF_RESOLUTION.
  real start_value = 0.0;
  real start_time = 0.0;
  real piece_rate = 0.0;
  logic [1:0] piece_preset = 2'd2;
  int  generation = 0;
  int  rail_hits = 0;

  // the corner's parameters are loaded at time 0 by the testbench
  initial begin
    vc = 0.0;
    wait (loaded);
    start_value = LF_VMID;
    vc = LF_VMID;
  end

  function automatic real level(logic [1:0] code);
    case (code)
      2'd1:    return LF_VLO;
      2'd2:    return LF_VMID;
      default: return LF_VHI;
    endcase
  endfunction

  function automatic real slope();
    return (icp - leak) / LF_C_LOOP;
  endfunction

  function automatic real value_now();
    automatic real elapsed = $realtime / FS - start_time;
    automatic real v;
    if (elapsed <= 0.0)
      v = start_value;
    else if (piece_preset != 2'd0)
      v = level(piece_preset)
          + (start_value - level(piece_preset)) * $exp(-elapsed / LF_PRESET_TAU);
    else
      v = start_value + piece_rate * elapsed;
    if (v < 0.0) v = 0.0;
    if (v > VDD) v = VDD;
    return v;
  endfunction

  function automatic real refresh_interval();
    automatic real rate;
    if (piece_preset != 2'd0)
      return (vc - level(piece_preset) < LF_RESOLUTION && level(piece_preset) - vc < LF_RESOLUTION)
             ? LF_REFRESH_MAX : LF_PRESET_TAU / 20.0;
    rate = piece_rate;
    if (rate < 0.0) rate = -rate;
    if (rate * LF_REFRESH_MAX < LF_RESOLUTION) return LF_REFRESH_MAX;
    if (LF_RESOLUTION / rate < LF_REFRESH_MIN) return LF_REFRESH_MIN;
    return LF_RESOLUTION / rate;
  endfunction

  task automatic refresh(int id);
    while (id == generation) begin
      #(refresh_interval() * FS);
      if (id != generation) break;
      vc = value_now();
      if (piece_preset == 2'd0 && (vc == 0.0 || vc == VDD)) begin
        if (rail_hits == 0) $display("%0t lf: vc held at a rail (%g V)", $realtime, vc);
        rail_hits++;
      end
    end
  endtask

  // a change of current, preset or leakage starts a new piece
  always @(icp or preset or leak) begin
    start_value = value_now();
    start_time = $realtime / FS;
    piece_rate = slope();
    piece_preset = preset;
    vc = start_value;
    generation++;
    fork refresh(generation); join_none
  end

  // a step the testbench adds once
  always @(step) if (step != 0.0) begin
    start_value = value_now() + step;
    if (start_value < 0.0) start_value = 0.0;
    if (start_value > VDD) start_value = VDD;
    start_time = $realtime / FS;
    piece_rate = slope();
    piece_preset = preset;
    vc = start_value;
    generation++;
    fork refresh(generation); join_none
  end

endmodule
