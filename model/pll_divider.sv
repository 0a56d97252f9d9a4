// =============================================================================
// pll_divider.sv: feedback divider by 7, 8 or 9
// =============================================================================
`timescale 1ps/1fs

module pll_divider (
  input  logic       clk,
  input  logic [1:0] nsel,
  input  logic       rst,
  input  logic       pfd_en,
  output logic       fb = 0
);

  localparam real PS     = 1e-12;
  localparam real SETTLE = 0.001;

  real delay;
  bit  configured;
  int  failures;

  int count;
  int ratio = 8;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $error("model divider: %s at %0.3f ns", message, $realtime / 1e3);
  endtask

  task automatic configure(input real delay_s);
    if (!(delay_s >= 0.0)) fail($sformatf("delay %g out of range", delay_s));
    delay = delay_s;
    configured = 1;
  endtask

  function automatic int ratio_of(input logic [1:0] code);
    case (code)
      2'b00:   return 7;
      2'b01:   return 8;
      2'b10:   return 9;
      default: return 0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // change rules
  // -------------------------------------------------------------------------
  always @(nsel)
    if ($realtime > 0) begin
      #(SETTLE);
      if (ratio_of(nsel) == 0) fail($sformatf("nsel %b is not a ratio", nsel));
      if (pfd_en !== 1'b0) fail("nsel changed with the PFD enabled");
    end

  always @(rst) if ($realtime > 0) begin
    #(SETTLE);
    if ($isunknown(rst)) fail("div_rst unknown");
  end

  // -------------------------------------------------------------------------
  // counter
  // -------------------------------------------------------------------------
  // The ratio is taken when a cycle opens, so a change lands at the next
  // feedback edge. The first edge after reset comes a whole cycle later.
  always @(posedge rst) begin
    count = 0;
    if (ratio_of(nsel) != 0) ratio = ratio_of(nsel);
    fb <= #(delay / PS) 1'b0;
  end

  always @(posedge clk) begin
    if (rst === 1'b0) begin
      if (!configured) fail("clocked before its parameters were loaded");
      count++;
      if (count == ratio) begin
        count = 0;
        if (ratio_of(nsel) != 0) ratio = ratio_of(nsel);
        fb <= #(delay / PS) 1'b1;
      end else if (count == ratio / 2)
        fb <= #(delay / PS) 1'b0;
    end
  end

  // Bench hook: the next clock edge opens a cycle.
  task automatic preload();
    count = ratio - 1;
  endtask

endmodule
