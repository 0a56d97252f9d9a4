// =============================================================================
// ctrl_divide.sv: sequential restoring divider
// =============================================================================
module ctrl_divide #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic [WIDTH-1:0] quotient,
  output logic             done
);

  localparam int STEP_BITS = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]     remainder;
  logic [WIDTH-1:0]     dividend;
  logic [WIDTH-1:0]     divisor;
  logic [STEP_BITS-1:0] steps;
  logic [WIDTH+1:0]     trial;

  assign trial = {1'b0, remainder, dividend[WIDTH-1]} - {2'b00, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      dividend  <= '0;
      divisor   <= '0;
      quotient  <= '0;
      steps     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        dividend  <= numerator;
        divisor   <= denominator;
        steps     <= STEP_BITS'(WIDTH);
      end else if (steps != '0) begin
        dividend <= dividend << 1;
        if (trial[WIDTH+1]) begin
          remainder <= {remainder[WIDTH-2:0], dividend[WIDTH-1]};
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end
        steps <= steps - 1'b1;
        done  <= steps == STEP_BITS'(1);
      end
    end

endmodule
