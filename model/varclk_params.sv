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

`ifdef VARCLK_CORNER_SS
`include "params/ss.svh"
`elsif VARCLK_CORNER_FF
`include "params/ff.svh"
`else
`include "params/tt.svh"
`endif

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

  localparam real F_TABLE [8][VC_POINTS] = '{
    '{F_BAND0_VC100, F_BAND0_VC125, F_BAND0_VC150, F_BAND0_VC175, F_BAND0_VC200, F_BAND0_VC225,
      F_BAND0_VC250, F_BAND0_VC275, F_BAND0_VC300, F_BAND0_VC325, F_BAND0_VC350},
    '{F_BAND1_VC100, F_BAND1_VC125, F_BAND1_VC150, F_BAND1_VC175, F_BAND1_VC200, F_BAND1_VC225,
      F_BAND1_VC250, F_BAND1_VC275, F_BAND1_VC300, F_BAND1_VC325, F_BAND1_VC350},
    '{F_BAND2_VC100, F_BAND2_VC125, F_BAND2_VC150, F_BAND2_VC175, F_BAND2_VC200, F_BAND2_VC225,
      F_BAND2_VC250, F_BAND2_VC275, F_BAND2_VC300, F_BAND2_VC325, F_BAND2_VC350},
    '{F_BAND3_VC100, F_BAND3_VC125, F_BAND3_VC150, F_BAND3_VC175, F_BAND3_VC200, F_BAND3_VC225,
      F_BAND3_VC250, F_BAND3_VC275, F_BAND3_VC300, F_BAND3_VC325, F_BAND3_VC350},
    '{F_BAND4_VC100, F_BAND4_VC125, F_BAND4_VC150, F_BAND4_VC175, F_BAND4_VC200, F_BAND4_VC225,
      F_BAND4_VC250, F_BAND4_VC275, F_BAND4_VC300, F_BAND4_VC325, F_BAND4_VC350},
    '{F_BAND5_VC100, F_BAND5_VC125, F_BAND5_VC150, F_BAND5_VC175, F_BAND5_VC200, F_BAND5_VC225,
      F_BAND5_VC250, F_BAND5_VC275, F_BAND5_VC300, F_BAND5_VC325, F_BAND5_VC350},
    '{F_BAND6_VC100, F_BAND6_VC125, F_BAND6_VC150, F_BAND6_VC175, F_BAND6_VC200, F_BAND6_VC225,
      F_BAND6_VC250, F_BAND6_VC275, F_BAND6_VC300, F_BAND6_VC325, F_BAND6_VC350},
    '{F_BAND7_VC100, F_BAND7_VC125, F_BAND7_VC150, F_BAND7_VC175, F_BAND7_VC200, F_BAND7_VC225,
      F_BAND7_VC250, F_BAND7_VC275, F_BAND7_VC300, F_BAND7_VC325, F_BAND7_VC350}
  };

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
