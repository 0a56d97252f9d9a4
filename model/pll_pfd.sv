// =============================================================================
// pll_pfd.sv: tri-state phase-frequency detector with wide flag
// =============================================================================
`timescale 1ps/1fs

module pll_pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic en,
  output logic up   = 0,
  output logic dn   = 0,
  output logic wide = 0
);

  localparam real PS     = 1e-12;
  localparam real SETTLE = 0.001;

  real reset_delay;
  real wide_early;
  real wide_late;
  bit  configured;
  int  failures;

  bit  resetting;
  bit  early_hit;
  real overlap_start;
  real overlap_max;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $error("model pfd: %s at %0.3f ns", message, $realtime / 1e3);
  endtask

  task automatic configure(input real reset_delay_s, input real early_s, input real late_s);
    if (!(reset_delay_s > 0.0 && early_s > 0.0 && late_s > 0.0))
      fail($sformatf("parameters out of range: reset %g, early %g, late %g",
                     reset_delay_s, early_s, late_s));
    reset_delay = reset_delay_s;
    wide_early  = early_s;
    wide_late   = late_s;
    configured  = 1;
  endtask

  // -------------------------------------------------------------------------
  // input checks
  // -------------------------------------------------------------------------
  // Inputs are checked 1 fs after they change, because the logic's reset
  // passes through unknown values within its own time step.
  always @(ref_clk or fb_clk or en) if ($realtime > 0) begin
    #(SETTLE);
    if (^{ref_clk, fb_clk, en} === 1'bx) fail("input unknown");
    else if (en && !configured) fail("enabled before its parameters were loaded");
  end

  // -------------------------------------------------------------------------
  // phase and frequency detector
  // -------------------------------------------------------------------------
  always @(posedge ref_clk) if (en === 1'b1 && !resetting) up = 1;
  always @(posedge fb_clk)  if (en === 1'b1 && !resetting) dn = 1;

  always @(up or dn)
    if (up && dn && !resetting) begin
      resetting = 1;
      #(reset_delay / PS);
      up = 0;
      dn = 0;
      resetting = 0;
    end

  // Disabling holds the flops in reset, so a pulse in flight is cut short.
  always @(en)
    if (en !== 1'b1) begin
      up = 0;
      dn = 0;
    end

  // -------------------------------------------------------------------------
  // wide flag
  // -------------------------------------------------------------------------
  // UP is sampled after the delayed reference edge and DN after the delayed
  // feedback edge, as the transistor detector does. A missing feedback edge
  // leaves UP high and so raises wide, which no phase comparison would give.
  always @(posedge fb_clk) begin
    #((reset_delay + wide_early) / PS);
    if (dn) early_hit = 1;
  end

  always @(posedge ref_clk) begin
    #((reset_delay + wide_late) / PS);
    wide = up | early_hit;
    early_hit = 0;
  end

  // -------------------------------------------------------------------------
  // overlap check
  // -------------------------------------------------------------------------
  always @(posedge (up & dn)) overlap_start = $realtime * PS;

  always @(negedge (up & dn)) begin
    if ($realtime * PS - overlap_start > overlap_max) overlap_max = $realtime * PS - overlap_start;
    if ($realtime * PS - overlap_start > reset_delay + 1e-15)
      fail($sformatf("UP and DN both high for %0.2f ps, reset delay %0.2f ps",
                     ($realtime * PS - overlap_start) / PS, reset_delay / PS));
  end

endmodule
