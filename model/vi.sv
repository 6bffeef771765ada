// ------------------------------------------------------------------
// vi.sv: linear V-to-I converter model
// ------------------------------------------------------------------
`timescale 1fs/1fs

module vi (
  input  real vc,
  output real iline
);
  import varclk_params::*;

  // I_line = I_0 + Gm*vc
  assign iline = VI_I0 + VI_GM * vc;

endmodule
