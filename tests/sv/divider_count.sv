// =============================================================================
// divider_count.sv: divider counts at each ratio and change
// =============================================================================
`timescale 1ps/1fs

module divider_count;

  logic       clk = 0;
  logic [1:0] nsel;
  logic       rst = 1;
  logic       pfd_en = 0;
  logic       fb;
  int         count, first, second, guarded;

  pll_divider u_divider (.clk(clk), .nsel(nsel), .rst(rst), .pfd_en(pfd_en), .fb(fb));

  always #150 clk = ~clk;
  always @(posedge clk) count++;
  always @(posedge fb) begin
    $display("cycle %0d", count);
    count = 0;
  end

  initial begin
    if (!$value$plusargs("first=%d", first))   first = 1;
    if (!$value$plusargs("second=%d", second)) second = first;
    if (!$value$plusargs("guarded=%d", guarded)) guarded = 1;
    nsel = 2'(first);
    u_divider.configure(23.5e-12);
    #1000 rst = 0;
    pfd_en = 1;
    #30000;
    if (guarded) pfd_en = 0;
    nsel = 2'(second);
    #5000 pfd_en = 1;
    #30000 $finish;
  end

endmodule
