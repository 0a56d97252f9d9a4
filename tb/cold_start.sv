// =============================================================================
// cold_start.sv: loop model from reset through the real logic
// =============================================================================
`timescale 1ps/1fs

`ifndef STATUS_STATE
`define STATUS_STATE 4:0
`endif

module cold_start;

  localparam real         PS           = 1e-12;
  localparam real         PCLK_PERIOD  = 10e-9;
  localparam real         PRESET_DONE  = 10e-9;
  localparam real         RESET_DONE   = 40e-9;
  localparam logic [3:0]  RATE         = 4'h2;
  localparam logic [3:0]  STATUS       = 4'h4;

  logic        rst_n;
  logic        presetn;
  logic        pclk    = 0;
  logic        psel    = 0;
  logic        penable = 0;
  logic        pwrite  = 0;
  logic [3:0]  paddr   = 0;
  logic [15:0] pwdata  = 0;
  logic [15:0] prdata;
  logic        pready, pslverr, locked, cal_fail, fb_clk, ref_clk;
  logic [15:0] status  = 0;
  logic [7:0]  state;

  int    cycles;
  int    nsel;
  string log_file;
  real   locked_at = -1.0;

  `include "apb_tasks.svh"

  // -------------------------------------------------------------------------
  // loop and reference
  // -------------------------------------------------------------------------
  ref_clock u_ref (.clk(ref_clk));

  pll_model dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .pclk     (pclk),
    .presetn  (presetn),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .locked   (locked),
    .cal_fail (cal_fail),
    .fb_clk   (fb_clk)
  );

  assign state = status[`STATUS_STATE];

  cycle_log u_log (
    .ref_clk  (ref_clk),
    .fb_clk   (dut.fb),
    .vd       (dut.vd),
    .band     (dut.band),
    .icp      (dut.icp),
    .state    (state),
    .lock     (locked),
    .cal_fail (cal_fail)
  );

  always #(PCLK_PERIOD / 2.0 / PS) pclk = ~pclk;

  always @(posedge locked) locked_at = $realtime * PS;
  always @(negedge locked) locked_at = -1.0;

  // -------------------------------------------------------------------------
  // run
  // -------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cold_start: no +cycles=N given");
    if (!$value$plusargs("nsel=%d", nsel)) nsel = 1;
    if (nsel < 0 || nsel > 2) $fatal(1, "cold_start: +nsel=%0d is not 0, 1 or 2", nsel);
    if (!$value$plusargs("log=%s", log_file)) log_file = "cold_start.log";

    // Both resets fall at 1 ps so that the logic's asynchronous resets see
    // an edge.
    #1;
    rst_n   = 0;
    presetn = 0;
    wait (dut.ready);
    u_log.open(log_file, cycles);

    // The rate is written while the loop is still in reset, so the first
    // search already runs at the requested ratio.
    #(PRESET_DONE / PS);
    presetn = 1;
    apb_write(RATE, 16'(nsel));
    #((RESET_DONE - $realtime * PS) / PS);
    rst_n = 1;

    fork
      forever apb_read(STATUS, status);
    join_none

    wait (u_log.written == cycles);
    if (dut.nsel !== 2'(nsel)) $error("cold_start: nsel reads %b, %0d requested", dut.nsel, nsel);
    finish();
  end

  task automatic finish();
    u_log.figure("lock_us",      u_log.lock_us());
    u_log.figure("locked_us",    locked_at < 0.0 ? 0.0 / 0.0 : locked_at * 1e6);
    u_log.figure("err_last_ps",  u_log.worst_error(100) / PS);
    u_log.figure("band",         dut.band);
    u_log.figure("icp",          dut.icp);
    u_log.figure("difference",   $signed(dut.u_ctrl.trim_difference));
    u_log.figure("vd_v",         dut.vd);
    u_log.figure("locked",       locked);
    u_log.figure("cal_fail",     cal_fail);
    u_log.figure("clipped_us",   dut.u_filter.clipped_time * 1e6);
    u_log.figure("assertions",   dut.assertions());
    u_log.figure("cycles",       u_log.written);
    u_log.close();
    $finish;
  endtask

endmodule
