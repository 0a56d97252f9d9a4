// =============================================================================
// pll_ctrl_reset_tb.sv: unknown outputs of the controller after reset
// =============================================================================
`timescale 1ps/1fs

module pll_ctrl_reset_tb;

  localparam int OUTPUTS = 19;

  logic        rst_n;
  logic        presetn;
  logic        ref_clk = 0;
  logic        fb_clk  = 0;
  logic        pclk    = 0;
  logic        fb_run  = 0;
  logic        wide    = 0;
  logic        dn      = 0;
  logic        psel    = 0;
  logic        penable = 0;
  logic        pwrite  = 0;
  logic [3:0]  paddr   = 0;
  logic [15:0] pwdata  = 0;
  logic [15:0] prdata;
  logic        pready, pslverr, bias_en, pfd_en, preset, hold, fup, fdn, div_rst;
  logic [3:0]  band;
  logic [4:0]  icp;
  logic [1:0]  nsel;
  logic        locked, cal_fail;

  pll_ctrl dut (.*);

  // fb stays still while the divider is held in reset
  always #1250 ref_clk = ~ref_clk;
  always #1300 if (fb_run) fb_clk = ~fb_clk;
  always #5000 pclk = ~pclk;
  always @(div_rst) fb_run = div_rst === 1'b0;

  // ===========================================================================
  // Output scan
  // ===========================================================================
  bit    unknown [OUTPUTS];
  string names   [OUTPUTS] = '{"prdata", "pready", "pslverr", "bias_en", "pfd_en", "preset",
                               "hold", "fup", "fdn", "div_rst", "band", "icp", "nsel",
                               "locked", "cal_fail", "psel_read", "prdata_status",
                               "prdata_band", "prdata_trim"};

  task automatic scan();
    bit now_unknown [15];
    now_unknown = '{$isunknown(prdata), $isunknown(pready), $isunknown(pslverr),
                    $isunknown(bias_en), $isunknown(pfd_en), $isunknown(preset),
                    $isunknown(hold), $isunknown(fup), $isunknown(fdn), $isunknown(div_rst),
                    $isunknown(band), $isunknown(icp), $isunknown(nsel),
                    $isunknown(locked), $isunknown(cal_fail)};
    for (int k = 0; k < 15; k++)
      if (now_unknown[k]) unknown[k] = 1;
  endtask

  task automatic read_scan(input logic [3:0] address, input int slot);
    @(posedge pclk);
    psel    <= 1;
    paddr   <= address;
    @(posedge pclk);
    penable <= 1;
    @(posedge pclk);
    if ($isunknown({prdata, pready, pslverr})) unknown[slot] = 1;
    psel    <= 0;
    penable <= 0;
  endtask

  int total;

  initial begin
    rst_n   = 0;
    presetn = 0;

    // in reset, after a few clock edges
    #20000;
    scan();
    rst_n   = 1;
    presetn = 1;

    // after release, through bias and into the search
    repeat (800) begin
      @(posedge ref_clk);
      #100;
      scan();
    end
    read_scan(4'h2, 15);
    read_scan(4'h4, 16);
    read_scan(4'h6, 17);
    read_scan(4'hE, 18);

    total = 0;
    foreach (unknown[k])
      if (unknown[k]) begin
        total++;
        $display("unknown %s", names[k]);
      end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
