// ------------------------------------------------------------------
// div8.sv: select counter, window one-shot and ALIGN
// ------------------------------------------------------------------
`timescale 1fs/1fs

module div8 (
  input  logic clk,
  input  logic rst_n,
  input  logic inj_en,
  input  logic align,
  input  logic fbd,
  input  logic ref_in,
  output logic sel,
  output logic selr,
  output logic div_clk
);
  import varclk_params::*;

  logic [2:0] count = 3'd0;
  logic inj_q = 1'b0;
  logic align_seen = 1'b0;
  logic align_gate = 1'b0;
  logic held = 1'b0;
  logic window = 1'b0;
  logic clk_last = 1'b0;
  logic fbd_last = 1'b1;
  logic sel_last = 1'b0;
  logic ref_low = 1'b0;

  initial div_clk = 1'b0;

  // align reaches sel through one gate
  always @(posedge align or negedge align) `AFTER(DIV8_OPEN_DELAY, align_gate, align)

  // counter, window and ALIGN hold
  always @(clk or fbd or rst_n or align_gate) begin
    automatic logic [2:0] next = count;

    if (!rst_n) window = 1'b0;
    if (align_gate) held = 1'b1;

    // tap1 rise: count, retime inj_en, close the window, release ALIGN
    if (clk && !clk_last) begin
      inj_q = inj_en;
      if (!rst_n) begin
        next = 3'd0;
        if (!align_gate) held = 1'b0;
      end else if (held) begin
        next = 3'd0;
        if (!align_gate && !align_seen) `AFTER(DIV8_RELEASE_DELAY, held, 1'b0)
      end else begin
        next = count + 3'd1;
      end
      count = next;
      if (window) `AFTER(DIV8_CLOSE_DELAY, window, 1'b0)
      `AFTER(DIV8_CLOCK_DELAY, div_clk, next[2])
    end

    // tap1 fall: the window opens in the count's 8th cycle
    if (!clk && clk_last) begin
      align_seen = align;
      if (rst_n && !held && inj_q && count == 3'd7)
        `AFTER(DIV8_OPEN_DELAY, window, 1'b1)
    end

    // fbd closes a window that REF left open
    if (fbd && !fbd_last && window) `AFTER(DIV8_CLOSE_DELAY, window, 1'b0)

    clk_last = clk;
    fbd_last = fbd;
  end

  assign sel = rst_n & (held | window);

  // selr: REF seen low at sel's rise, or in ALIGN REF's first low phase after it
  always @(sel or ref_in) begin
    if (sel && !sel_last) ref_low = ~ref_in;
    else if (!sel) ref_low = 1'b0;
    else if (held && !ref_in) ref_low = 1'b1;
    sel_last = sel;
  end

  assign selr = sel & ref_low;

endmodule
