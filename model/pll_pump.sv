// =============================================================================
// pll_pump.sv: differential charge pump with trim force and hold
// =============================================================================
`timescale 1ps/1fs

module pll_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       fup,
  input  logic       fdn,
  input  logic [4:0] icp,
  input  logic       bias_ok,
  output real        current = 0.0
);

  localparam real PS     = 1e-12;
  localparam real SETTLE = 0.001;

  real iunit_up;
  real iunit_dn;
  real offset_up;
  real offset_dn;
  real ton;
  bit  configured;
  int  failures;

  // Fault hook: stuck[0] holds the UP source on and stuck[1] the DN sink on,
  // whatever hold and the detector ask for.
  logic [1:0] stuck = 2'b00;

  logic up_on = 0;
  logic dn_on = 0;
  int   up_pulse, up_edge;
  int   dn_pulse, dn_edge;
  bit   source, sink;
  real  code;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $error("model pump: %s at %0.3f ns", message, $realtime / 1e3);
  endtask

  // Each side's current is the fitted line through the codes, code x iunit
  // plus offset, so code 1 must still give a current of the right sign.
  task automatic configure(input real up_a, input real dn_a, input real up_offset_a,
                           input real dn_offset_a, input real ton_s);
    if (!(up_a > 0.0 && dn_a > 0.0 && up_a + up_offset_a > 0.0 && dn_a + dn_offset_a > 0.0 && ton_s >= 0.0))
      fail($sformatf("parameters out of range: up %g, dn %g, offsets %g and %g, ton %g",
                     up_a, dn_a, up_offset_a, dn_offset_a, ton_s));
    iunit_up   = up_a;
    iunit_dn   = dn_a;
    offset_up  = up_offset_a;
    offset_dn  = dn_offset_a;
    ton        = ton_s;
    configured = 1;
  endtask

  // -------------------------------------------------------------------------
  // switch turn-on
  // -------------------------------------------------------------------------
  // A switch conducts only once its pulse has lasted ton, so shorter pulses
  // deliver no charge. This is the dead zone of the detector and pump.
  always @(posedge up) begin
    up_edge = ++up_pulse;
    #(ton / PS);
    if (up && up_edge == up_pulse) up_on = 1;
  end
  always @(negedge up) begin
    up_pulse++;
    up_on = 0;
  end

  always @(posedge dn) begin
    dn_edge = ++dn_pulse;
    #(ton / PS);
    if (dn && dn_edge == dn_pulse) dn_on = 1;
  end
  always @(negedge dn) begin
    dn_pulse++;
    dn_on = 0;
  end

  // Inputs are checked 1 fs after they change, because the logic's reset
  // passes through unknown values within its own time step.
  always @(hold or fup or fdn or bias_ok or stuck or icp) if ($realtime > 0) begin
    #(SETTLE);
    if (^{hold, fup, fdn, bias_ok, stuck} === 1'bx) fail("control input unknown");
    if ($isunknown(icp)) fail("icp code unknown");
    if (fup === 1'b1 && fdn === 1'b1) fail("fup and fdn both asserted");
  end

  // -------------------------------------------------------------------------
  // output current
  // -------------------------------------------------------------------------
  always @(up_on or dn_on or hold or fup or fdn or icp or bias_ok or stuck) begin
    source = 0;
    sink   = 0;
    code   = 0.0;

    if (!$isunknown(icp)) code = icp;

    if (hold === 1'b0) begin
      source = up_on | (fup === 1'b1);
      sink   = dn_on | (fdn === 1'b1);
    end
    if ((source || sink) && !configured) fail("driven before its parameters were loaded");
    if ((source || sink) && bias_ok !== 1'b1) begin
      fail("driven before the bias settled");
      source = 0;
      sink   = 0;
    end

    source |= stuck[0];
    sink   |= stuck[1];
    if (code > 0.0)
      current = (source ? code * iunit_up + offset_up : 0.0) - (sink ? code * iunit_dn + offset_dn : 0.0);
    else
      current = 0.0;
  end

endmodule
