// ----------------------------------------------------------------------
// varclk_meter.sv: REF/4 side of the div_clk count window
// ----------------------------------------------------------------------
module varclk_meter #(
  parameter int STOP_TICKS = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [10:0] ticks,
  input  logic        ref_lost,
  input  logic [15:0] count,
  input  logic [7:0]  longest,
  output logic        count_en,
  output logic        done,
  output logic        valid,
  output logic [15:0] value
);

  logic [10:0] timer;
  logic [10:0] length;
  logic        closing;
  logic        pending;
  logic        lost_seen;
  logic        gap;

  // A beat interval more than twice the window's mean (2*count/length) marks a REF gap
  assign gap = 19'(longest) * 19'(length) > {1'b0, count, 2'b00};

  // The count is read STOP_TICKS after the enable falls, so the div_clk side has stopped and the
  // bus is static when it crosses. A window that saw ref_lost, or a REF gap, is returned as not
  // valid. A start that comes while a window is still open first closes it for STOP_TICKS, so
  // that the div_clk side sees the enable fall and restarts its count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_en  <= 1'b0;
      closing   <= 1'b0;
      pending   <= 1'b0;
      lost_seen <= 1'b0;
      timer     <= '0;
      length    <= '0;
      done      <= 1'b0;
      valid     <= 1'b0;
      value     <= '0;
    end else begin
      done <= 1'b0;
      if (start && (count_en || closing)) begin
        count_en <= 1'b0;
        closing  <= 1'b0;
        pending  <= 1'b1;
        length   <= ticks;
        timer    <= 11'(STOP_TICKS);
      end else if (start || (pending && timer == '0)) begin
        count_en  <= 1'b1;
        pending   <= 1'b0;
        lost_seen <= ref_lost;
        if (start) length <= ticks;
        timer     <= (start ? ticks : length) - 11'd1;
      end else if (pending) begin
        timer <= timer - 11'd1;
      end else if (count_en) begin
        lost_seen <= lost_seen | ref_lost;
        if (timer == '0) begin
          count_en <= 1'b0;
          closing  <= 1'b1;
          timer    <= 11'(STOP_TICKS);
        end else begin
          timer <= timer - 11'd1;
        end
      end else if (closing) begin
        lost_seen <= lost_seen | ref_lost;
        if (timer == '0) begin
          closing <= 1'b0;
          done    <= 1'b1;
          valid   <= !(lost_seen || ref_lost || gap);
          value   <= count;
        end else begin
          timer <= timer - 11'd1;
        end
      end
    end
  end

endmodule
