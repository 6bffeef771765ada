// ------------------------------------------------------------------
// cp.sv: charge pump model with gain and trim codes
// ------------------------------------------------------------------
`timescale 1fs/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       kick_up,
  input  logic       kick_dn,
  input  logic       hold,
  input  logic [5:0] gain,
  input  logic [5:0] trim,
  input  real        icp_ref,
  input  real        vc,
  output real        icp
);
  import varclk_params::*;

  // Icp = G*I_u*(1 + k*(vc - vmid)), I_u following I_ref; DN = Icp*(1 + lsb*t)
  always @(up or dn or kick_up or kick_dn or hold or gain or trim or icp_ref or vc) begin
    automatic real unit = icp_ref * CP_UNIT_PER_IREF;
    automatic real current = gain * unit * (1.0 + CP_VC_SLOPE * (vc - CP_VC_CENTRE));
    automatic real down = current * (1.0 + CP_TRIM_STEP * $signed(trim)) * (1.0 + CP_DN_OFFSET);
    automatic real net = -CP_LEAKAGE;
    if (!hold) begin
      if (up || kick_up) net = net + current;
      if (dn || kick_dn) net = net - down;
    end
    icp = net;
  end

endmodule
