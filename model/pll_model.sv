// =============================================================================
// pll_model.sv: real-number loop around the pll_ctrl logic
// =============================================================================
`timescale 1ps/1fs

module pll_model #(
  parameter real fb_tree_delay = 0.0,
  parameter real dn_delay      = 0.0,
  parameter bit  start_ring    = 1
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        locked,
  output logic        cal_fail,
  output logic        fb_clk
);

  localparam real PS = 1e-12;

  // -------------------------------------------------------------------------
  // nets
  // -------------------------------------------------------------------------
  logic       bias_en, bias_ok, pfd_en, preset, hold, fup, fdn, div_rst;
  logic [3:0] band;
  logic [4:0] icp;
  logic [1:0] nsel;
  logic       up, dn, wide;
  logic       fb;
  logic       fb_tree = 0;
  logic       dn_late = 0;
  logic       ring_clk, vd_strobe;
  real        current, vd;

  bit         ready;
  string      params_file;

  assign fb_clk = fb;

  // -------------------------------------------------------------------------
  // blocks
  // -------------------------------------------------------------------------
  pll_params u_params ();

  pll_ctrl u_ctrl (
    .rst_n    (rst_n),
    .ref_clk  (ref_clk),
    .fb_clk   (fb_tree),
    .wide     (wide),
    .dn       (dn_late),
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
    .bias_en  (bias_en),
    .pfd_en   (pfd_en),
    .preset   (preset),
    .hold     (hold),
    .fup      (fup),
    .fdn      (fdn),
    .div_rst  (div_rst),
    .band     (band),
    .icp      (icp),
    .nsel     (nsel),
    .locked   (locked),
    .cal_fail (cal_fail)
  );

  pll_bias u_bias (.en(bias_en), .ok(bias_ok));

  pll_pfd u_pfd (
    .ref_clk (ref_clk),
    .fb_clk  (fb),
    .en      (pfd_en),
    .up      (up),
    .dn      (dn),
    .wide    (wide)
  );

  pll_pump u_pump (
    .up      (up),
    .dn      (dn),
    .hold    (hold),
    .fup     (fup),
    .fdn     (fdn),
    .icp     (icp),
    .bias_ok (bias_ok),
    .current (current)
  );

  pll_filter u_filter (
    .current (current),
    .preset  (preset),
    .sample  (ring_clk),
    .vd      (vd),
    .strobe  (vd_strobe)
  );

  pll_ring u_ring (
    .vd        (vd),
    .vd_strobe (vd_strobe),
    .band      (band),
    .clk       (ring_clk)
  );

  pll_divider u_divider (
    .clk    (ring_clk),
    .nsel   (nsel),
    .rst    (div_rst),
    .pfd_en (pfd_en),
    .fb     (fb)
  );

  // -------------------------------------------------------------------------
  // clock tree and DN path into the logic
  // -------------------------------------------------------------------------
  always @(fb) fb_tree <= #(fb_tree_delay / PS) fb;
  always @(dn) dn_late <= #(dn_delay / PS) dn;

  // -------------------------------------------------------------------------
  // parameters
  // -------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: no +params=FILE given");
    u_params.load(params_file);
    if (u_params.get("filter.vd_max") > u_params.get("vdd") || u_params.get("filter.vd_min") < -u_params.get("vdd"))
      $fatal(1, "model: control swing %g..%g V beyond the supply %g V", u_params.get("filter.vd_min"),
             u_params.get("filter.vd_max"), u_params.get("vdd"));

    u_pfd.configure(u_params.get("pfd.reset_delay"), u_params.get("pfd.wide_early"),
                    u_params.get("pfd.wide_late"));
    u_pump.configure(u_params.get("pump.iunit_up"), u_params.get("pump.iunit_dn"),
                     u_params.get("pump.offset_up"), u_params.get("pump.offset_dn"),
                     u_params.get("pump.ton"));
    u_filter.configure(u_params.get("filter.r3"), u_params.get("filter.c2"),
                       u_params.get("filter.tau_p"), u_params.get("filter.tau_o"),
                       u_params.get("filter.vd_min"), u_params.get("filter.vd_max"));
    u_divider.configure(u_params.get("divider.delay"));
    u_bias.configure(u_params.get("bias.settle"));
    for (int k = 0; k < u_params.rows; k++)
      u_ring.add_row(u_params.row_band[k], u_params.row_vd[k], u_params.row_freq[k]);
    u_ring.finish();

    ready = 1;
    if (start_ring) u_ring.start(0.5 / u_ring.curve(0, 0.0));
  end

  function automatic int assertions();
    return u_pfd.failures + u_pump.failures + u_filter.failures + u_ring.failures
         + u_ring.range_failures + u_divider.failures + u_bias.failures;
  endfunction

endmodule
