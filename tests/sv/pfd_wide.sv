// =============================================================================
// pfd_wide.sv: wide flag and overlap at a set feedback offset
// =============================================================================
`timescale 1ps/1fs

module pfd_wide;

  localparam real PS = 1e-12;

  logic ref_clk = 0;
  logic fb_clk  = 0;
  logic en      = 0;
  logic up, dn, wide;
  real  offset, reset_delay, early, late;
  real  up_rise, up_width;
  int   wide_cycles;

  pll_pfd u_pfd (.ref_clk(ref_clk), .fb_clk(fb_clk), .en(en), .up(up), .dn(dn), .wide(wide));

  always @(posedge up) up_rise = $realtime * PS;
  always @(negedge up) up_width = $realtime * PS - up_rise;

  initial begin
    if (!$value$plusargs("offset=%f", offset))      $fatal(1, "no +offset");
    if (!$value$plusargs("reset=%f", reset_delay))  reset_delay = 40e-12;
    if (!$value$plusargs("early=%f", early))        early = 30e-12;
    if (!$value$plusargs("late=%f", late))          late = 30e-12;
    u_pfd.configure(reset_delay, early, late);
    en = 1;
    fork
      repeat (20) begin
        #(1250) ref_clk = 1;
        #(1250) ref_clk = 0;
      end
      if (!$test$plusargs("nofb")) begin
        #(1250 + offset / PS);
        repeat (20) begin
          fb_clk = 1;
          #(1250) fb_clk = 0;
          #(1250);
        end
      end
      repeat (20) @(negedge ref_clk) wide_cycles += wide;
    join
    $display("wide %0d", wide_cycles);
    $display("up_width %.6e", up_width);
    $display("overlap %.6e", u_pfd.overlap_max);
    $finish;
  end

endmodule
