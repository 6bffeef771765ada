// ------------------------------------------------------------------
// varclk_plant.sv: real-number model of the varclk loop
// ------------------------------------------------------------------
`timescale 1fs/1fs

module varclk_plant #(
  parameter int CLOSE_CYCLES = 4,   // REF cycles after CLOSE before the injection check
  parameter bit FATAL = 1'b0        // stop at the first failed assertion
) (
  input  logic        ref_clk,
  input  logic [2:0]  band,
  input  logic [5:0]  gain,
  input  logic [5:0]  trim,
  input  logic        hold,
  input  logic [1:0]  preset,
  input  logic [1:0]  kick_req,
  input  logic        kick_fine,
  input  logic        div_rst_n,
  input  logic        inj_en,
  input  logic        align,
  output logic        late,
  output logic        inwin,
  output logic        miss,
  output logic        div_clk,
  output logic        clkout,
  output logic        sel,
  output logic        fb,
  output real         vc
);
  import varclk_params::*;

  // testbench hooks: a step added once to vc (then cleared), an extra leakage out of vc
  real vc_kick = 0.0;
  real leak_a = 0.0;

  real  iline, icp_ref, icp;
  logic selr, refr, fbd, tap1, tap4;
  logic up, dn, kick_up, kick_dn;

  // blocks, wired as the top
  vi    u_vi    (.vc(vc), .iline(iline));
  rbias u_rbias (.iline(iline), .icp_ref(icp_ref));
  line  u_line  (.ref_in(ref_clk), .sel(sel), .selr(selr), .band(band), .vc(vc),
                 .refr(refr), .fb(fb), .fbd(fbd), .tap1(tap1), .tap4(tap4));
  div8  u_div8  (.clk(tap1), .rst_n(div_rst_n), .inj_en(inj_en), .align(align), .fbd(fbd),
                 .ref_in(ref_clk), .sel(sel), .selr(selr), .div_clk(div_clk));
  pfd   u_pfd   (.ref_in(refr), .fb(fb), .sel(sel), .selr(selr), .kick_req(kick_req),
                 .kick_fine(kick_fine),
                 .up(up), .dn(dn), .late(late), .inwin(inwin), .miss(miss),
                 .kick_up(kick_up), .kick_dn(kick_dn));
  cp    u_cp    (.up(up), .dn(dn), .kick_up(kick_up), .kick_dn(kick_dn), .hold(hold),
                 .gain(gain), .trim(trim), .icp_ref(icp_ref), .vc(vc), .icp(icp));
  lf    u_lf    (.icp(icp), .preset(preset), .leak(leak_a), .step(vc_kick), .vc(vc));
  obuf  u_obuf  (.in(tap4), .out(clkout));

  always @(vc_kick) if (vc_kick != 0.0) vc_kick <= 0.0;

  // ---------------------------------------------------------------
  // Assertions
  // ---------------------------------------------------------------
  int  assertion_failures = 0;
  int  closed_cycles = 0;
  real ref_rise = -1.0;
  real ref_period = 0.0;

  function automatic void fail(string message);
    assertion_failures++;
    if (FATAL) $fatal(1, "%0t varclk_plant: %s", $realtime, message);
    else $display("%0t varclk_plant: ASSERTION %s", $realtime, message);
  endfunction

  // After CLOSE REF's rising edge lies inside sel in every cycle. A REF period off by more
  // than 20 % (REF stopped or changed by the testbench) disarms the check until the next CLOSE.
  always @(posedge ref_clk) begin
    automatic real now = $realtime / FS;
    automatic real period = now - ref_rise;
    if (ref_rise >= 0.0 && ref_period > 0.0
        && (period > 1.2 * ref_period || period < 0.8 * ref_period))
      closed_cycles = -1;
    if (ref_rise >= 0.0) ref_period = period;
    ref_rise = now;

    if (!(inj_en && !hold && !align && div_rst_n)) closed_cycles = 0;
    else if (closed_cycles >= 0) closed_cycles++;
    if (closed_cycles > CLOSE_CYCLES && !sel)
      fail($sformatf("REF rising edge outside sel, %0d cycles after CLOSE", closed_cycles));
  end

  // no X on the outputs once REF runs
  always @(posedge ref_clk)
    if ($isunknown({late, inwin, miss, div_clk, clkout, sel, fb}))
      fail("X on an output");

  always @(vc)
    if (!(vc >= 0.0 && vc <= VDD)) fail($sformatf("vc = %g V outside 0 to vdd", vc));

endmodule
