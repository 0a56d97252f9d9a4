// =============================================================================
// rail_recovery.sv: model pump and filter driven past the rail and back
// =============================================================================
`timescale 1ps/1fs

module rail_recovery;

  localparam real PS = 1e-12;

  logic       up = 0, dn = 0, hold = 0, fup = 0, fdn = 0, bias_ok = 1;
  logic       preset = 1, sample = 0;
  logic [4:0] icp;
  real        current;
  real        vd;
  logic       strobe;

  string params_file, log_file;
  int    code, fd;
  real   tpre, tup, trel, tend, tstep;

  pll_params u_params ();
  pll_pump   u_pump   (.up(up), .dn(dn), .hold(hold), .fup(fup), .fdn(fdn), .icp(icp),
                       .bias_ok(bias_ok), .current(current));
  pll_filter u_filter (.current(current), .preset(preset), .sample(sample), .vd(vd), .strobe(strobe));

  // times in s, as in the transistor deck
  initial begin
    if (!($value$plusargs("params=%s", params_file) && $value$plusargs("log=%s", log_file)
          && $value$plusargs("code=%d", code) && $value$plusargs("tpre=%f", tpre)
          && $value$plusargs("tup=%f", tup) && $value$plusargs("trel=%f", trel)
          && $value$plusargs("tend=%f", tend) && $value$plusargs("tstep=%f", tstep)))
      $fatal(1, "rail_recovery: +params, +log, +code, +tpre, +tup, +trel, +tend and +tstep are needed");
    if (!(0.0 < tpre && tpre < tup && tup < trel && trel < tend && tstep > 0.0 && code > 0 && code < 32))
      $fatal(1, "rail_recovery: times or code out of order");

    u_params.load(params_file);
    u_pump.configure(u_params.get("pump.iunit_up"), u_params.get("pump.iunit_dn"),
                     u_params.get("pump.offset_up"), u_params.get("pump.offset_dn"),
                     u_params.get("pump.ton"));
    u_filter.configure(u_params.get("filter.r3"), u_params.get("filter.c2"),
                       u_params.get("filter.tau_p"), u_params.get("filter.tau_o"),
                       u_params.get("filter.vd_min"), u_params.get("filter.vd_max"));
    icp = code;
    fd = $fopen(log_file, "w");
    if (fd == 0) $fatal(1, "rail_recovery: cannot open %s", log_file);

    fork
      begin
        #(tpre / PS) preset = 0;
        #((tup - tpre) / PS) fup = 1;
        #((trel - tup) / PS) begin
          fup = 0;
          fdn = 1;
        end
      end
      begin
        while ($realtime * PS < tend) begin
          $fdisplay(fd, "%.6e %.9e", $realtime * PS, u_filter.value_now());
          #(tstep / PS);
        end
      end
    join
    $fdisplay(fd, "assertions = %0d", u_pump.failures + u_filter.failures);
    $fclose(fd);
    $finish;
  end

endmodule
