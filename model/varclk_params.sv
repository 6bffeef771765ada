// ------------------------------------------------------------------
// varclk_params.sv: corner parameters of the block models
// ------------------------------------------------------------------
`timescale 1fs/1fs

// Transport delay: each edge gets its own process, because Verilator holds an always block for
// the whole of an intra-assignment delay and drops the edges that come in between. A block on one
// signal with a constant delay is written @(posedge x or negedge x): as @(x) Verilator 5.046 stops
// with "Active region did not converge".
`define AFTER(delay, target, value) \
  begin \
    automatic logic after_value = (value); \
    automatic real after_delay = (delay); \
    fork #(after_delay * varclk_params::FS) target <= after_value; join_none \
  end

// the same, dropped if `keep` is false when the delay has run out
`define AFTER_IF(delay, target, value, keep) \
  begin \
    automatic logic after_value = (value); \
    automatic real after_delay = (delay); \
    fork begin #(after_delay * varclk_params::FS); if (keep) target <= after_value; end join_none \
  end

package varclk_params;

  // time unit of every model file, seconds to fs
  localparam real FS = 1.0e15;

  // model settings, not corner figures
  localparam real F_FLOOR        = 0.1e9;     // the ring never stops in the model
  localparam real LF_RESOLUTION  = 0.1e-3;    // vc refreshed every 0.1 mV of change
  localparam real LF_REFRESH_MIN = 10.0e-12;
  localparam real LF_REFRESH_MAX = 1.0e-9;

  // f(vc, band) grid
  localparam int  VC_POINTS = 11;
  localparam real VC_FIRST  = 0.100;
  localparam real VC_STEP   = 0.025;

  // ------------------------------------------------------------------
  // Corner parameters, loaded from a file at run time
  // ------------------------------------------------------------------
  real VDD;
  real VI_I0;
  real VI_GM;
  real RBIAS_RATIO;
  real CP_UNIT_PER_IREF;
  real CP_VC_SLOPE;
  real CP_VC_CENTRE;
  real CP_DN_OFFSET;
  real CP_TAIL;
  real CP_PULSE_GAIN;
  real CP_LEAKAGE;
  real LF_C_LOOP;
  real LF_VLO;
  real LF_VMID;
  real LF_VHI;
  real LF_PRESET_TAU;
  real MUX_REF_SHARE;
  real MUX_RING_SHARE;
  real TAP1_SHARE;
  real TAP4_SHARE;
  real FBD_SHARE;
  real REPLICA_BUFFER_DELAY;
  real REPLICA_SKEW;
  real PFD_DELAY;
  real PFD_RESET;
  real PFD_WINDOW;
  real PFD_LATE_OFFSET;
  real PFD_DN_SKEW;
  real PFD_FINE_KICK;
  real PFD_ARBITER_DELAY;
  real DIV8_OPEN_DELAY;
  real DIV8_CLOSE_DELAY;
  real DIV8_RELEASE_DELAY;
  real DIV8_CLOCK_DELAY;
  real OBUF_DELAY;
  real CP_DN [-32:31];
  real F_TABLE [8][VC_POINTS];

  bit loaded = 1'b0;

  localparam int SCALARS = 35;
  localparam int TRIM_CODES = 64;

  // One "NAME value" a line, '#' to the end of a line is a comment. Every name must be given
  // exactly once, so a missing, repeated, unknown or garbled entry stops the run.
  function automatic void load(string path);
    int    file, given;
    string line, name, number, rest;
    bit    seen [string];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "varclk_params: can't open %s", path);
    given = 0;
    while ($fgets(line, file) != 0) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      number = "";
      rest = "";
      void'($sscanf(line, "%s %s %s", name, number, rest));
      if (name == "") continue;
      if (rest != "" || !is_number(number))
        $fatal(1, "varclk_params: %s: can't read the line of %s", path, name);
      if (seen.exists(name)) $fatal(1, "varclk_params: %s: %s given twice", path, name);
      seen[name] = 1'b1;
      given++;
      if (!set(name, number.atoreal())) $fatal(1, "varclk_params: %s: unknown name %s", path, name);
    end
    $fclose(file);
    if (given != SCALARS + TRIM_CODES + 8 * VC_POINTS)
      $fatal(1, "varclk_params: %s: %0d entries, not %0d", path, given,
             SCALARS + TRIM_CODES + 8 * VC_POINTS);
    loaded = 1'b1;
  endfunction

  // a decimal number with an optional exponent, nothing else
  function automatic bit is_number(string text);
    int digits = 0;
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digits++;
      else if (!(text[i] inside {"+", "-", ".", "e", "E"})) return 1'b0;
    end
    return digits > 0;
  endfunction

  // the trim table by name: CP_DN_M32 .. CP_DN_M1, CP_DN_P0 .. CP_DN_P31
  function automatic bit set_trim(string name, real value);
    int code;
    string digits;
    if (name.len() < 8 || name.len() > 9 || name.substr(0, 5) != "CP_DN_") return 1'b0;
    if (name[6] != "M" && name[6] != "P") return 1'b0;
    digits = name.substr(7, name.len() - 1);
    for (int i = 0; i < digits.len(); i++)
      if (digits[i] < "0" || digits[i] > "9") return 1'b0;
    if (digits.len() == 2 && digits[0] == "0") return 1'b0;
    code = digits.atoi();
    if (name[6] == "M") begin
      if (code < 1 || code > 32) return 1'b0;
      code = -code;
    end else if (code > 31) return 1'b0;
    CP_DN[code] = value;
    return 1'b1;
  endfunction

  // the f table by name: F_BAND<b>_VC<mV>, on the grid
  function automatic bit set(string name, real value);
    int band, millivolts, index;
    if (set_trim(name, value)) return 1'b1;
    if (name.len() == 13 && name.substr(0, 5) == "F_BAND" && name.substr(7, 9) == "_VC") begin
      band = name.substr(6, 6).atoi();
      millivolts = name.substr(10, 12).atoi();
      index = (millivolts - 100) / 25;
      if (band < 0 || band > 7 || index < 0 || index >= VC_POINTS || 100 + 25 * index != millivolts)
        return 1'b0;
      F_TABLE[band][index] = value;
      return 1'b1;
    end
    case (name)
      "VDD":                   VDD = value;
      "VI_I0":                 VI_I0 = value;
      "VI_GM":                 VI_GM = value;
      "RBIAS_RATIO":           RBIAS_RATIO = value;
      "CP_UNIT_PER_IREF":      CP_UNIT_PER_IREF = value;
      "CP_VC_SLOPE":           CP_VC_SLOPE = value;
      "CP_VC_CENTRE":          CP_VC_CENTRE = value;
      "CP_DN_OFFSET":          CP_DN_OFFSET = value;
      "CP_TAIL":               CP_TAIL = value;
      "CP_PULSE_GAIN":         CP_PULSE_GAIN = value;
      "CP_LEAKAGE":            CP_LEAKAGE = value;
      "LF_C_LOOP":             LF_C_LOOP = value;
      "LF_VLO":                LF_VLO = value;
      "LF_VMID":               LF_VMID = value;
      "LF_VHI":                LF_VHI = value;
      "LF_PRESET_TAU":         LF_PRESET_TAU = value;
      "MUX_REF_SHARE":         MUX_REF_SHARE = value;
      "MUX_RING_SHARE":        MUX_RING_SHARE = value;
      "TAP1_SHARE":            TAP1_SHARE = value;
      "TAP4_SHARE":            TAP4_SHARE = value;
      "FBD_SHARE":             FBD_SHARE = value;
      "REPLICA_BUFFER_DELAY":  REPLICA_BUFFER_DELAY = value;
      "REPLICA_SKEW":          REPLICA_SKEW = value;
      "PFD_DELAY":             PFD_DELAY = value;
      "PFD_RESET":             PFD_RESET = value;
      "PFD_WINDOW":            PFD_WINDOW = value;
      "PFD_LATE_OFFSET":       PFD_LATE_OFFSET = value;
      "PFD_DN_SKEW":           PFD_DN_SKEW = value;
      "PFD_FINE_KICK":         PFD_FINE_KICK = value;
      "PFD_ARBITER_DELAY":     PFD_ARBITER_DELAY = value;
      "DIV8_OPEN_DELAY":       DIV8_OPEN_DELAY = value;
      "DIV8_CLOSE_DELAY":      DIV8_CLOSE_DELAY = value;
      "DIV8_RELEASE_DELAY":    DIV8_RELEASE_DELAY = value;
      "DIV8_CLOCK_DELAY":      DIV8_CLOCK_DELAY = value;
      "OBUF_DELAY":            OBUF_DELAY = value;
      default: return 1'b0;
    endcase
    return 1'b1;
  endfunction

  // line frequency, linear between grid points and beyond its ends
  function automatic real line_frequency(real vc, logic [2:0] band);
    real position, f;
    int  index;
    position = (vc - VC_FIRST) / VC_STEP;
    index = $rtoi(position < 0.0 ? 0.0 : position);
    if (index > VC_POINTS - 2) index = VC_POINTS - 2;
    f = F_TABLE[band][index]
        + (position - index) * (F_TABLE[band][index + 1] - F_TABLE[band][index]);
    return f < F_FLOOR ? F_FLOOR : f;
  endfunction

endpackage
