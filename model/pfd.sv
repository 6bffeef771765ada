// ------------------------------------------------------------------
// pfd.sv: gated tri-state PFD, arbiters and kick pulses
// ------------------------------------------------------------------
`timescale 1fs/1fs

module pfd (
  input  logic       ref_in,
  input  logic       fb,
  input  logic       sel,
  input  logic       selr,
  input  logic [1:0] kick_req,
  input  logic       kick_fine,
  output logic       up,
  output logic       dn,
  output logic       late,
  output logic       inwin,
  output logic       miss,
  output logic       kick_up,
  output logic       kick_dn
);
  import varclk_params::*;

  logic ref_gated, fb_gated;
  logic ref_last = 1'b0, fb_last = 1'b0, sel_last = 1'b0, both_last = 1'b0;
  logic seen_ref = 1'b0, seen_fb = 1'b0;
  real  ref_time = 0.0, fb_time = 0.0;
  logic [1:0] request_last = 2'b00;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    late = 1'b0;
    inwin = 1'b0;
    miss = 1'b0;
    kick_up = 1'b0;
    kick_dn = 1'b0;
  end

  // identical gates: refr by selr, fb by sel
  assign ref_gated = ref_in & selr;
  assign fb_gated  = fb & sel;

  // flops, reset pulse, clear at sel's fall, arbiters sampled after it; PFD_DN_SKEW makes DN's
  // path that much slower than UP's (a mismatch sample's offset; negative: UP's slower)
  always @(ref_gated or fb_gated or sel or up or dn) begin
    automatic real now = $realtime / FS;
    automatic real skew;

    if (ref_gated && !ref_last) begin
      `AFTER(PFD_DELAY + (PFD_DN_SKEW < 0.0 ? -PFD_DN_SKEW : 0.0), up, 1'b1)
      if (!seen_ref) ref_time = now;
      seen_ref = 1'b1;
    end
    if (fb_gated && !fb_last) begin
      `AFTER(PFD_DELAY + (PFD_DN_SKEW > 0.0 ? PFD_DN_SKEW : 0.0), dn, 1'b1)
      if (!seen_fb) fb_time = now;
      seen_fb = 1'b1;
    end

    if (up && dn && !both_last) begin
      `AFTER(PFD_RESET, up, 1'b0)
      `AFTER(PFD_RESET, dn, 1'b0)
    end

    if (!sel && sel_last) begin
      `AFTER(PFD_DELAY, up, 1'b0)
      `AFTER(PFD_DELAY, dn, 1'b0)
      skew = fb_time - ref_time + PFD_LATE_OFFSET;
      miss = !seen_ref;
      `AFTER(PFD_ARBITER_DELAY, late, seen_ref && (!seen_fb || skew > 0.0))
      `AFTER(PFD_ARBITER_DELAY, inwin,
             seen_ref && seen_fb && skew < PFD_WINDOW && skew > -PFD_WINDOW)
      seen_ref = 1'b0;
      seen_fb = 1'b0;
    end

    ref_last = ref_gated;
    fb_last = fb_gated;
    sel_last = sel;
    both_last = up && dn;
  end

  // kicks: one pulse from a refr rise to the next on a request's rising edge, or a fine pulse
  // PFD_FINE_KICK long while kick_fine is high
  always @(posedge ref_in) begin
    automatic logic start_up = kick_req[1] && !request_last[1];
    automatic logic start_dn = kick_req[0] && !request_last[0];
    `AFTER(PFD_DELAY, kick_up, start_up)
    `AFTER(PFD_DELAY, kick_dn, start_dn)
    if (kick_fine && start_up) `AFTER(PFD_DELAY + PFD_FINE_KICK, kick_up, 1'b0)
    if (kick_fine && start_dn) `AFTER(PFD_DELAY + PFD_FINE_KICK, kick_dn, 1'b0)
    request_last = kick_req;
  end

endmodule
