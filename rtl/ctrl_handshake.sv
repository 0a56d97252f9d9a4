// =============================================================================
// ctrl_handshake.sv: toggle handshake carrying a bus across clocks
// =============================================================================
module ctrl_handshake #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] src_data,
  output logic             busy,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic             valid,
  output logic [WIDTH-1:0] dst_data
);

  logic             request;
  logic [WIDTH-1:0] held;
  logic             acknowledge;
  logic             acknowledge_sync;
  logic             request_sync;

  // Both sides must be reset together. A side reset alone leaves request and
  // acknowledge apart, so that a copy is lost or repeated.

  // source side
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= '0;
    end else if (send && !busy) begin
      request <= ~request;
      held    <= src_data;
    end

  ctrl_sync2 u_acknowledge_sync (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

  assign busy = request ^ acknowledge_sync;

  // destination side
  ctrl_sync2 u_request_sync (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_sync)
  );

  // The held bus has been stable for two destination cycles when the
  // synchronised request changes, so it is sampled without a synchroniser.
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      acknowledge <= 1'b0;
      dst_data    <= '0;
      valid       <= 1'b0;
    end else begin
      valid <= request_sync ^ acknowledge;
      if (request_sync ^ acknowledge) begin
        acknowledge <= request_sync;
        dst_data    <= held;
      end
    end

endmodule
