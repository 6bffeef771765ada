// ----------------------------------------------------------------------
// varclk_reset_tb.sv: outputs known and safe under por_n, no clock
// ----------------------------------------------------------------------
`timescale 1ps/1ps
module varclk_reset_tb;

  logic        por_n, ref_clk, div_clk, miss, late, inwin, reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        clk_div4, hold, div_rst_n, inj_en, align, locked, kick_fine;
  logic [2:0]  band;
  logic [5:0]  gain, trim;
  logic [1:0]  preset, kick_req;
  int          errors;

  varclk_logic dut (.*);

  // every output known, and at its safe value
  task automatic check(input string when);
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1;
      if ($isunknown(reg_rdata)) begin
        $display("FAIL %s: reg_rdata at address %0d is %b", when, a, reg_rdata);
        errors++;
      end
    end
    if ($isunknown({clk_div4, band, gain, trim, hold, preset, kick_req, kick_fine, div_rst_n, inj_en,
                    align, locked})) begin
      $display("FAIL %s: unknown output clk_div4 %b band %b gain %b trim %b hold %b preset %b kick_req %b kick_fine %b div_rst_n %b inj_en %b align %b locked %b",
               when, clk_div4, band, gain, trim, hold, preset, kick_req, kick_fine, div_rst_n, inj_en, align, locked);
      errors++;
    end
    if (!(inj_en === 1'b0 && hold === 1'b1 && preset === 2'd2 && align === 1'b0
          && kick_req === 2'd0 && kick_fine === 1'b0 && div_rst_n === 1'b0 && locked === 1'b0
          && band === 3'd7 && gain === 6'd32 && trim === 6'd0)) begin
      $display("FAIL %s: not the safe state: inj_en %b hold %b preset %0d align %b kick_req %b div_rst_n %b locked %b band %0d gain %0d trim %0d",
               when, inj_en, hold, preset, align, kick_req, div_rst_n, locked, band, gain, trim);
      errors++;
    end
  endtask

  initial begin
    errors    = 0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    miss      = 1'bx;
    late      = 1'bx;
    inwin     = 1'bx;

    // power-up: reset asserted, no clock ever
    ref_clk = 1'b0;
    div_clk = 1'b0;
    por_n   = 1'bx;
    #1 por_n = 1'b0;
    #1000;
    check("power-up");

    // run the clocks with the sequencer started, then reset with the clocks stopped
    miss  = 1'b0;
    late  = 1'b0;
    inwin = 1'b1;
    por_n = 1'b1;
    fork
      repeat (400) begin #1000 ref_clk = ~ref_clk; end
      repeat (800) begin #500 div_clk = ~div_clk; end
      begin
        #40000;
        @(negedge clk_div4);
        reg_addr  = 4'd0;
        reg_wdata = 16'h0001;
        reg_we    = 1'b1;
        @(negedge clk_div4);
        reg_we    = 1'b0;
      end
    join
    ref_clk = 1'b1;
    div_clk = 1'b1;
    por_n   = 1'b0;
    #1000;
    check("reset after running");

    $display("reset checks: errors = %0d", errors);
    $finish;
  end

endmodule
