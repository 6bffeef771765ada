// ------------------------------------------------------------------
// rbias.sv: replica bias model, pump reference current
// ------------------------------------------------------------------
`timescale 1fs/1fs

module rbias (
  input  real iline,
  output real icp_ref
);
  import varclk_params::*;

  // The line's starving bias (vbp, vbn) is not a signal of the model: the f(vc, band) table
  // was taken through vi, rbias and the line together.
  assign icp_ref = iline / RBIAS_RATIO;

endmodule
