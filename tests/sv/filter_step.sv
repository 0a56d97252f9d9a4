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
    u_filter.configure(12.6e3, 18.4e-12, 5.76e-9, 0.398e-9, mode == 2 ? -0.1 : -10.0, mode == 2 ? 0.1 : 10.0);
    scale = mode == 2 ? 10.0 : 1.0;
    #1 preset = mode == 1;
    fork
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
