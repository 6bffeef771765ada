// ----------------------------------------------------------------------
// varclk_refmon.sv: div_clk domain counter and loss-of-reference monitor
// ----------------------------------------------------------------------
module varclk_refmon #(
  parameter int WATCHDOG = 32,
  parameter int INJ_AGE  = 4
) (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        miss,
  input  logic        count_en,
  input  logic        inj_en,
  input  logic        lost_clear,
  input  logic        ref_tick,
  output logic [15:0] count,
  output logic [7:0]  longest,
  output logic        ref_lost
);

  logic en_s, inj_s, clear_s, tick_s;

  // synchronisers into div_clk
  varclk_sync u_en    (.clk(div_clk), .rst_n(rst_n), .d(count_en),   .q(en_s));
  varclk_sync u_inj   (.clk(div_clk), .rst_n(rst_n), .d(inj_en),     .q(inj_s));
  varclk_sync u_clear (.clk(div_clk), .rst_n(rst_n), .d(lost_clear), .q(clear_s));
  varclk_sync u_tick  (.clk(div_clk), .rst_n(rst_n), .d(ref_tick),   .q(tick_s));

  // window count
  logic en_d;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_d  <= 1'b0;
      count <= '0;
    end else begin
      en_d <= en_s;
      if (en_s && !en_d)
        count <= 16'd1;
      else if (en_s && count != 16'hffff)
        count <= count + 16'd1;
    end
  end

  // Misses, qualified once the first windows after inj_en have closed. miss comes from the ring's
  // own window, which closes near div_clk's fall, so it is sampled without a synchroniser on the
  // rising edge half a div_clk period later. The second miss in a row then acts before the next
  // window opens.
  logic [2:0] inj_age;
  logic       qualified;
  logic       miss_prev;
  logic       two_misses;

  assign qualified = inj_age == 3'(INJ_AGE);

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      inj_age   <= '0;
      miss_prev <= 1'b0;
    end else begin
      if (!inj_s)
        inj_age <= '0;
      else if (!qualified)
        inj_age <= inj_age + 3'd1;
      miss_prev <= miss && qualified;
    end
  end

  assign two_misses = miss && miss_prev && qualified;

  // watchdog on a REF/16 beat, slow enough for the slowest div_clk of band search to sample
  logic       tick_d;
  logic [5:0] quiet;
  logic       starved;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_d <= 1'b0;
      quiet  <= '0;
    end else begin
      tick_d <= tick_s;
      if (tick_s != tick_d)
        quiet <= '0;
      else if (quiet != 6'(WATCHDOG))
        quiet <= quiet + 6'd1;
    end
  end

  assign starved = quiet == 6'(WATCHDOG);

  // longest beat interval of the window, in div_clk cycles: a REF gap shorter than the watchdog
  // stretches one interval, so the REF/4 side can discard the count
  logic [7:0] interval;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      interval <= '0;
      longest  <= '0;
    end else begin
      if (tick_s != tick_d)
        interval <= '0;
      else if (interval != 8'hff)
        interval <= interval + 8'd1;
      if (en_s && !en_d)
        longest <= '0;
      else if (en_s && interval >= longest && interval != 8'hff)
        longest <= interval + 8'd1;
    end
  end

  // sticky loss of reference; a new loss wins over the clear
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      ref_lost <= 1'b0;
    else if (two_misses || starved)
      ref_lost <= 1'b1;
    else if (clear_s)
      ref_lost <= 1'b0;
  end

endmodule
