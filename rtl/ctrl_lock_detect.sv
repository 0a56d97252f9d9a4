// =============================================================================
// ctrl_lock_detect.sv: lock and loss of lock from wide and counts
// =============================================================================
module ctrl_lock_detect #(
  parameter int COUNT_BITS = 12,
  parameter int WINDOW     = 64,
  parameter int CLEAN      = 256,
  parameter int WIDE_RUN   = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  wide,
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic                  clean,
  output logic                  lost
);

  localparam int TIMER_BITS = $clog2(WINDOW);
  localparam int CLEAN_BITS = $clog2(CLEAN + 1);

  logic [TIMER_BITS-1:0] timer;
  logic [COUNT_BITS-1:0] start;
  logic [COUNT_BITS-1:0] window_count;
  logic                  window_end;
  logic                  count_error;
  logic                  error_last;
  logic [CLEAN_BITS-1:0] clean_cycles;
  logic [3:0]            wide_cycles;

  assign window_end   = timer == TIMER_BITS'(WINDOW - 1);
  assign window_count = fb_count - start;
  assign count_error  = window_end && window_count != COUNT_BITS'(WINDOW);
  assign clean        = clean_cycles == CLEAN_BITS'(CLEAN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer        <= '0;
      start        <= '0;
      error_last   <= 1'b0;
      clean_cycles <= '0;
      wide_cycles  <= '0;
      lost         <= 1'b0;
    end else if (!enable) begin
      timer        <= '0;
      start        <= fb_count;
      error_last   <= 1'b0;
      clean_cycles <= '0;
      wide_cycles  <= '0;
      lost         <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      // count windows
      if (window_end) begin
        start      <= fb_count;
        error_last <= count_error;
      end

      // clean run for lock
      if (wide || count_error)
        clean_cycles <= '0;
      else if (!clean)
        clean_cycles <= clean_cycles + 1'b1;

      // loss of lock
      if (!wide)
        wide_cycles <= '0;
      else if (wide_cycles != 4'(WIDE_RUN))
        wide_cycles <= wide_cycles + 1'b1;

      lost <= wide_cycles == 4'(WIDE_RUN) || (count_error && error_last);
    end

endmodule
