// =============================================================================
// ctrl_count_sync.sv: Gray-coded fb count into the reference domain
// =============================================================================
module ctrl_count_sync #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] count_gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;

  ctrl_sync2 #(.WIDTH(WIDTH)) u_gray_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (count_gray),
    .q     (gray_sync)
  );

  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign binary[i] = ^gray_sync[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= binary;

endmodule
