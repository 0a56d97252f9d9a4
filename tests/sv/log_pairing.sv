// =============================================================================
// log_pairing.sv: cycle log pairing and lock time on set offsets
// =============================================================================
`timescale 1ps/1fs

module log_pairing;

  localparam real PS = 1e-12;

  logic  ref_clk;
  logic  fb_clk = 0;
  real   vd = 0.0;
  int    missing;
  bit    swap;
  string file;

  ref_clock u_ref (.clk(ref_clk));

  cycle_log u_log (.ref_clk(ref_clk), .fb_clk(fb_clk), .vd(vd), .band(4'd4), .icp(5'd16),
                   .state(8'd3), .lock(1'b0), .cal_fail(1'b0));

  // feedback offset of each cycle, s
  function automatic real offset(input int cycle);
    if (cycle < 10) return 100e-12;
    if (cycle < 20) return -60e-12;
    if (cycle < 30) return 25e-12;
    if (cycle < 40) return 15e-12;
    return (cycle < 45) != swap ? -19e-12 : 12e-12;
  endfunction

  initial begin
    if (!$value$plusargs("missing=%d", missing)) missing = -1;
    swap = $test$plusargs("swap");
    if (!$value$plusargs("log=%s", file)) $fatal(1, "no +log");
    u_log.open(file, 50);
    for (int cycle = 0; cycle < 50; cycle++) begin
      #((u_ref.first_edge + 2.5e-9 * cycle + offset(cycle) - $realtime * PS) / PS);
      if (cycle != missing) fb_clk = 1;
      #(1000) fb_clk = 0;
    end
    wait (u_log.written == 50);
    u_log.figure("lock_us", u_log.lock_us());
    u_log.figure("err_last_ps", u_log.worst_error(10) / PS);
    u_log.close();
    $finish;
  end

endmodule
