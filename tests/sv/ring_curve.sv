// =============================================================================
// ring_curve.sv: ring tuning curve and edge spacing
// =============================================================================
`timescale 1ps/1fs

module ring_curve;

  localparam real PS = 1e-12;

  real  vd = 0.0;
  logic strobe = 0;
  logic [3:0] band = 4;
  logic clk;
  real  sweep [13] = '{2.9128, 2.9329, 2.9701, 3.0285, 3.1066, 3.1965, 3.2888,
                       3.3770, 3.4579, 3.5309, 3.5961, 3.6541, 3.7058};
  real  first, last, probe;
  int   edges;

  pll_ring u_ring (.vd(vd), .vd_strobe(strobe), .band(band), .clk(clk));

  always @(clk) strobe = ~strobe;

  always @(posedge clk) begin
    if (edges == 0) first = $realtime * PS;
    last = $realtime * PS;
    edges++;
  end

  initial begin
    // rows given out of order, to exercise the sort
    for (int k = 12; k >= 0; k--) u_ring.add_row(4, -0.30 + 0.05 * k, sweep[k] * 1e9);
    for (int b = 0; b < 16; b++)
      if (b != 4) begin
        u_ring.add_row(b, -0.3, 2.0e9);
        u_ring.add_row(b, 0.3, 3.0e9);
      end
    u_ring.finish();

    for (int k = 0; k <= 48; k++) begin
      probe = -0.30 + 0.0125 * k;
      $display("curve %.6f %.12e", probe, u_ring.curve(4, probe));
    end

    if ($test$plusargs("outside")) $display("curve %.6f %.12e", 0.31, u_ring.curve(4, 0.31));

    vd = -0.047;
    u_ring.start(100e-12);
    wait (edges == 2001);
    $display("period %.12e %.12e", (last - first) / 2000.0, 1.0 / u_ring.curve(4, vd));
    $finish;
  end

endmodule
