// =============================================================================
// pll_bias.sv: bias cell settling after enable
// =============================================================================
`timescale 1ps/1fs

module pll_bias (
  input  logic en,
  output logic ok = 0
);

  localparam real PS     = 1e-12;
  localparam real SETTLE = 0.001;

  real settle;
  bit  configured;
  int  failures;
  int  enable_count;
  int  enable;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $error("model bias: %s at %0.3f ns", message, $realtime / 1e3);
  endtask

  task automatic configure(input real settle_s);
    if (!(settle_s >= 0.0)) fail($sformatf("settling time %g out of range", settle_s));
    settle = settle_s;
    configured = 1;
  endtask

  // Inputs are checked 1 fs after they change, because the logic's reset
  // passes through unknown values within its own time step.
  always @(en) if ($realtime > 0) begin
    #(SETTLE);
    if ($isunknown(en)) fail("en unknown");
  end

  always @(posedge en) begin
    enable = ++enable_count;
    if (!configured) fail("enabled before its parameters were loaded");
    #(settle / PS);
    if (en === 1'b1 && enable == enable_count) ok = 1;
  end

  always @(negedge en) begin
    enable_count++;
    ok = 0;
  end

  // Bench hook for runs that start in lock.
  task automatic settle_now();
    ok = 1;
  endtask

endmodule
