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

  logic up_on, dn_on, up_tail, dn_tail, up_kick, dn_kick;

  assign up_on = up | kick_up;
  assign dn_on = dn | kick_dn;

  cp_side up_side (.on(up_on), .kick(kick_up), .hold(hold), .tail(up_tail), .kicked(up_kick));
  cp_side dn_side (.on(dn_on), .kick(kick_dn), .hold(hold), .tail(dn_tail), .kicked(dn_kick));

  // Icp = G*I_u*(1 + k*(vc - vmid)), I_u following I_ref; DN = Icp*(1 + d(t))*(1 + offset).
  // A PFD pulse delivers CP_PULSE_GAIN times the held current per second of skew (a sweep of
  // +-10 ps against the dc deck), a kick the held current.
  always @(up_on or dn_on or up_tail or dn_tail or up_kick or dn_kick or hold or gain or trim
           or icp_ref or vc) begin
    automatic real unit = icp_ref * CP_UNIT_PER_IREF;
    automatic real current = gain * unit * (1.0 + CP_VC_SLOPE * (vc - CP_VC_CENTRE));
    automatic real down = current * (1.0 + CP_DN[int'($signed(trim))]) * (1.0 + CP_DN_OFFSET);
    automatic real net = -CP_LEAKAGE;
    if (!hold) begin
      if (up_on || up_tail) net = net + current * (up_kick ? 1.0 : CP_PULSE_GAIN);
      if (dn_on || dn_tail) net = net - down * (dn_kick ? 1.0 : CP_PULSE_GAIN);
    end
    icp = net;
  end

endmodule


// One side of the pump: it keeps conducting CP_TAIL after its input falls, as the transistor pump
// does in the charge runs, and hold cuts the tail. `kicked` tells a kick from a PFD pulse.
module cp_side (
  input  logic on,
  input  logic kick,
  input  logic hold,
  output logic tail,
  output logic kicked
);
  import varclk_params::*;

  int   edge_id = 0;
  logic was = 1'b0;

  initial begin
    tail   = 1'b0;
    kicked = 1'b0;
  end

  always @(posedge on or negedge on or posedge hold) begin
    automatic int id = ++edge_id;
    if (on && !was) kicked = kick;
    tail = 1'b0;
    if (!on && was && !hold) begin
      tail = 1'b1;
      `AFTER_IF(CP_TAIL, tail, 1'b0, id == edge_id)
    end
    was = on;
  end

endmodule
