// ------------------------------------------------------------------
// line.sv: injection mux, starved ring and its replicas
// ------------------------------------------------------------------
`timescale 1fs/1fs

module line (
  input  logic       ref_in,
  input  logic       sel,
  input  logic       selr,
  input  logic [2:0] band,
  input  real        vc,
  output logic       refr,
  output logic       fb,
  output logic       fbd,
  output logic       tap1,
  output logic       tap4
);
  import varclk_params::*;

  // The ring is kept as its edges. Every delay is a share of the half period the table gives
  // at the vc and band of the moment the edge starts.
  logic n0 = 1'b0;
  logic n5 = 1'b1;
  logic mux;
  event start;

  // A change undone within one gate delay never leaves that gate, as in a real ring: pulse
  // rejection at the mux output and at the first starved stage.
  bit  mux_dropped [int];
  bit  n0_dropped [int];
  int  mux_event = 0;
  int  n0_event = 0;
  real mux_due = -1.0;
  logic mux_next = 1'b0;
  real n0_time = -1.0;
  logic n0_next = 1'b0;

  initial begin
    refr = 1'b0;
    fb   = 1'b1;
    fbd  = 1'b1;
    tap1 = 1'b0;
    tap4 = 1'b1;
    #1 -> start;
  end

  function automatic real half_period();
    return 0.5 / line_frequency(vc, band);
  endfunction

  // mux: REF (gated by selr) inside sel, the ring's own edge outside
  assign mux = sel ? (ref_in & selr) : n5;

  always @(mux or start) begin
    automatic real now = $realtime / FS;
    automatic real delay = (sel ? MUX_REF_SHARE : MUX_RING_SHARE) * half_period();
    automatic int id;
    if (now < mux_due) begin
      if (mux != mux_next) begin
        mux_dropped[mux_event] = 1'b1;
        mux_due = -1.0;
      end
    end else if (mux != n0) begin
      mux_event++;
      id = mux_event;
      mux_due = now + delay;
      mux_next = mux;
      `AFTER_IF(delay, n0, mux, !mux_dropped.exists(id))
    end
  end

  // five starved inverters and the taps
  always @(n0) begin
    automatic real now = $realtime / FS;
    automatic real half = half_period();
    automatic int id;
    if (n0 != n0_next) begin
      if (now - n0_time < (1.0 - MUX_RING_SHARE) * half / 5.0) begin
        n0_dropped[n0_event] = 1'b1;
        n0_time = -1.0;
      end else begin
        n0_event++;
        id = n0_event;
        n0_time = now;
        `AFTER_IF((1.0 - MUX_RING_SHARE) * half, n5, ~n0, !n0_dropped.exists(id))
        `AFTER_IF(TAP1_SHARE * half, tap1, n0, !n0_dropped.exists(id))
        `AFTER_IF(TAP4_SHARE * half, tap4, ~n0, !n0_dropped.exists(id))
      end
      n0_next = n0;
    end
  end

  // replicas of the mux paths into the PFD, and fbd
  always @(n5) begin
    automatic real half = half_period();
    `AFTER(MUX_RING_SHARE * half + REPLICA_BUFFER_DELAY + REPLICA_SKEW, fb, n5)
    `AFTER(FBD_SHARE * half, fbd, n5)
  end

  always @(ref_in) begin
    automatic real half = half_period();
    `AFTER(MUX_REF_SHARE * half + REPLICA_BUFFER_DELAY, refr, ref_in)
  end

endmodule
