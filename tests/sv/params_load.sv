// =============================================================================
// params_load.sv: parameter file reader
// =============================================================================
`timescale 1ps/1fs

module params_load;

  string file;

  pll_params u_params ();

  initial begin
    if (!$value$plusargs("params=%s", file)) $fatal(1, "no +params");
    u_params.load(file);
    $display("rows %0d", u_params.rows);
    $display("r3 %.6e", u_params.get("filter.r3"));
    $display("last %0d %.4f %.6e", u_params.row_band[u_params.rows - 1],
             u_params.row_vd[u_params.rows - 1], u_params.row_freq[u_params.rows - 1]);
    $finish;
  end

endmodule
