// =============================================================================
// apb_tasks.svh: APB3 read and write from a testbench
// =============================================================================

task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
  @(posedge pclk);
  psel    <= 1;
  penable <= 0;
  pwrite  <= 1;
  paddr   <= address;
  pwdata  <= data;
  @(posedge pclk);
  penable <= 1;
  do @(posedge pclk); while (!pready);
  psel    <= 0;
  penable <= 0;
  pwrite  <= 0;
endtask

task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
  @(posedge pclk);
  psel    <= 1;
  penable <= 0;
  pwrite  <= 0;
  paddr   <= address;
  @(posedge pclk);
  penable <= 1;
  do @(posedge pclk); while (!pready);
  data = prdata;
  psel    <= 0;
  penable <= 0;
endtask
