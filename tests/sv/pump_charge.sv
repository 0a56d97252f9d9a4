// =============================================================================
// pump_charge.sv: pump charge per pulse, hold, force and stuck
// =============================================================================
`timescale 1ps/1fs

module pump_charge;

  localparam real PS = 1e-12;

  logic       up = 0, dn = 0, hold = 0, fup = 0, fdn = 0, bias_ok = 1;
  logic [4:0] icp = 16;
  real        current;
  real        charge = 0.0;
  real        last_change = 0.0;
  real        last_current = 0.0;

  pll_pump u_pump (.up(up), .dn(dn), .hold(hold), .fup(fup), .fdn(fdn), .icp(icp),
                   .bias_ok(bias_ok), .current(current));

  always @(current) begin
    charge += last_current * ($realtime * PS - last_change);
    last_change  = $realtime * PS;
    last_current = current;
  end

  task automatic measure(input string name);
    #1000;
    charge += last_current * ($realtime * PS - last_change);
    last_change = $realtime * PS;
    $display("charge %s %.9e", name, charge);
    charge = 0.0;
  endtask

  initial begin
    u_pump.configure(0.625e-6, 0.7e-6, 0.02e-6, -0.03e-6, 12.5e-12);
    if ($test$plusargs("nobias")) bias_ok = 0;
    #100 up = 1; #40 up = 0;             measure("up40");
    #100 up = 1; #10 up = 0;             measure("up10");
    #100 dn = 1; #100 dn = 0;            measure("dn100");
    #100 hold = 1; up = 1; #100 up = 0;  measure("hold");
    hold = 0; icp = 5;
    #100 fup = 1; #1000 fup = 0;         measure("fup1000");
    hold = 1; u_pump.stuck = 2'b01;
    #1000 u_pump.stuck = 2'b00;          measure("stuck1000");
    $finish;
  end

endmodule
