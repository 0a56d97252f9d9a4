// =============================================================================
// ref_clock.sv: reference clock with stop, return and steps
// =============================================================================
`timescale 1ps/1fs

module ref_clock #(
  parameter real period     = 2.5e-9,
  parameter real first_edge = 1.25e-9
) (
  output logic clk
);

  localparam real PS = 1e-12;

  real period_now = period;
  real edge_time  = first_edge;
  real shift      = 0.0;
  bit  stopped    = 0;
  int  edges;

  // -------------------------------------------------------------------------
  // bench controls
  // -------------------------------------------------------------------------
  // Every control takes effect at the next rising edge. After restart() the
  // edges come back on the time line they would have kept.
  task automatic stop();
    stopped = 1;
  endtask

  task automatic restart();
    stopped = 0;
  endtask

  task automatic set_frequency(input real hertz);
    period_now = 1.0 / hertz;
  endtask

  task automatic step_phase(input real seconds);
    shift += seconds;
  endtask

  function automatic real next_edge();
    return edge_time;
  endfunction

  // -------------------------------------------------------------------------
  // edges
  // -------------------------------------------------------------------------
  initial begin
    clk = 0;
    forever begin
      #((edge_time - $realtime * PS) / PS);
      if (!stopped) begin
        clk = 1;
        edges++;
      end
      #(period_now / 2.0 / PS);
      clk = 0;
      edge_time = edge_time + period_now + shift;
      shift = 0.0;
    end
  end

endmodule
