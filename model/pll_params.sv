// =============================================================================
// pll_params.sv: model parameter file reader
// =============================================================================
`timescale 1ps/1fs

module pll_params;

  localparam int MAX_ROWS = 512;

  // -------------------------------------------------------------------------
  // scalar keys
  // -------------------------------------------------------------------------
  localparam int KEYS = 15;
  function automatic string name_of(input int k);
    case (k)
      0:  return "vdd";
      1:  return "pfd.reset_delay";
      2:  return "pfd.wide_early";
      3:  return "pfd.wide_late";
      4:  return "pump.iunit_up";
      5:  return "pump.iunit_dn";
      6:  return "pump.ton";
      7:  return "filter.r3";
      8:  return "filter.c2";
      9:  return "filter.tau_p";
      10: return "filter.tau_o";
      11: return "filter.vd_max";
      12: return "filter.vd_min";
      13: return "divider.delay";
      14: return "bias.settle";
      default: return "";
    endcase
  endfunction

  real value [KEYS];
  bit  seen  [KEYS];

  int  rows;
  int  row_band [MAX_ROWS];
  real row_vd   [MAX_ROWS];
  real row_freq [MAX_ROWS];

  bit  ready;
  string file;

  function automatic int index_of(input string key);
    for (int k = 0; k < KEYS; k++)
      if (name_of(k) == key) return k;
    return -1;
  endfunction

  function automatic real get(input string key);
    int k;
    k = index_of(key);
    if (k < 0 || !ready) $fatal(1, "params: %s requested before it was read", key);
    return value[k];
  endfunction

  // -------------------------------------------------------------------------
  // ranges
  // -------------------------------------------------------------------------
  // A value that no block can have stops the run before it starts, because
  // a block's assertion would only flag it while the run went on.
  function automatic void check_ranges();
    string positive [9] = '{"vdd", "pfd.reset_delay", "pfd.wide_early", "pfd.wide_late",
                            "pump.iunit_up", "pump.iunit_dn", "filter.r3", "filter.c2",
                            "filter.vd_max"};
    string not_negative [5] = '{"pump.ton", "filter.tau_p", "filter.tau_o", "divider.delay",
                                "bias.settle"};
    foreach (positive[k])
      if (!(value[index_of(positive[k])] > 0.0))
        $fatal(1, "params: %s: %s is %g, and must be positive", file, positive[k],
               value[index_of(positive[k])]);
    foreach (not_negative[k])
      if (!(value[index_of(not_negative[k])] >= 0.0))
        $fatal(1, "params: %s: %s is %g, and must not be negative", file, not_negative[k],
               value[index_of(not_negative[k])]);
    if (!(value[index_of("filter.vd_min")] < 0.0))
      $fatal(1, "params: %s: filter.vd_min is %g, and must be negative", file,
             value[index_of("filter.vd_min")]);
  endfunction

  // -------------------------------------------------------------------------
  // file reader
  // -------------------------------------------------------------------------
  // Any line that does not parse stops the run, because a model that starts
  // from a partly read file gives figures that look plausible and are wrong.
  task automatic load(input string name);
    int fd, number, count, band, k;
    string line, key, extra;
    real number_value, vd, freq;

    file = name;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", name);

    rows = 0;
    number = 0;
    for (k = 0; k < KEYS; k++) seen[k] = 0;

    while ($fgets(line, fd)) begin
      number++;
      for (k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      if (line.len() == 0 || $sscanf(line, "%s", key) < 1) continue;

      if (key == "ring") begin
        count = $sscanf(line, "%s %d %f %f %s", key, band, vd, freq, extra);
        if (count != 4)
          $fatal(1, "params: %s line %0d: garbled ring row: %s", name, number, line);
        if (band < 0 || band > 15 || freq <= 0.0)
          $fatal(1, "params: %s line %0d: ring row out of range: %s", name, number, line);
        for (k = 0; k < rows; k++)
          if (row_band[k] == band && row_vd[k] == vd)
            $fatal(1, "params: %s line %0d: repeated ring row %0d %g", name, number, band, vd);
        if (rows == MAX_ROWS) $fatal(1, "params: %s: more than %0d ring rows", name, MAX_ROWS);
        row_band[rows] = band;
        row_vd[rows]   = vd;
        row_freq[rows] = freq;
        rows++;
        continue;
      end

      k = index_of(key);
      if (k < 0) $fatal(1, "params: %s line %0d: unknown key %s", name, number, key);
      if (seen[k]) $fatal(1, "params: %s line %0d: repeated key %s", name, number, key);
      count = $sscanf(line, "%s %f %s", key, number_value, extra);
      if (count != 2) $fatal(1, "params: %s line %0d: garbled value: %s", name, number, line);
      value[k] = number_value;
      seen[k]  = 1;
    end
    $fclose(fd);

    // completeness
    for (k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "params: %s: missing key %s", name, name_of(k));
    check_ranges();
    for (band = 0; band < 16; band++) begin
      count = 0;
      for (k = 0; k < rows; k++) if (row_band[k] == band) count++;
      if (count < 2) $fatal(1, "params: %s: band %0d has %0d ring rows, at least 2 needed", name, band, count);
    end
    ready = 1;
  endtask

endmodule
