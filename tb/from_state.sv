// =============================================================================
// from_state.sv: loop model started from a given operating point
// =============================================================================
`timescale 1ps/1fs

module from_state;

  localparam real PS = 1e-12;

  logic        ref_clk, locked, cal_fail, fb_clk, pready, pslverr;
  logic [15:0] prdata;

  int    cycles, nsel, band, icp;
  real   vd, phase, fstep;
  string log_file;

  // -------------------------------------------------------------------------
  // loop and reference
  // -------------------------------------------------------------------------
  ref_clock u_ref (.clk(ref_clk));

  // The logic is held in reset and the controls are forced, so it never
  // searches or trims during the run.
  pll_model #(.start_ring(0)) dut (
    .ref_clk  (ref_clk),
    .rst_n    (1'b0),
    .pclk     (1'b0),
    .presetn  (1'b0),
    .psel     (1'b0),
    .penable  (1'b0),
    .pwrite   (1'b0),
    .paddr    (4'h0),
    .pwdata   (16'h0),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .locked   (locked),
    .cal_fail (cal_fail),
    .fb_clk   (fb_clk)
  );

  cycle_log u_log (
    .ref_clk  (ref_clk),
    .fb_clk   (dut.fb),
    .vd       (dut.vd),
    .band     (dut.band),
    .icp      (dut.icp),
    .state    (8'h00),
    .lock     (1'b0),
    .cal_fail (1'b0)
  );

  // -------------------------------------------------------------------------
  // run
  // -------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "from_state: no +cycles=N given");
    if (!$value$plusargs("nsel=%d", nsel))     $fatal(1, "from_state: no +nsel=0|1|2 given");
    if (!$value$plusargs("band=%d", band))     $fatal(1, "from_state: no +band=0..15 given");
    if (!$value$plusargs("icp=%d", icp))       $fatal(1, "from_state: no +icp=1..31 given");
    if (!$value$plusargs("vd=%f", vd))         $fatal(1, "from_state: no +vd=VOLTS given");
    if (!$value$plusargs("phase=%f", phase))   $fatal(1, "from_state: no +phase=SECONDS given");
    if (!$value$plusargs("log=%s", log_file)) log_file = "from_state.log";
    if (!$value$plusargs("fstep=%f", fstep))   fstep = 0.0;
    if (nsel < 0 || nsel > 2)   $fatal(1, "from_state: +nsel=%0d is not 0, 1 or 2", nsel);
    if (band < 0 || band > 15)  $fatal(1, "from_state: +band=%0d is not 0..15", band);
    if (icp < 1 || icp > 31)    $fatal(1, "from_state: +icp=%0d is not 1..31", icp);
    if (phase <= -u_ref.first_edge + 50e-12 || phase >= 1e-9)
      $fatal(1, "from_state: +phase=%g s is outside -1.2 ns..1 ns", phase);
    if (fstep <= -0.1 || fstep >= 0.1)
      $fatal(1, "from_state: +fstep=%g is outside -0.1..0.1", fstep);

    // The reference period is left alone at fstep = 0, so that a plain run
    // keeps exactly its old edges.
    if (fstep != 0.0) u_ref.set_frequency(1.0 / u_ref.period * (1.0 + fstep));

    // controls
    force dut.bias_en = 1'b1;
    force dut.pfd_en  = 1'b1;
    force dut.preset  = 1'b0;
    force dut.hold    = 1'b0;
    force dut.fup     = 1'b0;
    force dut.fdn     = 1'b0;
    force dut.div_rst = 1'b0;
    force dut.band    = 4'(band);
    force dut.icp     = 5'(icp);
    force dut.nsel    = 2'(nsel);

    wait (dut.ready);
    dut.u_bias.settle_now();
    dut.u_filter.set_vd(vd);

    // The next ring edge opens a divider cycle, timed so that the first
    // feedback edge lands at the requested phase.
    dut.u_divider.preload();
    dut.u_ring.start(u_ref.first_edge + phase - dut.u_divider.delay);

    u_log.open(log_file, cycles);
    wait (u_log.written == cycles);

    u_log.figure("lock_us",     u_log.lock_us());
    u_log.figure("err_last_ps", u_log.worst_error(cycles < 20 ? cycles : 20) / PS);
    u_log.figure("vd_v",        dut.vd);
    u_log.figure("clipped_us",  dut.u_filter.clipped_time * 1e6);
    u_log.figure("assertions",  dut.assertions());
    u_log.figure("cycles",      u_log.written);
    u_log.close();
    $finish;
  end

endmodule
