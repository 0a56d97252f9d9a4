// =============================================================================
// ctrl_fb_monitor.sv: fb counter, reference watchdog and missing-edge flop
// =============================================================================
module ctrl_fb_monitor #(
  parameter int COUNT_BITS = 12,
  parameter int WATCHDOG   = 4
) (
  input  logic                  fb_clk,
  input  logic                  rst_n,
  input  logic                  dn,
  input  logic [3:0]            ref_tick,
  input  logic                  arm,
  input  logic                  acknowledge,
  output logic [COUNT_BITS-1:0] count_gray,
  output logic                  lost,
  output logic                  missing
);

  logic                  fb_rst_n;
  logic [3:0]            tick_sync;
  logic [3:0]            tick_last;
  logic [3:0]            quiet;
  logic                  arm_sync;
  logic                  acknowledge_sync;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;

  ctrl_reset_sync u_reset_sync (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_n_sync (fb_rst_n)
  );

  // fb cycle counter
  // It is counted on the falling edge of fb, so that in lock the code is
  // steady at every reference edge and the lock windows read exact counts.
  assign count_next = count + 1'b1;

  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // reference watchdog
  ctrl_sync2 #(.WIDTH(4)) u_tick_sync (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .d     (ref_tick),
    .q     (tick_sync)
  );

  ctrl_sync2 #(.WIDTH(2)) u_control_sync (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .d     ({arm, acknowledge}),
    .q     ({arm_sync, acknowledge_sync})
  );

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      tick_last <= '0;
      quiet     <= '0;
      lost      <= 1'b0;
    end else begin
      tick_last <= tick_sync;

      if (tick_sync != tick_last)
        quiet <= '0;
      else if (quiet != 4'(WATCHDOG))
        quiet <= quiet + 1'b1;

      if (quiet == 4'(WATCHDOG))
        lost <= 1'b1;
      else if (acknowledge_sync)
        lost <= 1'b0;
    end

  // missing reference edge
  // DN is sampled on the falling edge of fb, where it is low in lock and
  // still high when a reference edge is missing. The rising edge would meet
  // the normal DN reset pulse once the fb tree delays the clock.
  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n)
      missing <= 1'b0;
    else if (!arm_sync)
      missing <= 1'b0;
    else if (dn)
      missing <= 1'b1;
    else if (acknowledge_sync)
      missing <= 1'b0;

endmodule
