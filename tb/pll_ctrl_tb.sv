// =============================================================================
// pll_ctrl_tb.sv: self-checking controller bench around the loop model
// =============================================================================
`timescale 1ps/1fs

module pll_ctrl_tb #(
  parameter real FB_TREE_DELAY = 0.0,
  parameter real DN_DELAY      = 0.0
);

  localparam real PS          = 1e-12;
  localparam real US          = 1e-6;
  localparam real REF_FREQ    = 400e6;
  localparam real PCLK_PERIOD = 10e-9;
  localparam real RESET_TIME  = 40e-9;

  // ===========================================================================
  // Register map and state codes
  // ===========================================================================
  localparam logic [3:0] CONTROL  = 4'h0;
  localparam logic [3:0] RATE     = 4'h2;
  localparam logic [3:0] STATUS   = 4'h4;
  localparam logic [3:0] BAND     = 4'h6;
  localparam logic [3:0] ICP      = 4'h8;
  localparam logic [3:0] COUNT    = 4'hA;
  localparam logic [3:0] OVERRIDE = 4'hC;
  localparam logic [3:0] TRIM     = 4'hE;

  localparam logic [15:0] OVERRIDE_RESET = {3'b0, pll_ctrl_pkg::ICP_DEFAULT, 8'b0};

  localparam int S_BIAS         = 1;
  localparam int S_START        = 2;
  localparam int S_COUNT        = 4;
  localparam int S_FIFTH_COUNT  = 7;
  localparam int S_TRIM_START   = 9;
  localparam int S_ZERO_COUNT   = 11;
  localparam int S_FORCE_COUNT  = 13;
  localparam int S_ACQUIRE      = 16;
  localparam int S_LOCKED       = 17;
  localparam int S_FAIL         = 18;

  localparam int CAUSE_REACH = 8;
  localparam int CAUSE_LOCK  = 11;

  // ===========================================================================
  // Loop and reference
  // ===========================================================================
  logic        rst_n;
  logic        presetn;
  logic        pclk    = 0;
  logic        psel    = 0;
  logic        penable = 0;
  logic        pwrite  = 0;
  logic [3:0]  paddr   = 0;
  logic [15:0] pwdata  = 0;
  logic [15:0] prdata;
  logic        pready, pslverr, locked, cal_fail, fb_clk, ref_clk;

  initial begin
    rst_n   = 0;
    presetn = 0;
  end

  ref_clock u_ref (.clk(ref_clk));

  pll_model #(
    .fb_tree_delay (FB_TREE_DELAY),
    .dn_delay      (DN_DELAY)
  ) dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .pclk     (pclk),
    .presetn  (presetn),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .locked   (locked),
    .cal_fail (cal_fail),
    .fb_clk   (fb_clk)
  );

  always #(PCLK_PERIOD / 2.0 / PS) pclk = ~pclk;

  // ===========================================================================
  // Monitors
  // ===========================================================================
  int  nsel_changes_enabled;
  int  hold_rises;
  int  lock_falls;
  real fb_edges [0:255];
  int  fb_edge_count;

  always @(dut.nsel)
    if ($realtime > 0 && dut.pfd_en !== 1'b0)
      nsel_changes_enabled++;

  always @(posedge dut.hold) hold_rises++;
  always @(negedge locked) lock_falls++;

  // sequence steps entered and configuration copies sent
  int starts;
  int search_windows;
  int trim_windows;
  int copies;

  always @(dut.u_ctrl.state_code)
    case (int'(dut.u_ctrl.state_code))
      S_START:    starts++;
      S_COUNT:    search_windows++;
      S_ZERO_COUNT: trim_windows++;
      default:    ;
    endcase

  always @(posedge pclk) if (dut.u_ctrl.config_send === 1'b1) copies++;

  always @(posedge dut.fb) begin
    fb_edges[fb_edge_count % 256] = $realtime * PS;
    fb_edge_count++;
  end

  function automatic real now();
    return $realtime * PS;
  endfunction

  function automatic int state();
    return int'(dut.u_ctrl.state_code);
  endfunction

  // fb frequency over the last n edges
  function automatic real fb_frequency(input int n);
    int last;
    last = fb_edge_count - 1;
    return n / (fb_edges[last % 256] - fb_edges[(last - n) % 256]);
  endfunction

  // ===========================================================================
  // Checks
  // ===========================================================================
  int checks;
  int failures;

  task automatic check(input string name, input bit ok, input string figure);
    checks++;
    if (!ok) failures++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, figure);
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s = %g", name, value);
  endtask

  // ===========================================================================
  // APB
  // ===========================================================================
  logic last_error;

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
    last_error = pslverr;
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
    data       = prdata;
    last_error = pslverr;
    psel    <= 0;
    penable <= 0;
  endtask

  // ===========================================================================
  // Sequences
  // ===========================================================================
  int  nsel;
  int  expect_band;
  int  expect_icp;
  real reset_release;

  function automatic real target();
    return REF_FREQ * (nsel + 7);
  endfunction

  // Reset, with the rate written while the loop is still held.
  task automatic start(input logic [15:0] override = OVERRIDE_RESET);
    wait (dut.ready);
    #(10e-9 / PS);
    presetn = 1;
    apb_write(RATE, 16'(nsel));
    if (override != OVERRIDE_RESET) apb_write(OVERRIDE, override);
    if (now() < RESET_TIME) #((RESET_TIME - now()) / PS);
    rst_n = 1;
    reset_release = now();
  endtask

  // Waits until the condition holds or the limit passes; gives the time waited.
  task automatic wait_lock(input real limit, output real waited);
    real begun;
    begun = now();
    fork : wait_block
      begin
        wait (locked === 1'b1);
        disable wait_block;
      end
      begin
        #(limit / PS);
        disable wait_block;
      end
    join
    waited = locked === 1'b1 ? now() - begun : -1.0;
  endtask

  task automatic wait_fail(input real limit, output real waited);
    real begun;
    begun = now();
    fork : wait_block
      begin
        wait (cal_fail === 1'b1);
        disable wait_block;
      end
      begin
        #(limit / PS);
        disable wait_block;
      end
    join
    waited = cal_fail === 1'b1 ? now() - begun : -1.0;
  endtask

  task automatic wait_state(input int code, input int visit, input real limit, output bit reached);
    real begun;
    int  seen;
    begun   = now();
    reached = 0;
    seen    = 0;
    while (!reached && now() - begun < limit) begin
      @(posedge ref_clk);
      if (state() == code) begin
        seen++;
        if (seen == visit) reached = 1;
        while (!reached && state() == code && now() - begun < limit) @(posedge ref_clk);
      end
    end
  endtask

  real missing_edge;
  real return_edge;

  task automatic stop_reference(input real length);
    @(negedge ref_clk);
    #1;
    u_ref.stop();
    missing_edge = u_ref.next_edge();
    fork
      begin
        #(length / PS);
        u_ref.restart();
      end
    join_none
  endtask

  function automatic string us(input real seconds);
    string text;
    text = "never";
    if (seconds >= 0.0) text = $sformatf("%0.3f us", seconds / US);
    return text;
  endfunction

  task automatic check_lock_after(input string name, input real limit, input real waited);
    check(name, waited >= 0.0 && waited <= limit,
          $sformatf("lock after %s (limit %0.1f us)", us(waited), limit / US));
  endtask

  task automatic check_codes(input string name);
    check(name, dut.band == expect_band && dut.icp == expect_icp,
          $sformatf("band %0d icp %0d (undisturbed band %0d icp %0d)",
                    dut.band, dut.icp, expect_band, expect_icp));
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================
  task automatic case_cold(input string name);
    real waited;
    start();
    wait_lock(10 * US, waited);
    check_lock_after(name, 10 * US, waited);
    check({name, "_flags"}, cal_fail === 1'b0 && dut.nsel == nsel,
          $sformatf("cal_fail %b nsel %0d", cal_fail, dut.nsel));
    figure("band", dut.band);
    figure("icp", dut.icp);
    figure("lock_us", waited / US);
  endtask

  task automatic case_rate(input string name, input int next);
    real waited, written;
    start();
    wait_lock(10 * US, waited);
    check({name, "_first"}, waited >= 0.0, $sformatf("first lock after %s", us(waited)));
    lock_falls = 0;
    #(0.5 * US / PS);
    nsel = next;
    written = now();
    apb_write(RATE, 16'(next));
    wait (locked === 1'b0);
    wait_lock(10 * US - (now() - written), waited);
    check_lock_after(name, 10 * US, waited < 0.0 ? -1.0 : now() - written);
    check({name, "_nsel"}, dut.nsel == next && nsel_changes_enabled == 0 && lock_falls == 1,
          $sformatf("nsel %0d, %0d changes with the PFD enabled, %0d losses of lock",
                    dut.nsel, nsel_changes_enabled, lock_falls));
  endtask

  // Undisturbed band and icp at the case's corner and rate.
  task automatic undisturbed(input string name, output bit given);
    given = $value$plusargs("expect_band=%d", expect_band) && $value$plusargs("expect_icp=%d", expect_icp);
    if (!given) check(name, 0, "no undisturbed band and icp given");
  endtask

  // Step of the sequence by name, and the time into it at which a case acts.
  task automatic place(input string step, output int code, output int visit, output real into,
                       output bit known);
    known = 1;
    visit = 1;
    into  = 160e-9;
    if (step == "bias") begin
      code = S_BIAS;
      into = 100e-9;
    end else if (step == "search1") code = S_COUNT;
    else if (step == "search2") begin
      code  = S_COUNT;
      visit = 2;
    end else if (step == "search3") begin
      code  = S_COUNT;
      visit = 3;
    end else if (step == "search4") begin
      code  = S_COUNT;
      visit = 4;
    end else if (step == "search5") code = S_FIFTH_COUNT;
    else if (step == "trim_zero") begin
      code = S_ZERO_COUNT;
      into = 640e-9;
    end else if (step == "trim_forced") begin
      code = S_FORCE_COUNT;
      into = 640e-9;
    end else if (step == "acquire") begin
      code = S_ACQUIRE;
      into = 200e-9;
    end else if (step == "lock") begin
      code = S_LOCKED;
      into = 1 * US;
    end else
      known = 0;
  endtask

  // Waits for a step by name after start(); bias is counted from the reset release.
  task automatic reach(input string name, input string step, output int code);
    int  visit;
    real into;
    bit  known;
    bit  reached;
    place(step, code, visit, into, known);
    reached = known;
    if (known && code != S_BIAS) wait_state(code, visit, 20 * US, reached);
    if (known) #(into / PS);
    check({name, "_reached"}, reached, $sformatf("step %s, state %0d visit %0d", step, code, visit));
  endtask

  // Reference stopped for 1 us inside a given step.
  task automatic case_loss(input string name, input string step);
    real waited, locked_frequency, held, hold_at;
    int  code;
    bit  given;
    undisturbed(name, given);
    if (!given) return;
    start();
    reach(name, step, code);

    locked_frequency     = fb_frequency(64);
    hold_rises = 0;
    hold_at    = -1.0;
    stop_reference(1 * US);
    if (code == S_LOCKED) begin
      // hold delay and held frequency
      fork : hold_wait
        begin
          @(posedge dut.hold);
          hold_at = now();
          disable hold_wait;
        end
        begin
          #(20e-9 / PS);
          disable hold_wait;
        end
      join
      #(200e-9 / PS);
      held = fb_frequency(64);
      check({name, "_hold"}, hold_at >= 0.0 && hold_at - missing_edge <= 1.0 / locked_frequency,
            $sformatf("hold %0.3f ns after the missing edge (fb period %0.3f ns)",
                      (hold_at - missing_edge) / 1e-9, 1e9 / locked_frequency));
      check({name, "_held"}, (held / locked_frequency - 1.0) < 1e-3 && (held / locked_frequency - 1.0) > -1e-3,
            $sformatf("held frequency %+0.4f %% of the locked one", (held / locked_frequency - 1.0) * 100.0));
      figure("held_pct", (held / locked_frequency - 1.0) * 100.0);
    end
    wait fork;
    @(posedge ref_clk);
    return_edge = now();

    wait_lock(10 * US, waited);
    check_lock_after({name, "_relock"}, 10 * US, waited);
    check({name, "_seen"}, dut.u_ctrl.ref_lost_event === (code != S_BIAS),
          $sformatf("reference loss recorded %b", dut.u_ctrl.ref_lost_event));
    check_codes({name, "_codes"});
    check({name, "_flags"}, cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
  endtask

  // Clock tree and DN delays with the missing-reference flop armed in lock.
  task automatic case_quiet_lock(input string name);
    real waited;
    start();
    wait_lock(10 * US, waited);
    check({name, "_first"}, waited >= 0.0, $sformatf("first lock after %s", us(waited)));
    hold_rises = 0;
    lock_falls = 0;
    #(2 * US / PS);
    check(name, hold_rises == 0 && lock_falls == 0 && locked === 1'b1,
          $sformatf("%0d hold pulses and %0d losses of lock in 2 us of lock (tree %0.0f ps, DN %0.0f ps)",
                    hold_rises, lock_falls, FB_TREE_DELAY / PS, DN_DELAY / PS));
  endtask

  task automatic case_unreachable(input string name, input int edge_band, input real ratio);
    real waited;
    logic [15:0] status;
    wait (dut.ready);
    dut.u_ring.offset = ratio * target() / dut.u_ring.curve(edge_band, 0.0) - 1.0;
    start();
    wait_fail(10 * US, waited);
    #(200e-9 / PS);
    apb_read(STATUS, status);
    check(name, waited >= 0.0 && waited <= 10 * US && status[CAUSE_REACH],
          $sformatf("cal_fail after %s, band %0d, STATUS %h, ring at %0.3f of the target",
                    us(waited), dut.band, status, ratio));
    check({name, "_safe"}, dut.hold === 1'b1 && dut.pfd_en === 1'b0 && locked === 1'b0,
          $sformatf("hold %b pfd_en %b locked %b", dut.hold, dut.pfd_en, locked));
  endtask

  task automatic case_band0(input string name, input real frequency, input bit reach);
    real waited;
    wait (dut.ready);
    dut.u_ring.offset = frequency / dut.u_ring.curve(0, 0.0) - 1.0;
    start();
    if (reach) begin
      wait_lock(10 * US, waited);
      check_lock_after(name, 10 * US, waited);
      check({name, "_band"}, dut.band == 0 && cal_fail === 1'b0,
            $sformatf("band %0d cal_fail %b with band 0 at %0.3f GHz", dut.band, cal_fail, frequency / 1e9));
    end else begin
      wait_fail(10 * US, waited);
      check(name, waited >= 0.0,
            $sformatf("cal_fail after %s with band 0 at %0.3f GHz", us(waited), frequency / 1e9));
    end
  endtask

  // Ring on band 0 at the top of the op-amp swing as the PFD is enabled.
  task automatic case_top_swing(input string name);
    real waited;
    bit  reached;
    int  counted;
    int  edges;
    start(16'h0010);
    wait_state(S_ACQUIRE, 1, 20 * US, reached);
    dut.u_filter.set_vd(dut.u_filter.vd_max);
    figure("top_ghz", dut.u_ring.curve(0, dut.u_filter.vd_max) * (1.0 + dut.u_ring.offset) / 1e9);
    edges   = fb_edge_count;
    counted = int'(dut.u_ctrl.u_fb_monitor.count);
    fork : outcome
      begin
        wait (locked === 1'b1 || cal_fail === 1'b1);
        disable outcome;
      end
      begin
        #(20 * US / PS);
        disable outcome;
      end
    join
    check(name, locked === 1'b1 || cal_fail === 1'b1,
          $sformatf("locked %b cal_fail %b band %0d at %s", locked, cal_fail, dut.band, us(now())));
    counted = (int'(dut.u_ctrl.u_fb_monitor.count) - counted) & 12'hfff;
    edges   = (fb_edge_count - edges) & 12'hfff;
    check({name, "_count"}, counted - edges <= 1 && edges - counted <= 1,
          $sformatf("logic counted %0d fb edges modulo 4096, bench %0d", counted, edges));
  endtask

  // Target placed across the largest band step by a ring offset: point 0 is
  // 1 % above the slower band, point 11 is 1 % below the faster one, and
  // points 1 to 10 are spread evenly between them on a log scale.
  task automatic case_step(input string name, input int point);
    real waited, ratio, largest, position, scale;
    int  faster;
    wait (dut.ready);
    largest = 0.0;
    for (int b = 0; b < 15; b++) begin
      ratio = dut.u_ring.curve(b, 0.0) / dut.u_ring.curve(b + 1, 0.0);
      if (ratio > largest) begin
        largest = ratio;
        faster  = b;
      end
    end
    if (point == 0) scale = 1.01;
    else if (point == 11) scale = largest / 1.01;
    else begin
      position = (point - 0.5) / 10.0;
      scale    = largest ** position;
    end
    dut.u_ring.offset = target() / (dut.u_ring.curve(faster + 1, 0.0) * scale) - 1.0;
    start();
    wait_lock(10 * US, waited);
    check_lock_after(name, 10 * US, waited);
    check({name, "_band"}, (dut.band == faster || dut.band == faster + 1) && cal_fail === 1'b0 &&
                           dut.vd <= 0.3 && dut.vd >= -0.3,
          $sformatf("band %0d (step %0d to %0d, %0.1f %%), Vd %+0.3f V at lock, target %0.2f %% above band %0d",
                    dut.band, faster, faster + 1, (largest - 1.0) * 100.0, dut.vd,
                    (scale - 1.0) * 100.0, faster + 1));
    figure("band", dut.band);
    figure("vd_v", dut.vd);
  endtask

  // Ring stepped so that the railed loop is 0.3 % slow.
  task automatic case_slip(input string name);
    real waited, stepped;
    logic [15:0] status;
    start();
    wait_lock(10 * US, waited);
    check({name, "_first"}, waited >= 0.0, $sformatf("first lock after %s", us(waited)));
    #(1 * US / PS);
    dut.u_ring.offset = 0.997 * target() / dut.u_ring.curve(dut.band, dut.u_filter.vd_max) - 1.0;
    dut.u_filter.set_vd(dut.u_filter.vd_max);
    stepped = now();
    fork : outcome
      begin
        wait (locked === 1'b0);
        disable outcome;
      end
      begin
        #(2 * US / PS);
        disable outcome;
      end
    join
    #(200e-9 / PS);
    apb_read(STATUS, status);
    check(name, locked === 1'b0 && status[13],
          $sformatf("loss of lock %s after the slip, STATUS %h", us(locked === 1'b0 ? now() - stepped : -1.0), status));
  endtask

  task automatic case_no_lock(input string name);
    real waited;
    logic [15:0] status;
    start();
    fork : stuck
      forever begin
        wait (dut.u_ctrl.state_code == 5'(S_ACQUIRE));
        dut.u_pump.stuck = 2'b10;
        wait (dut.u_ctrl.state_code != 5'(S_ACQUIRE));
        dut.u_pump.stuck = 2'b00;
      end
    join_none
    wait_fail(20 * US, waited);
    disable stuck;
    #(200e-9 / PS);
    apb_read(STATUS, status);
    check(name, waited >= 0.0 && status[CAUSE_LOCK],
          $sformatf("cal_fail after %s, STATUS %h", us(waited), status));
  endtask

  task automatic case_registers(input string name);
    logic [15:0] value;
    real         waited;
    int          difference;
    int          expected;

    start();

    // reset values
    apb_read(RATE, value);     check({name, "_rate_reset"}, value == 16'(nsel), $sformatf("RATE %h", value));
    apb_read(TRIM, value);     check({name, "_trim_reset"}, value == 16'(pll_ctrl_pkg::TRIM_TARGET_DEFAULT), $sformatf("TRIM %h", value));
    apb_read(OVERRIDE, value); check({name, "_override_reset"}, value == OVERRIDE_RESET, $sformatf("OVERRIDE %h", value));
    apb_read(CONTROL, value);  check({name, "_control_reset"}, value == 16'h0000, $sformatf("CONTROL %h", value));

    // slave errors
    apb_write(STATUS, 16'hffff); check({name, "_readonly"}, last_error === 1'b1, $sformatf("pslverr %b", last_error));
    apb_read(4'h3, value);       check({name, "_odd"}, last_error === 1'b1, $sformatf("pslverr %b", last_error));
    apb_write(RATE, 16'h0003);   check({name, "_bad_rate"}, last_error === 1'b1, $sformatf("pslverr %b", last_error));
    apb_read(RATE, value);       check({name, "_rate_kept"}, value == 16'(nsel), $sformatf("RATE %h", value));

    // read-back after lock
    wait_lock(10 * US, waited);
    check({name, "_lock"}, waited >= 0.0, $sformatf("lock after %s", us(waited)));
    #(200e-9 / PS);
    apb_read(STATUS, value);
    check({name, "_status"}, value[4:0] == 5'(S_LOCKED) && value[5] && !value[6],
          $sformatf("STATUS %h", value));
    apb_read(BAND, value);
    check({name, "_band"}, value[3:0] == dut.band, $sformatf("BAND %h, band %0d", value, dut.band));
    apb_read(ICP, value);
    check({name, "_icp"}, value[4:0] == dut.icp, $sformatf("ICP %h, icp %0d", value, dut.icp));
    apb_read(COUNT, value);
    difference = $signed(value);
    check({name, "_count"}, difference > 0 && difference == $signed(dut.u_ctrl.trim_difference),
          $sformatf("COUNT %0d", difference));

    // trim target halved
    apb_write(TRIM, 16'd22);
    apb_write(CONTROL, 16'h0001);
    #(1 * US / PS);
    wait_lock(10 * US, waited);
    apb_read(COUNT, value);
    difference = $signed(value);
    expected   = (16 * 22 + difference) / (2 * difference);
    check({name, "_trim"}, waited >= 0.0 && dut.icp == expected,
          $sformatf("icp %0d with TRIM 22 and COUNT %0d (expected %0d)", dut.icp, difference, expected));

    // overrides
    apb_write(OVERRIDE, 16'h2c00 | 16'h0010 | 16'(dut.band));
    apb_read(OVERRIDE, value);
    check({name, "_override"}, value == (16'h2c10 | 16'(dut.band)), $sformatf("OVERRIDE %h", value));
    apb_write(CONTROL, 16'h0001);
    #(1 * US / PS);
    wait_lock(10 * US, waited);
    check({name, "_override_codes"}, dut.icp == 12,
          $sformatf("band %0d icp %0d locked %b", dut.band, dut.icp, locked));

    // event clear
    apb_write(CONTROL, 16'h0002);
    #(200e-9 / PS);
    apb_read(STATUS, value);
    check({name, "_clear"}, value[13:12] == 2'b00, $sformatf("STATUS %h", value));
  endtask

  // rst_n pulsed in the second search window after an odd or even number of
  // configuration copies. The second copy rewrites TRIM with its own value.
  task automatic case_ref_reset(input string name, input int sent);
    real waited;
    bit  reached;
    bit  given;
    undisturbed(name, given);
    if (!given) return;
    start();
    if (sent == 2) begin
      wait (copies == 1);
      apb_write(TRIM, 16'(pll_ctrl_pkg::TRIM_TARGET_DEFAULT));
    end
    wait_state(S_COUNT, 2, 20 * US, reached);
    #(160e-9 / PS);
    check({name, "_copies"}, reached && copies == sent,
          $sformatf("%0d configuration copies before the pulse, second window reached %b", copies, reached));

    rst_n = 0;
    #(20e-9 / PS);
    rst_n = 1;
    reset_release = now();
    wait_lock(10 * US, waited);
    check_lock_after({name, "_relock"}, 10 * US, waited);
    check({name, "_nsel"}, dut.nsel == nsel, $sformatf("nsel %0d, %0d written", dut.nsel, nsel));
    check_codes({name, "_codes"});
  endtask

  // presetn pulsed while locked or in the second search window.
  task automatic case_bus_reset(input string name, input bit in_lock);
    real waited;
    bit  reached;
    int  started;
    bit  given;
    undisturbed(name, given);
    if (!given) return;
    start();
    if (in_lock) begin
      wait_lock(10 * US, waited);
      reached = waited >= 0.0;
    end else begin
      wait_state(S_COUNT, 2, 20 * US, reached);
      #(160e-9 / PS);
    end
    check({name, "_reached"}, reached, $sformatf("locked or in the second search window %b", reached));

    lock_falls = 0;
    started    = starts;
    @(negedge pclk);
    #(1e-9 / PS);
    presetn = 0;
    #(20e-9 / PS);
    presetn = 1;
    if (in_lock)
      #(1 * US / PS);
    else begin
      wait_lock(10 * US - (now() - reset_release), waited);
      check_lock_after({name, "_lock"}, 10 * US, waited < 0.0 ? -1.0 : now() - reset_release);
    end
    check({name, "_kept"}, starts == started && lock_falls == 0 && locked === 1'b1,
          $sformatf("%0d new starts and %0d losses of lock after the bus reset, locked %b",
                    starts - started, lock_falls, locked));
    check({name, "_nsel"}, dut.nsel == nsel, $sformatf("nsel %0d, %0d written", dut.nsel, nsel));
    check_codes({name, "_codes"});
  endtask

  // Restart through CONTROL, up to the acquisition that follows.
  task automatic restart(output bit reached);
    apb_write(CONTROL, 16'h0001);
    wait_state(S_START, 1, 1 * US, reached);
    if (reached) wait_state(S_ACQUIRE, 1, 5 * US, reached);
  endtask

  // TRIM and both overrides written inside a step. The calibration under way
  // keeps its codes; a restart then takes the overrides, and a second one
  // with ICP_EN cleared takes the trim target.
  task automatic case_write(input string name, input string step);
    real         waited;
    bit          reached;
    int          code;
    int          difference;
    int          expected;
    logic [15:0] value;
    bit          given;
    undisturbed(name, given);
    if (!given) return;
    start();
    reach(name, step, code);
    apb_write(TRIM, 16'd22);
    apb_write(OVERRIDE, 16'h2000 | 16'h0700 | 16'h0010 | 16'(expect_band));
    wait_lock(10 * US - (now() - reset_release), waited);
    if (code == S_LOCKED) #(0.5 * US / PS);
    check({name, "_codes"}, locked === 1'b1 && dut.band == expect_band && dut.icp == expect_icp &&
                            search_windows == 4 && trim_windows == 1,
          $sformatf("locked %b band %0d icp %0d (undisturbed band %0d icp %0d), %0d search and %0d trim windows",
                    locked, dut.band, dut.icp, expect_band, expect_icp, search_windows, trim_windows));

    search_windows = 0;
    trim_windows   = 0;
    restart(reached);
    check({name, "_override"}, reached && dut.band == expect_band && dut.icp == 7 &&
                               search_windows == 0 && trim_windows == 0,
          $sformatf("after a restart band %0d icp %0d, %0d search and %0d trim windows",
                    dut.band, dut.icp, search_windows, trim_windows));

    trim_windows = 0;
    apb_write(OVERRIDE, 16'h0010 | 16'(expect_band));
    restart(reached);
    apb_read(COUNT, value);
    difference = $signed(value);
    expected   = difference > 0 ? (16 * 22 + difference) / (2 * difference) : -1;
    check({name, "_trim"}, reached && dut.icp == expected && dut.band == expect_band &&
                           search_windows == 0 && trim_windows == 1 && cal_fail === 1'b0,
          $sformatf("after a second restart icp %0d with TRIM 22 and COUNT %0d (expected %0d), band %0d, %0d trim windows",
                    dut.icp, difference, expected, dut.band, trim_windows));
  endtask

  // Reference stopped in one of the first three cycles of the trim's first
  // settling step, in two of which the divider is held in reset.
  task automatic case_stop_trim(input string name, input int cycle, input real length);
    real waited;
    bit  reached;
    bit  given;
    undisturbed(name, given);
    if (!given) return;
    start();
    wait_state(S_TRIM_START, 1, 20 * US, reached);
    repeat (cycle) @(posedge ref_clk);
    check({name, "_reached"}, reached, "trim start");

    stop_reference(length);
    #((missing_edge - now()) / PS);
    figure("div_rst", dut.div_rst);
    wait fork;
    @(posedge ref_clk);
    return_edge = now();

    wait_lock(10 * US, waited);
    check_lock_after({name, "_relock"}, 10 * US, waited);
    check_codes({name, "_codes"});
    check({name, "_flags"}, cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
    figure("ref_lost", dut.u_ctrl.ref_lost_event);
  endtask

  // BAND_EN set to the band that the search keeps, so that the trim runs
  // with no search window before it.
  task automatic case_band_override(input string name);
    real waited;
    if (!$value$plusargs("expect_band=%d", expect_band) ||
        !$value$plusargs("expect_icp=%d", expect_icp)) begin
      check(name, 0, "no undisturbed band and icp given");
      return;
    end
    start(OVERRIDE_RESET | 16'h0010 | 16'(expect_band));
    wait_lock(10 * US, waited);
    check_lock_after(name, 10 * US, waited);
    check_codes({name, "_codes"});
    check({name, "_flags"}, cal_fail === 1'b0 && dut.fup === 1'b0 && dut.fdn === 1'b0,
          $sformatf("cal_fail %b fup %b fdn %b", cal_fail, dut.fup, dut.fdn));
    figure("icp", dut.icp);
    figure("difference", $signed(dut.u_ctrl.trim_difference));
  endtask

  // divider ratio against RATE
  task automatic check_rate();
    logic [15:0] value;
    apb_read(RATE, value);
    check("rate_read", int'(value) + 7 == dut.u_divider.ratio,
          $sformatf("RATE %h, divider ratio %0d", value, dut.u_divider.ratio));
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================
  string name;
  int    next;
  int    limit_us;
  int    point;
  int    length_ns;

  // Simulated-time limit for a case that hangs.
  initial begin
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 80;
    #(limit_us * US / PS);
    check("time_limit", 0, $sformatf("case still running after %0d us", limit_us));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "pll_ctrl_tb: no +case=NAME given");
    if (!$value$plusargs("nsel=%d", nsel)) nsel = 1;
    if (!$value$plusargs("next=%d", next)) next = 1;
    if (!$value$plusargs("point=%d", point)) point = 0;
    if (!$value$plusargs("length_ns=%d", length_ns)) length_ns = 1000;

    if (name == "cold") case_cold($sformatf("cold_n%0d", nsel + 7));
    else if (name == "rate") case_rate($sformatf("rate_n%0d_to_n%0d", nsel + 7, next + 7), next);
    else if (name.substr(0, 4) == "loss_") case_loss(name, name.substr(5, name.len() - 1));
    else if (name.substr(0, 5) == "write_") case_write(name, name.substr(6, name.len() - 1));
    else if (name == "ref_reset_odd") case_ref_reset(name, 1);
    else if (name == "ref_reset_even") case_ref_reset(name, 2);
    else if (name == "bus_reset_lock") case_bus_reset(name, 1);
    else if (name == "bus_reset_search") case_bus_reset(name, 0);
    else if (name == "stop_trim")
      case_stop_trim($sformatf("stop_trim%0d_%0dns", point, length_ns), point, length_ns * 1e-9);
    else if (name == "band_override") case_band_override(name);
    else if (name == "quiet_lock") case_quiet_lock(name);
    else if (name == "too_fast") case_unreachable(name, 15, 1.12);
    else if (name == "too_slow") case_unreachable(name, 0, 0.88);
    else if (name == "band0_3p50") case_band0(name, 3.50e9, 1);
    else if (name == "band0_3p30") case_band0(name, 3.30e9, 0);
    else if (name == "top_swing") case_top_swing(name);
    else if (name == "slip") case_slip(name);
    else if (name == "step") case_step($sformatf("step_point%0d", point), point);
    else if (name == "no_lock") case_no_lock(name);
    else if (name == "registers") case_registers(name);
    else check(name, 0, "no such case");

    check_rate();
    check("model_assertions", dut.assertions() == 0, $sformatf("%0d", dut.assertions()));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
