// =============================================================================
// cycle_log.sv: per-reference-cycle log and lock figures
// =============================================================================
`timescale 1ps/1fs

module cycle_log (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  real        vd,
  input  logic [3:0] band,
  input  logic [4:0] icp,
  input  logic [7:0] state,
  input  logic       lock,
  input  logic       cal_fail
);

  localparam real PS        = 1e-12;
  localparam real LOCK_BAND = 20e-12;

  int  fd;
  int  cycles;
  int  written;
  bit  logging;
  real t_ref [];
  real error [];
  bit  found [];

  real fb_edges [4];
  real last_ref = -1.0;

  function automatic real now();
    return $realtime * PS;
  endfunction

  task automatic open(input string file, input int count);
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "cycle_log: cannot write %s", file);
    cycles  = count;
    t_ref   = new[count];
    error   = new[count];
    found   = new[count];
    written = 0;
    for (int k = 0; k < 4; k++) fb_edges[k] = -1.0;
    $fdisplay(fd, "# t_ref_s err_s vd_v band icp state lock cal_fail");
    logging = 1;
  endtask

  // -------------------------------------------------------------------------
  // edges
  // -------------------------------------------------------------------------
  always @(posedge fb_clk) begin
    for (int k = 3; k > 0; k--) fb_edges[k] = fb_edges[k - 1];
    fb_edges[0] = now();
  end

  // The feedback edge nearest to each reference edge, within half a
  // reference period either side, is paired with it once that window closes.
  real        t, half, v, best;
  logic [3:0] b;
  logic [4:0] i;
  logic [7:0] s;
  logic       l, cf;
  bit         hit;
  int         index;

  always @(posedge ref_clk) if (logging && written < cycles) begin
    t     = now();
    half  = last_ref < 0.0 ? 1.25e-9 : (t - last_ref) / 2.0;
    v     = vd;
    b     = band;
    i     = icp;
    s     = state;
    l     = lock;
    cf    = cal_fail;
    best  = 0.0;
    hit   = 0;
    index = written;

    last_ref = t;
    #(half / PS);
    for (int k = 0; k < 4; k++)
      if (fb_edges[k] >= t - half && fb_edges[k] < t + half)
        if (!hit || (fb_edges[k] - t) ** 2 < best ** 2) begin
          best = fb_edges[k] - t;
          hit  = 1;
        end

    t_ref[index] = t;
    error[index] = best;
    found[index] = hit;
    if (hit) $fdisplay(fd, "%.6e %.4e %.6f %0d %0d %0d %0d %0d", t, best, v, b, i, s, l, cf);
    else     $fdisplay(fd, "%.6e nan %.6f %0d %0d %0d %0d %0d", t, v, b, i, s, l, cf);
    written++;
  end

  // -------------------------------------------------------------------------
  // figures
  // -------------------------------------------------------------------------
  task automatic figure(input string name, input real value);
    $fdisplay(fd, "%s = %.6g", name, value);
    $display("%s = %.6g", name, value);
  endtask

  // Lock is the first cycle from which every later cycle has a feedback edge
  // within 20 ps of its reference edge.
  function automatic int held_from();
    int k;
    k = written;
    while (k > 0 && found[k - 1] && (error[k - 1] <= LOCK_BAND && error[k - 1] >= -LOCK_BAND)) k--;
    return k;
  endfunction

  function automatic real lock_us();
    int k;
    k = held_from();
    return k < written ? t_ref[k] * 1e6 : 0.0 / 0.0;
  endfunction

  function automatic real worst_error(input int last);
    real worst;
    worst = 0.0;
    for (int k = written - last; k < written; k++)
      if (k >= 0) begin
        if (!found[k]) return 0.0 / 0.0;
        if (error[k] > worst) worst = error[k];
        if (-error[k] > worst) worst = -error[k];
      end
    return worst;
  endfunction

  task automatic close();
    $fclose(fd);
    logging = 0;
  endtask

endmodule
