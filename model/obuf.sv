// ------------------------------------------------------------------
// obuf.sv: output buffer model into the pad
// ------------------------------------------------------------------
`timescale 1fs/1fs

module obuf (
  input  logic in,
  output logic out
);
  import varclk_params::*;

  // five inverters
  initial out = 1'b0;
  always @(posedge in or negedge in) `AFTER(OBUF_DELAY, out, ~in)

endmodule
