// =============================================================================
// pll_ring.sv: banded ring oscillator on measured tuning rows
// =============================================================================
`timescale 1ps/1fs

module pll_ring (
  input  real        vd,
  input  logic       vd_strobe,
  input  logic [3:0] band,
  output logic       clk = 0
);

  localparam real PS   = 1e-12;
  localparam int  ROWS = 32;

  // Fault and bench hook: fractional frequency offset on every band.
  real offset = 0.0;

  // -------------------------------------------------------------------------
  // tuning table, one block of ROWS entries a band
  // -------------------------------------------------------------------------
  int  count [16];
  real row_vd    [16 * ROWS];
  real row_freq  [16 * ROWS];
  real row_slope [16 * ROWS];
  bit  configured;
  int  failures;
  int  range_failures;

  logic [3:0] band_used = 0;
  real        frequency;
  real        next_edge;
  bit         running;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $error("model ring: %s at %0.3f ns", message, $realtime / 1e3);
  endtask

  task automatic add_row(input int b, input real v, input real f);
    int k, at;
    if (count[b] == ROWS) begin
      fail($sformatf("more than %0d rows in band %0d", ROWS, b));
      return;
    end

    // kept sorted by Vd
    at = count[b];
    for (k = count[b]; k > 0 && row_vd[b * ROWS + k - 1] > v; k--) begin
      row_vd[b * ROWS + k]   = row_vd[b * ROWS + k - 1];
      row_freq[b * ROWS + k] = row_freq[b * ROWS + k - 1];
      at = k - 1;
    end
    row_vd[b * ROWS + at]   = v;
    row_freq[b * ROWS + at] = f;
    count[b]++;
  endtask

  // -------------------------------------------------------------------------
  // monotone cubic slopes (Fritsch and Carlson)
  // -------------------------------------------------------------------------
  task automatic finish();
    int b, k, n, base;
    real h0, h1, d0, d1, w0, w1, m;

    for (b = 0; b < 16; b++) begin
      n = count[b];
      base = b * ROWS;
      if (n < 2) begin
        fail($sformatf("band %0d has %0d rows", b, n));
        continue;
      end
      for (k = 0; k + 1 < n; k++)
        if (!(row_freq[base + k + 1] > row_freq[base + k]))
          fail($sformatf("band %0d does not rise with Vd near %g V", b, row_vd[base + k]));

      if (n == 2) begin
        m = (row_freq[base + 1] - row_freq[base]) / (row_vd[base + 1] - row_vd[base]);
        row_slope[base] = m;
        row_slope[base + 1] = m;
        continue;
      end

      for (k = 1; k + 1 < n; k++) begin
        h0 = row_vd[base + k] - row_vd[base + k - 1];
        h1 = row_vd[base + k + 1] - row_vd[base + k];
        d0 = (row_freq[base + k] - row_freq[base + k - 1]) / h0;
        d1 = (row_freq[base + k + 1] - row_freq[base + k]) / h1;
        if (d0 * d1 <= 0.0) row_slope[base + k] = 0.0;
        else begin
          w0 = 2.0 * h1 + h0;
          w1 = h1 + 2.0 * h0;
          row_slope[base + k] = (w0 + w1) / (w0 / d0 + w1 / d1);
        end
      end
      row_slope[base]         = end_slope(base, 0, 1, 2);
      row_slope[base + n - 1] = end_slope(base, n - 1, n - 2, n - 3);
    end
    configured = 1;
  endtask

  // Three-point end slope, limited so that the end interval stays monotone.
  function automatic real end_slope(input int base, input int a, input int b, input int c);
    real h0, h1, d0, d1, m;
    h0 = row_vd[base + b] - row_vd[base + a];
    h1 = row_vd[base + c] - row_vd[base + b];
    d0 = (row_freq[base + b] - row_freq[base + a]) / h0;
    d1 = (row_freq[base + c] - row_freq[base + b]) / h1;
    m  = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (m * d0 <= 0.0) return 0.0;
    if (d0 * d1 <= 0.0 && m / d0 > 3.0) return 3.0 * d0;
    return m;
  endfunction

  // -------------------------------------------------------------------------
  // tuning curve
  // -------------------------------------------------------------------------
  function automatic real curve(input int b, input real v);
    int k, n, base;
    real h, s, s2, s3;
    n = count[b];
    base = b * ROWS;
    if (v < row_vd[base] || v > row_vd[base + n - 1]) begin
      range_failures++;
      if (range_failures <= 20)
        $error("model ring: Vd %0.4f V outside the rows of band %0d (%0.3f..%0.3f V) at %0.3f ns",
               v, b, row_vd[base], row_vd[base + n - 1], $realtime / 1e3);
      k = v < row_vd[base] ? 0 : n - 1;
      return row_freq[base + k] + row_slope[base + k] * (v - row_vd[base + k]);
    end
    for (k = 0; k + 2 < n && v > row_vd[base + k + 1]; k++) ;
    h  = row_vd[base + k + 1] - row_vd[base + k];
    s  = (v - row_vd[base + k]) / h;
    s2 = s * s;
    s3 = s2 * s;
    return (2.0 * s3 - 3.0 * s2 + 1.0) * row_freq[base + k]
         + (s3 - 2.0 * s2 + s) * h * row_slope[base + k]
         + (-2.0 * s3 + 3.0 * s2) * row_freq[base + k + 1]
         + (s3 - s2) * h * row_slope[base + k + 1];
  endfunction

  function automatic real lowest_vd(input int b);
    return row_vd[b * ROWS];
  endfunction

  function automatic real highest_vd(input int b);
    return row_vd[b * ROWS + count[b] - 1];
  endfunction

  // -------------------------------------------------------------------------
  // oscillation
  // -------------------------------------------------------------------------
  // Each half period is taken from the control sampled at the edge that opens
  // it. Edges are placed on an exact real time line, so the 1 fs rounding of
  // each delay does not build up into a frequency error.
  task automatic start(input real first_edge);
    if (!configured) fail("started before its rows were loaded");
    running   = 1;
    next_edge = first_edge;
    clk <= #((first_edge - $realtime * PS) / PS) 1'b1;
  endtask

  always @(vd_strobe) if (running) begin
    if ($isunknown(band)) fail("band unknown");
    else band_used = band;
    frequency = curve(band_used, vd) * (1.0 + offset);
    if (!(frequency > 0.0)) begin
      fail($sformatf("frequency %g Hz", frequency));
      frequency = 1e9;
    end
    next_edge = next_edge + 0.5 / frequency;
    clk <= #((next_edge - $realtime * PS) / PS) ~clk;
  end

endmodule
