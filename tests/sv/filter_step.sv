// =============================================================================
// filter_step.sv: filter response to a known current sequence
// =============================================================================
`timescale 1ps/1fs

module filter_step;

  localparam real PS = 1e-12;

  real  current = 0.0;
  logic preset  = 0;
  logic sample  = 0;
  real  vd;
  logic strobe;
  real  tick;
  int   mode;
  real  scale;
  real  r3, c2, tau_p;

  pll_filter u_filter (.current(current), .preset(preset), .sample(sample), .vd(vd), .strobe(strobe));

  // An uneven sample clock, so that the result cannot depend on where the
  // state happens to be advanced.
  initial begin
    tick = 37.0;
    forever begin
      #(tick) sample = ~sample;
      tick = tick > 60.0 ? 23.0 : tick + 3.7;
    end
  end

  initial begin
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!($value$plusargs("r3=%f", r3) && $value$plusargs("c2=%f", c2) && $value$plusargs("tau_p=%f", tau_p)))
      $fatal(1, "filter_step: +r3, +c2 and +tau_p are needed");
    u_filter.configure(r3, c2, tau_p, 0.398e-9, mode >= 2 ? -0.1 : -10.0, mode >= 2 ? 0.1 : 10.0);
    scale = mode == 2 ? 10.0 : 1.0;
    #1 preset = mode == 1;
    if (mode == 3) fork
      // held at the top rail for 500 ns, then driven back for 500 ns
      begin
        #999    current = 10e-6;
        #500000 current = -10e-6;
      end
      begin
        #999;
        repeat (500) #2000 $display("vd %.6e %.12e", $realtime * PS, u_filter.value_now());
      end
    join
    else fork
      begin
        #999    current = 10e-6 * scale;
        #500    current = 0.0;
        #2500   current = -7e-6 * scale;
        #26000  current = 0.0;
      end
      begin
        #499;
        repeat (120) #500 $display("vd %.6e %.12e", $realtime * PS, u_filter.value_now());
      end
    join
    $finish;
  end

endmodule
